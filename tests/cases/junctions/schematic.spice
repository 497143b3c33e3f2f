* two fingers a side, each with ad = as = 1.0 and pd = ps = 6.0
.subckt pair rf ctl gnd
XA[1] rf tune rf gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.0 as=1.0 pd=6.0
+ ps=6.0 nrd=0.028 nrs=0.028
XA[0] rf tune rf gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.0 as=1.0 pd=6.0
+ ps=6.0 nrd=0.028 nrs=0.028
XB[1] gnd tune gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.0 as=1.0 pd=6.0
+ ps=6.0 nrd=0.028 nrs=0.028
XB[0] gnd tune gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=1.0 as=1.0 pd=6.0
+ ps=6.0 nrd=0.028 nrs=0.028
XR tune ctl gnd sky130_fd_pr__res_xhigh_po_0p69 L=10
.ends
