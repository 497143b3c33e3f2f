# guard bands without the mean loss band
set margins {
    phase_range_deg 3.0
    loss_variation_db 0.15
}
