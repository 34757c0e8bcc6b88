falling step whose samples from 200 ns to 210 ns are not numbers

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
let not_a_number = 1e308*10 - 1e308*10
let point = 0
while point < length(time)
  if time[point] > 200n
    if time[point] < 210n
      let tau_out[point] = not_a_number
    end
  end
  let point = point + 1
end
set tau_from = 100n
set tau_to = 1.5u
source $ROOT/benches/measure/tau.sp
.endc
.end
