phase_term bench on another control grid
X1 rf ctl 0 phase_term
VC ctl 0 dc 0

.control
foreach point 0 0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75
  alter vc dc = $point
end
.endc
.end
