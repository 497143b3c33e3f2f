# Guard bands of punvar size on the binding rf rows, in the rows' units.
# Revised once from the plan's 3 deg, 0.15 dB and 0.3 dB by the floorplan
# check of make compare (punvar compare, nine corners, Rp l = 2, 3 and 5 um)
# on the first block and on its fingers in two rows, both restored. The
# model's loss variation there is up to 0.112 dB over the restored figure
# (rows 4, ss_cold, Rp l = 5 um), more than half of 0.15 dB, so that band
# is 0.25 dB. Its mean loss is within 0.072 dB and its phase range within
# 0.40 deg, under half of their bands, which are kept because the check
# covers one geometry. Frozen.
set margins {
    phase_range_deg 3.0
    loss_variation_db 0.25
    loss_mean_db 0.3
}
