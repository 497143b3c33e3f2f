set fit {
    form pair_n
    device
