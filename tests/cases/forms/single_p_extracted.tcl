# The wiring capacitance in fF of the single_p test design (single_p.tcl),
# drawn by layout/phase_term.tcl and extracted by signoff extract in the
# floorplan check of make compare, summed by net pair
set extracted {rf_gnd 11.94 rf_tune 71.91 tune_gnd 156.83}
