detector input admittance at 2.44 GHz beside the 50 fF budget of the termination's benches
X1 rf ctl 0 phase_term
VS src 0 dc 0 ac 1
RS src rf 50
VSENSE rf pad dc 0
XD pad out vdd 0 detector
VDD vdd 0 3.3
* the same termination with the detector's budget in its place
X2 budget ctl 0 phase_term
VS2 src2 0 dc 0 ac 1
RS2 src2 budget 50
CL budget 0 50f
VC ctl 0 dc 0

.control
foreach vctl 0 3.3
  alter vc dc = $vctl
  ac lin 1 2.44e9 2.44e9
  let admittance = i(vsense) / v(rf)
  let cin_ff = imag(admittance) / (2 * pi * 2.44e9) * 1e15
  let gin_us = real(admittance) * 1e6
  let gamma = 2 * v(rf) / v(src) - 1
  let reference = 2 * v(budget) / v(src2) - 1
  let phase_deg = (ph(gamma) - ph(reference)) * 180 / pi
  let loss_db = 20 * log10(mag(reference) / mag(gamma))
  echo point vctl $vctl
  print cin_ff gin_us phase_deg loss_db
  destroy
end
.endc
.end
