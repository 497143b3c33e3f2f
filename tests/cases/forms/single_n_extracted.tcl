# The wiring capacitance in fF of the single_n test design (single_n.tcl),
# drawn by layout/phase_term.tcl and extracted by signoff extract in the
# floorplan check of make compare, summed by net pair
set extracted {rf_gnd 31.50 rf_tune 56.41 tune_gnd 103.66}
