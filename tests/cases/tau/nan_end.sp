falling step whose samples after 1.4 us are not numbers

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
let not_a_number = 1e308*10 - 1e308*10
let point = 0
while point < length(time)
  if time[point] > 1.4u
    let tau_out[point] = not_a_number
  end
  let point = point + 1
end
set tau_from = 100n
set tau_to = 1.5u
source $ROOT/benches/measure/tau.sp
.endc
.end
