two-pole return ratio that never reaches unity gain

.param gm=1m r1=50 r2=10k twopi=6.283185307179586
Vdrive inn 0 dc 0 ac 1
G1 0 n1 inn 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {1/(twopi*r1*10k)}
G2 out 0 n1 0 {gm}
R2 out 0 {r2}
C2 out 0 {1/(twopi*r2*20Meg)}

.control
ac dec 50 1 1G
let loop_gain = -v(out)/v(inn)
source $ROOT/benches/measure/loop_gain.sp
.endc
.end
