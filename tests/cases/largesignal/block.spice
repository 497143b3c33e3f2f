* a stand-in block for the command's option tests
.subckt phase_term rf ctl gnd
R1 rf gnd 50
.ends phase_term
