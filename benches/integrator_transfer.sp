integrator slewing on a full-range transfer and linear settling on a small one

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

* out down to vcm - 0.75 V in three transfers, the full-range transfer up in
* the fifth period, then steps of 5 mV
Vin vin vcm pwl(0 -1.0 {4*period} -1.0 {4*period + edge} 1.0
+ {5*period} 1.0 {5*period + edge} 0.02)

.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* Windows run from the 50% point of the rising phi2 to 2 ns before it falls.
* The full-range transfer first moves out the wrong way as Cin's charge
* reaches vg, so its slewing is measured from the lowest point of out.
.control
tran 0.5n 7u
let slew_out = v(out)
let slew_low_v = 1e9
let slew_low_t = 4.5105u
let k = 0
while k < length(time)
  if time[k] >= 4.5105u
    if time[k] <= 4.988u
      if slew_out[k] < slew_low_v
        let slew_low_v = slew_out[k]
        let slew_low_t = time[k]
      end
    end
  end
  let k = k + 1
end
set slew_from = "$&slew_low_t"
set slew_to = 4.988u
source $ROOT/benches/measure/slew.sp
let tau_out = v(out)
set tau_from = 6.5105u
set tau_to = 6.988u
source $ROOT/benches/measure/tau.sp
.endc
.end
