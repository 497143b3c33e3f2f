* no fingers at all
.subckt pair rf ctl gnd
R1 rf gnd 1k
.ends
