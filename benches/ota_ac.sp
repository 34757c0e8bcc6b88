OTA loop gain in unity-gain feedback with 0.5 pF, output at vcm + out_shift

.param out_shift=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss cm inn out ibias pd ota
Cload out 0 0.5p

* The inductor closes the loop for the operating point and opens it from
* 10 Hz up, where the capacitor holds inn at the drive. Larger values leave
* the ac matrix too ill-conditioned for the lowest points. Vshift holds out
* at vcm + out_shift while both inputs sit at vcm.
Vshift out shifted {out_shift}
Lloop shifted inn 100Meg
Cloop inn drive 1u
Vdrive drive 0 dc 0 ac 1

.control
op
let out_dc_v = v(out)
print out_dc_v
ac dec 50 10 1G
let loop_gain = -v(out)/v(inn)
source $ROOT/benches/measure/loop_gain.sp
.endc
.end
