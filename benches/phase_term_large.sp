phase_term reflection coefficient at 2.44 GHz under drive over the control range
X1 rf ctl 0 phase_term
* The lines after the title set power_dbm, the available power, periods,
* the limit of each transient, turn_deg and loss_db, the bounds within
* which two successive windows of 8 periods agree, lead, the periods of
* the source's start before any window, and the probes' layout:
* probe_window, the periods of each of their two windows, probe_shift, the second probe's
* start from the point, and probe_floor, the squared difference of the
* probes' drifts above which the start is moved. The
* open-circuit amplitude 2 sqrt(2 Z0 P) puts sqrt(2 Z0 P) on a matched
* 50 ohm load.
VS src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))} 2.44e9)
RS src rf 50
* detector input budget
CL rf 0 50f
* The control starts each transient at its point plus an offset and steps
* to its point at 1 ps; the operating point takes the value at 0.
VC ctl 0 dc 0 pwl(0 0 1e-12 0)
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
* 16 digits in the written waveforms, so that the settling judged again
* from them sees the differences that the bench saw
set numdgt = 15

* The drive moves the mean charge of the varactor as it starts, and the
* varactor rectifies a little, so under drive tune leaves its point and
* settles only as the bias resistor and the capacitance on tune allow,
* over hundreds of periods: two windows of 8 periods that agree within the
* bounds can leave over a degree to come. Each control voltage therefore
* first runs probes, short transients that take the drift D of Gamma
* from their first window to their second. D is near linear in the start,
* and zero where tune starts where it settles. The first probe starts at
* the point and the second probe_shift from it; where the line through
* them puts D at zero (least squares, D being complex) a third probe
* runs, and the transient starts where the line through the third and the
* nearer of the first two puts D at zero. Where the first two probes'
* drifts differ by no more than probe_floor (squared), Gamma hardly
* follows tune, a line through them would follow noise, and the transient
* starts at the point. The first two probes also give the slow mode's
* time constant: the change of Gamma between them over the change of
* their drifts is q / (1 - q), q being what is left of a change after one
* probe window, and for windows of 8 periods the same figure, spread, is
* q8 / (1 - q8) with q8 = q^(8 / probe_window). Two windows then agree only
* within the bounds over spread (at least 1, and 1 where the probes'
* drifts do not differ), which holds what the slow mode has left to come
* within the bounds. The first two probes are written beside the
* waveform, so that the settling can be judged again from the files.
let probe_stop = period * (lead + 2 * probe_window)
set probe_stop = "$&probe_stop"
let probe_first = lead * 64
let probe_size = probe_window * 64
let probe_last = (lead + 2 * probe_window) * 64 - 1

* One transient per control voltage, paused at the end of each window
* from the second on and left once the last two windows agree or the
* limit is reached, when one more window would pass it. The windows start
* after the lead, which holds the source's switching on. A stop set while
* an earlier transient is paused would lie in its past, so an operating
* point ends each control voltage.
foreach point 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3
  let spread = 1
  let offset = 0
  foreach probe 0 1 2
    set running = 1
    if $probe = 0
      set start = 0
    end
    if $probe = 1
      set start = "$&probe_shift"
    end
    if $probe = 2
      * the zero of the line through the first two probes
      let apart = ($real_1) - ($real_0)
      let aside = ($imag_1) - ($imag_0)
      let norm = apart * apart + aside * aside
      set running = 0
      if norm > 0
        let factor = sqrt(((($level_real_1) - ($level_real_0)) ^ 2 + (($level_imag_1) - ($level_imag_0)) ^ 2) / norm)
        let left = (factor / (1 + factor)) ^ (8 / probe_window)
        let spread = left / (1 - left)
        if spread < 1
          let spread = 1
        end
      end
      if norm > probe_floor
        set running = 1
        let next = -($start_1) * (($real_0) * apart + ($imag_0) * aside) / norm
        set start = "$&next"
      end
    end
    if $running > 0
      set start_$probe = "$start"
      let from = $point + ($start)
      alter @vc[pwl] = [ 0 $&from 1e-12 $point ]
      tran $step $probe_stop 0 $step
      set transient = $curplot
      linearize v(rf) v(src)
      set samples = $curplot
      let first = probe_first
      let last = first + probe_size - 1
      let turns = exp(-j(2 * pi * 2.44e9 * time[first,last]))
      let one = 2 * mean(v(rf)[first,last] * turns) / mean(v(src)[first,last] * turns) - 1
      let first = last + 1
      let last = first + probe_size - 1
      let turns = exp(-j(2 * pi * 2.44e9 * time[first,last]))
      let two = 2 * mean(v(rf)[first,last] * turns) / mean(v(src)[first,last] * turns) - 1
      let value = real(two - one)
      set real_$probe = "$&value"
      let value = imag(two - one)
      set imag_$probe = "$&value"
      let value = real(two)
      set level_real_$probe = "$&value"
      let value = imag(two)
      set level_imag_$probe = "$&value"
      if $probe < 2
        setplot new
        let time = {$samples}.time[0,probe_last]
        let rf = {$samples}.v(rf)[0,probe_last]
        let src = {$samples}.v(src)[0,probe_last]
        setscale time
        if $probe = 0
          wrdata probe_$point rf src
        else
          wrdata shifted_$point rf src
        end
        destroy
        setplot $samples
      end
      destroy
      setplot $transient
      destroy
    end
  end
  if $running > 0
    * the line through the third probe and the nearer of the first two
    let start_near = $start_0
    let real_near = $real_0
    let imag_near = $imag_0
    if ($real_1) ^ 2 + ($imag_1) ^ 2 < ($real_0) ^ 2 + ($imag_0) ^ 2
      let start_near = $start_1
      let real_near = $real_1
      let imag_near = $imag_1
    end
    let offset = $start_2
    let width = ($start_2) - start_near
    if abs(width) > 0
      let apart = (($real_2) - real_near) / width
      let aside = (($imag_2) - imag_near) / width
      let norm = apart * apart + aside * aside
      if norm > 0
        let offset = ($start_2) - (($real_2) * apart + ($imag_2) * aside) / norm
      end
    end
  end
  let from = $point + offset
  alter @vc[pwl] = [ 0 $&from 1e-12 $point ]
  set windows = 2
  let pause = period * (lead + 8 * $windows)
  set pause = "$&pause"
  stop when time > $pause
  tran $step $stop 0 $step
  set transient = $curplot
  set going = 1
  while $going > 0
    * the fundamentals of the last two windows
    linearize v(rf) v(src)
    let first = lead * 64 + ($windows - 2) * size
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
    if turn * spread > turn_deg
      set going = 1
    end
    if loss * spread > loss_db
      set going = 1
    end
    if lead + 8 * ($windows + 1) > periods
      set going = 0
    end
    destroy
    setplot $transient
    if $going > 0
      let next = $windows + 1
      set windows = "$&next"
      let pause = period * (lead + 8 * $windows)
      set pause = "$&pause"
      delete all
      stop when time > $pause
      resume
    end
  end

  * the whole windows run so far, from the end of the lead
  linearize v(rf) v(src)
  set samples = $curplot
  let first = lead * 64
  set first = "$&first"
  let last = first + $windows * size - 1
  set last = "$&last"
  setplot new
  let time = {$samples}.time[$first,$last]
  let rf = {$samples}.v(rf)[$first,$last]
  let src = {$samples}.v(src)[$first,$last]
  setscale time
  wrdata wave_$point rf src
  destroy all
  delete all
  op
  destroy all
end
.endc
.end
