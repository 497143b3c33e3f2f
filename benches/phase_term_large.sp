phase_term reflection coefficient at 2.44 GHz under drive over the control range
X1 rf ctl 0 phase_term
* The lines after the title set power_dbm, the available power, periods,
* the limit of each transient, and turn_deg and loss_db, the bounds within
* which two successive windows of 8 periods agree. The open-circuit
* amplitude 2 sqrt(2 Z0 P) puts sqrt(2 Z0 P) on a matched 50 ohm load.
VS src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))} 2.44e9)
RS src rf 50
* detector input budget
CL rf 0 50f
VC ctl 0 dc 0
* The absolute tolerances sit far below the 3 mV and 50 uA of the
* -40 dBm comparison, where the default ones move the phase at Vctl = 0
* by 0.1 deg.
.options klu vntol=1e-9 abstol=1e-15

.control
* 64 steps a period, for the transient and the written waveforms
let period = 1 / 2.44e9
let step = period / 64
let size = 8 * 64
let stop = period * periods
set step = "$&step"
set stop = "$&stop"
set wr_singlescale
set wr_vecnames

* One transient per control voltage, paused at the end of each window
* from the second on and left once the last two windows agree or the
* limit is reached. A stop set while an earlier transient is paused would
* lie in its past, so an operating point ends each control voltage.
foreach point 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  alter vc dc = $point
  set windows = 2
  let pause = period * 8 * $windows
  set pause = "$&pause"
  stop when time > $pause
  tran $step $stop 0 $step
  set transient = $curplot
  set going = 1
  while $going > 0
    * the fundamentals of the last two windows
    linearize v(rf) v(src)
    let first = ($windows - 2) * size
    let last = first + size - 1
    let turns = exp(-j(2 * pi * 2.44e9 * time[first,last]))
    let one = 2 * mean(v(rf)[first,last] * turns) / mean(v(src)[first,last] * turns) - 1
    let first = last + 1
    let last = first + size - 1
    let turns = exp(-j(2 * pi * 2.44e9 * time[first,last]))
    let two = 2 * mean(v(rf)[first,last] * turns) / mean(v(src)[first,last] * turns) - 1
    let turn = abs(ph(two / one)) * 180 / pi
    let loss = abs(db(two / one))
    set going = 0
    if turn > turn_deg
      set going = 1
    end
    if loss > loss_db
      set going = 1
    end
    if 8 * $windows >= periods
      set going = 0
    end
    destroy
    setplot $transient
    if $going > 0
      let next = $windows + 1
      set windows = "$&next"
      let pause = period * 8 * $windows
      set pause = "$&pause"
      delete all
      stop when time > $pause
      resume
    end
  end

  * the whole windows run so far
  linearize v(rf) v(src)
  set samples = $curplot
  let last = $windows * size
  set last = "$&last"
  setplot new
  let time = {$samples}.time[0,$last]
  let rf = {$samples}.v(rf)[0,$last]
  let src = {$samples}.v(src)[0,$last]
  setscale time
  wrdata wave_$point rf src
  destroy all
  delete all
  op
  destroy all
end
.endc
.end
