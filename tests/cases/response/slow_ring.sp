low-pass filter whose ring is still 0.33% of a step from its end while its last ten samples span 4.7e-4

* H(z) = (c1 c4/ca) z^-1 / ((cb + c6) - (2 cb + c6 - c4 c5/ca) z^-1 + cb z^-2)
.param ca=23 cb=26 c1=2 c4=4.1 c5=2 c6=4.2
.param b={c1*c4/ca/(cb + c6)} a1={(c4*c5/ca - 2*cb - c6)/(cb + c6)} a2={cb/(cb + c6)}
.param r={sqrt(a2)} theta={acos(-a1/(2*r))} g={b/(1 + a1 + a2)}
.param s={(b - g + g*r*cos(theta))/(r*sin(theta))}
.func unit_step(m) {m < 0 ? 0 : g - pwr(r, m)*(g*cos(m*theta) - s*sin(m*theta))}

Vcm vcm 0 1.65
Vclock phi1 0 pulse(0 3.3 10n 1n 1n 479n 1u)
Vin vin vcm pwl(0 0 1u 0 1.001u 0.5 81u 0.5 81.001u -0.5)
Bout out vcm v = 0.5*unit_step(floor(time/1u) - 1) - unit_step(floor(time/1u) - 81)

.control
tran 50n 161u
let resp_out = v(out) - v(vcm)
let resp_in = v(vin) - v(vcm)
let resp_clock = v(phi1)
let resp_high = vecmax(v(phi1))
source $ROOT/benches/measure/response.sp
.endc
.end
