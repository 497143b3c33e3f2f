a bench without a control section
X1 rf ctl 0 phase_term
.end
