# an Rp table with a word for one resistance
set fit {
    device sky130_fd_pr__res_high_po
    cells {
        1.41 {
            1 {tt 485.0}
            3 {tt ohm}
            10 {tt 2555.0}
        }
    }
}
