* three fingers as signoff's rc extraction writes them
.subckt phase_term rf ctl gnd
X0 rf__a tune__a rf__a gnd__a sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=2
X1 rf__b tune__b rf__c gnd__a sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58
+ as=0 ps=0 w=5 l=2
X2 rf__d tune__c gnd__b gnd__b sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
Rw0 rf__a rf__b 0.25
C0 rf__a gnd 1e-15
.ends
