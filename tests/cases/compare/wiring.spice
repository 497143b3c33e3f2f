* a two-pair array whose wiring is summed in tests/compare.test
X1 rf__t1 tune__t5 rf__t1 gnd__t4 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1 as=1 pd=5 ps=5 nrd=0.028 nrs=0.028
X2 rf__t2 tune__t6 rf__t2 gnd__t4 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1 as=1 pd=5 ps=5 nrd=0.028 nrs=0.028
X3 gnd__t3 tune__t7 gnd__t3 gnd__t4 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1 as=1 pd=5 ps=5 nrd=0.028 nrs=0.028
X4 gnd__t3 tune__t8 gnd__t3 gnd__t4 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1 as=1 pd=5 ps=5 nrd=0.028 nrs=0.028
Rw0 rf rf__n1 1
Rw1 rf__n1 rf__t1 2
Rw2 rf__n1 rf__t2 4
Rw3 gnd gnd__t3 3
Rw4 gnd__t4 gnd__t3 10
Rw5 tune__t5 tune__t7 20
Rw6 tune__t6 tune__t8 40
Rw7 tune__t7 tune__t8 1e9
