phase_term control leakage over the control range
X1 rf ctl 0 phase_term
RS rf 0 50
VC ctl 0 dc 0

.control
dc vc 0 3.3 0.05
let ctl_current = abs(i(vc))
let ctl_leakage = vecmax(ctl_current) * 1e9
echo "ctl_leakage_na = $&ctl_leakage"
.endc
.end
