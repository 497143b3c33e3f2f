# restored figures of two corners, for the compare tests
set figures {tt {phase_range_deg 69.37 loss_variation_db 0.3807 loss_mean_db 1.353} ff_hot {phase_range_deg 53.51 loss_variation_db 0.2527 loss_mean_db 1.347}}
