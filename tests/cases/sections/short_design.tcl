set design {
    form pair_n
    device sky130_fd_pr__nfet_g5v0d10v5
    w 5
    l 1.5
    fingers 40
    rows 4
    rp_model sky130_fd_pr__res_high_po_1p41
    rp_w 1.41
    rp_l 0.61
    rbias_model sky130_fd_pr__res_xhigh_po_0p69
    rbias_w 0.69
    rbias_l 10.0
}
