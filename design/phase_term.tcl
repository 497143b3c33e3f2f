# Parameters of the first phase_term, entered directly until punvar size writes this file.
set design {
    form pair_n
    device sky130_fd_pr__nfet_g5v0d10v5
    w 5.0
    l 2.0
    fingers 56
    rows 4
    rp_model sky130_fd_pr__res_high_po_1p41
    rp_w 1.41
    rp_l 3.0
    rbias_model sky130_fd_pr__res_xhigh_po_0p69
    rbias_w 0.69
    rbias_l 10.0
}
