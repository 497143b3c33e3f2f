* transistor cards without the thick-oxide devices
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends sky130_fd_pr__nfet_01v8
