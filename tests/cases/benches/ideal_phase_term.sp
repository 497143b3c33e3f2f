* ideal stand-in for phase_term: 1 pF across a conductance of 1 mS + 10 mS/V times v(ctl), and 1 Gohm from ctl to gnd
.subckt phase_term rf ctl gnd
CT rf gnd 1p
BT rf gnd I = v(rf, gnd) * (1m + 10m * v(ctl, gnd))
RL ctl gnd 1g
.ends
