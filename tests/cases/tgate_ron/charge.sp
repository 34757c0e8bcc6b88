charge through the closed gate

Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl ctl 0 {vdd}
Vstep a 0 pwl(0 0 1n 0 1.001n 10m)
Xdut a b ctl vdd vss tgate
Cload b 0 1p

.control
tran 0.005n 40n
meas tran crossing when v(b)=6.3212m rise=1
let tau_ns = (crossing - 1.0005e-9) * 1e9
print tau_ns
.endc
.end
