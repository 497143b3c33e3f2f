detector rectified current of a copy of the input transistor on the carrier's swing
* The cards are quasi-static, so the copy's mean drain current over one
* period of the swing measured at 2.44 GHz is the same at 1 MHz, where no
* transcapacitance current 10^4 times larger has to cancel in the mean.
XQ qd qg qs 0 detector_input
VQD qd 0 dc 0 sin(0 0 1e6 0 0 0)
VQG qg 0 dc 0 sin(0 0 1e6 0 0 0)
VQS qs 0 dc 0 sin(0 0 1e6 0 0 0)
* The rectified current is some 60 pA beside 40 nA of bias, so currents
* must converge far below the default tolerance.
.options reltol=1e-6 abstol=1e-15 noinit

.control
* the copy on the detector's quiescent point
let value = drain_dc
set drain = "$&value"
let value = gate_dc
set gate = "$&value"
let value = source_dc
set source = "$&value"
alter vqd dc = $drain
alter vqg dc = $gate
alter vqs dc = $source
op
let copy_na = -i(vqd) * 1e9
set copy_na = "$&copy_na"
echo point quiescent
print copy_na

* subthreshold slopes of the source and of the gate, 2 mV either side
let value = source_dc - 2e-3
set low = "$&value"
let value = source_dc + 2e-3
set high = "$&value"
alter vqs dc = $low
op
let value = -i(vqd) * 1e9
set below = "$&value"
alter vqs dc = $high
op
let value = -i(vqd) * 1e9
set above = "$&value"
alter vqs dc = $source
let value = gate_dc - 2e-3
set low = "$&value"
let value = gate_dc + 2e-3
set high = "$&value"
alter vqg dc = $low
op
let value = -i(vqd) * 1e9
set gate_below = "$&value"
alter vqg dc = $high
op
let gate_above_na = -i(vqd) * 1e9
alter vqg dc = $gate
echo point slope
let below_na = $below
let above_na = $above
let gate_below_na = $gate_below
print below_na above_na gate_below_na gate_above_na

* one period of each state's swing
foreach state low high
  let value = source_$state
  set source_swing = "$&value"
  let value = gate_$state
  set gate_swing = "$&value"
  let value = gate_deg_$state
  set gate_deg = "$&value"
  let value = drain_$state
  set drain_swing = "$&value"
  let value = drain_deg_$state
  set drain_deg = "$&value"
  alter @vqs[sin] = [ $source $source_swing 1e6 0 0 0 ]
  alter @vqg[sin] = [ $gate $gate_swing 1e6 0 0 $gate_deg ]
  alter @vqd[sin] = [ $drain $drain_swing 1e6 0 0 $drain_deg ]
  tran 5n 2u 0 5n
  let drawn = -i(vqd)
  meas tran mean avg drawn from=1u to=2u
  let rectified_pa = mean * 1e12 - $copy_na * 1e3
  echo point $state
  print rectified_pa
  destroy
end
.endc
.end
