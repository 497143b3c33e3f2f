# a pair_n fit whose device is named for the made-up kit nokit
set fit {
    form pair_n
    device nokit_nfet
    cards kit
    frequency 2.44e9
    grid {0.0 3.3}
    shares {tt 1.76e6}
    cells {
        5 {
            2 {
                tt {
                    g {1.0 2.0}
                    c {10.0 20.0}
                }
            }
        }
    }
}
