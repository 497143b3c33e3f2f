.subckt phase_term rf ctl gnd
R0 rf gnd 1000
.ends
