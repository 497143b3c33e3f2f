.subckt phase_term rf ctl gnd
X0 rf__a tune__a rf__a sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=2
.ends
