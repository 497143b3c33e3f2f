ideal Type 2 termination, Rs = 2.5 ohm in series with C, shunted by rp, C over a decade at 2.44 GHz
VS src 0 dc 0 ac 1
RS src rf 50
RP rf 0 {rp}
RSER rf mid 2.5
CV mid 0 1p

.control
setplot new
set results = $curplot
let cap = 0.4e-12 * 10 ^ (vector(11) / 10)
let gre = vector(11)
let gim = vector(11)
setscale cap

* one small-signal point per capacitance
let i = 0
while i < 11
  let value = cap[i]
  alter cv = $&value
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
