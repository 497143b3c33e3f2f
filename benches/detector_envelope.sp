detector output under a 2.44 GHz carrier at the pad, driven from an ideal source
XD rf out vdd 0 detector
VDD vdd 0 3.3
VR rf 0 dc 0 sin(0 {pad_amplitude} 2.44e9)
* At the default tolerance the Newton errors in some 0.5 uA of
* transcapacitance current pump the gate and read as ten times the
* rectified current.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-19 noinit

.control
op
let quiescent_v = v(out)
echo point quiescent
print quiescent_v

* 20 steps a carrier period, and the mean of out over the last two
* microseconds, 2440 periods each
tran 20.4918p 25u 0 20.4918p
meas tran early avg v(out) from=23u to=24u
meas tran late avg v(out) from=24u to=25u
let early_v = early
let late_v = late
echo point carrier
print early_v late_v
.endc
.end
