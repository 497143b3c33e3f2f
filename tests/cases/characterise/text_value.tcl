# a fit with a word among its numbers
set fit {
    device sky130_fd_pr__nfet_g5v0d10v5
    frequency 2.44e9
    grid {0.00 0.05 0.10}
    cells {2 {0.5 {tt {g {1.0 2.0 x} c {1.0 2.0 3.0}}}}}
}
