detector supply current, carrier swing and output response at -40 dBm available, with phase_term on the pad
X1 rf ctl 0 phase_term
VC ctl 0 dc 0
* -40 dBm available from 50 ohm, 6.3246 mV peak open circuit
VS src 0 dc 0 ac 6.3246e-3
RS src rf 50
XD rf out vdd 0 detector
VDD vdd 0 3.3
* envelope probe, a current step drawn from out
IO out 0 dc 0 pulse(0 0 0 1n 1n 1 2)
.options noinit

.control
* quiescent point
op
let supply_na = -i(vdd) * 1e9
let drain_v = v(out)
let gate_v = v(xd.gate)
let source_v = v(xd.source)
echo point quiescent
print supply_na drain_v gate_v source_v

* the carrier's amplitudes and phases at the input transistor
foreach vctl 0 3.3
  alter vc dc = $vctl
  ac lin 1 2.44e9 2.44e9
  let pad_mv = mag(v(rf)) * 1e3
  let source_mv = mag(v(xd.source)) * 1e3
  let gate_mv = mag(v(xd.gate)) * 1e3
  let drain_mv = mag(v(out)) * 1e3
  let gate_deg = (ph(v(xd.gate)) - ph(v(xd.source))) * 180 / pi
  let drain_deg = (ph(v(out)) - ph(v(xd.source))) * 180 / pi
  echo point vctl $vctl
  print pad_mv source_mv gate_mv gate_deg drain_mv drain_deg
  destroy
end

* the output's response to a 100 pA step
alter @io[pulse] = [ 0 1e-10 0 1n 1n 1 2 ]
tran 50n 60u
echo point response
meas tran start find v(out) at=0
meas tran middle find v(out) at=50u
meas tran end find v(out) at=60u
let level10 = start + 0.1 * (end - start)
let level90 = start + 0.9 * (end - start)
meas tran time10 when v(out)=level10 fall=1
meas tran time90 when v(out)=level90 fall=1
let start_v = start
let middle_v = middle
let end_v = end
let t10_us = time10 * 1e6
let t90_us = time90 * 1e6
print start_v middle_v end_v t10_us t90_us
.endc
.end
