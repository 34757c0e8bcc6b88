rising ramp whose samples from 150 ns to 450 ns are not numbers

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
let not_a_number = 1e308*10 - 1e308*10
let point = 0
while point < length(time)
  if time[point] > 150n
    if time[point] < 450n
      let slew_out[point] = not_a_number
    end
  end
  let point = point + 1
end
set slew_from = 50n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
