phase_term bench with two control loops
X1 rf ctl 0 phase_term
VC ctl 0 dc 0

.control
foreach point 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vc dc = $point
end
foreach point 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vc dc = $point
end
.endc
.end
