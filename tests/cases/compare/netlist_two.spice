* two fingers and Rp, for the compare tests
X0 rf__a tune__a rf__a gnd__a sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X99 gnd__b rf__b gnd__c sky130_fd_pr__res_high_po_1p41 l=3
Rw0 rf rf__a 0.1
X100 gnd__b rf__b gnd__c sky130_fd_pr__res_high_po_1p41 l=3
