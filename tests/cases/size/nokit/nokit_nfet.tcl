# a device fit of the made-up kit nokit that names the kit's device instead
set fit {
    device sky130_fd_pr__nfet_g5v0d10v5
    cards kit
    frequency 2.44e9
    grid {0.0 3.3}
    cells {
        5 {
            2 {
                tt {
                    cgc {1.0 2.0}
                    cbc {1.0 2.0}
                    cgb {1.0 2.0}
                    cj {1.0 2.0}
                    gds {1.0 2.0}
                    cgt {3.0 4.0}
                }
            }
        }
    }
}
