# a negative phase range band
set margins {
    phase_range_deg -1.0
    loss_variation_db 0.15
    loss_mean_db 0.3
}
