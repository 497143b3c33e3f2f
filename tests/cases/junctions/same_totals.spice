* the same totals split unevenly, with nets in pieces
.subckt pair rf ctl gnd
X0 rf__1 tune__3 rf__2 gnd sky130_fd_pr__nfet_g5v0d10v5 ad=3.0 pd=18.0 as=0 ps=0 w=5 l=2
X1 rf__4 tune__5 rf__4 gnd sky130_fd_pr__nfet_g5v0d10v5 ad=1.0 pd=6.0 as=0 ps=0 w=5 l=2
X2 gnd tune__3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 ad=2.0 pd=12.0 as=2.0 ps=12.0 w=5 l=2
X3 gnd__7 tune__5 gnd__7 gnd sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=5 l=2
R0 rf__1 rf__2 0.5
.ends
