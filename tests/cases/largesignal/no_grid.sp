phase_term rf bench without its control vector
X1 rf ctl 0 phase_term
VS src 0 dc 0 ac 1
RS src rf 50
VC ctl 0 dc 0

.control
let i = 0
while i < 67
  alter vc dc = 0
  ac lin 1 2.44e9 2.44e9
  let i = i + 1
end
.endc
.end
