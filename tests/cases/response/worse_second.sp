nominal response to the first step, slow response to the second

* H(z) = (c1 c4/ca) z^-1 / ((cb + c6) - (2 cb + c6 - c4 c5/ca) z^-1 + cb z^-2),
* with one cb, c4 and c6 for the first step and another for the second
.param ca=23 c1=2 c5=2
.param cb_first=19 c4_first=4 c6_first=4
.param cb_second=18 c4_second=4 c6_second=4.3
.param b_first={c1*c4_first/ca/(cb_first + c6_first)} a1_first={(c4_first*c5/ca - 2*cb_first - c6_first)/(cb_first + c6_first)}
.param b_second={c1*c4_second/ca/(cb_second + c6_second)} a1_second={(c4_second*c5/ca - 2*cb_second - c6_second)/(cb_second + c6_second)}
.param a2_first={cb_first/(cb_first + c6_first)} a2_second={cb_second/(cb_second + c6_second)}
.param r_first={sqrt(a2_first)} r_second={sqrt(a2_second)}
.param theta_first={acos(-a1_first/(2*r_first))} g_first={b_first/(1 + a1_first + a2_first)}
.param theta_second={acos(-a1_second/(2*r_second))} g_second={b_second/(1 + a1_second + a2_second)}
.param s_first={(b_first - g_first + g_first*r_first*cos(theta_first))/(r_first*sin(theta_first))}
.param s_second={(b_second - g_second + g_second*r_second*cos(theta_second))/(r_second*sin(theta_second))}
.func first_step(m) {m < 0 ? 0 : g_first - pwr(r_first, m)*(g_first*cos(m*theta_first) - s_first*sin(m*theta_first))}
.func second_step(m) {m < 0 ? 0 : g_second - pwr(r_second, m)*(g_second*cos(m*theta_second) - s_second*sin(m*theta_second))}

Vcm vcm 0 1.65
Vclock phi1 0 pulse(0 3.3 10n 1n 1n 479n 1u)
Vin vin vcm pwl(0 0 1u 0 1.001u 0.5 81u 0.5 81.001u -0.5)
Bout out vcm v = 0.5*first_step(floor(time/1u) - 1) - second_step(floor(time/1u) - 81)

.control
tran 50n 161u
let resp_out = v(out) - v(vcm)
let resp_in = v(vin) - v(vcm)
let resp_clock = v(phi1)
let resp_high = vecmax(v(phi1))
source $ROOT/benches/measure/response.sp
.endc
.end
