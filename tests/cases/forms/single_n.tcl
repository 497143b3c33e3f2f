# a single_n test design: W 5 um, L 2 um, Rp of 1.41 um by 1.32 um
set design {
    form single_n
    device sky130_fd_pr__nfet_g5v0d10v5
    w 5
    l 2
    fingers 44
    rows 4
    rp_model sky130_fd_pr__res_high_po_1p41
    rp_w 1.41
    rp_l 1.32
    rbias_model sky130_fd_pr__res_xhigh_po_0p69
    rbias_w 0.69
    rbias_l 10.0
    nqs_kept {}
    mim_model sky130_fd_pr__cap_mim_m3_2
    mim_w 25.44
    mim_l 38.26
}
