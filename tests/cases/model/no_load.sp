phase_term reflection coefficient at 2.44 GHz over the control range
X1 rf ctl 0 phase_term
VS src 0 dc 0 ac 1
RS src rf 50
* detector input budget
VC ctl 0 dc 0

.control
setplot new
set results = $curplot
let vctl = vector(67) * 0.05
let gre = vector(67)
let gim = vector(67)
setscale vctl

* one small-signal point per control voltage
let i = 0
while i < 67
  let point = vctl[i]
  alter vc dc = $&point
  ac lin 1 2.44e9 2.44e9
  let gamma = 2 * v(rf) / v(src) - 1
  let gamma_re = real(gamma)
  let gamma_im = imag(gamma)
  set gamma_re = "$&gamma_re"
  set gamma_im = "$&gamma_im"
  destroy
  setplot $results
  let gre[i] = $gamma_re
  let gim[i] = $gamma_im
  let i = i + 1
end

set wr_singlescale
set wr_vecnames
wrdata gamma.txt gre gim
.endc
.end
