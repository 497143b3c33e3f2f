# The wiring capacitance in fF of the pair_p test design (pair_p.tcl),
# drawn by layout/phase_term.tcl and extracted by signoff extract in the
# floorplan check of make compare, summed by net pair
set extracted {rf_gnd 13.93 rf_tune 68.38 tune_gnd 208.31}
