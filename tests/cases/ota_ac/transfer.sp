OTA open-loop DC transfer through the output level vcm + out_shift

.param out_shift=0.75

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Vsweep inn cm 0
Xdut vdd vss cm inn out ibias pd ota

* Vlevel brings vcm + out_shift into the sweep as a node voltage, because the
* control block cannot read .param values.
Vlevel level cm {out_shift}

.control
dc Vsweep -10m 10m 20u

* inputs
let transfer_points = 0
let transfer_points = length(v(out))
if transfer_points < 3
  echo "transfer.sp: error: no dc sweep"
  quit 1
end
let transfer_in = v(inn)
let transfer_out = v(out)
let transfer_level = v(level)[0]

* crossings of the level
let transfer_i = 0
let transfer_cross = -1
let transfer_crossings = 0
while transfer_i < transfer_points - 1
  let transfer_before = transfer_out[transfer_i] >= transfer_level
  let transfer_after = transfer_out[transfer_i + 1] >= transfer_level
  if transfer_before <> transfer_after
    let transfer_crossings = transfer_crossings + 1
    let transfer_cross = transfer_i
  end
  let transfer_i = transfer_i + 1
end
if transfer_crossings = 0
  echo "transfer.sp: error: the output does not reach the level within the sweep"
  quit 1
end
if transfer_crossings > 1
  echo "transfer.sp: error: the output crosses the level $&transfer_crossings times"
  quit 1
end

* slope over the crossing step
let transfer_in_before = transfer_in[transfer_cross]
let transfer_in_after = transfer_in[transfer_cross + 1]
let transfer_out_before = transfer_out[transfer_cross]
let transfer_out_after = transfer_out[transfer_cross + 1]
let transfer_slope = -(transfer_out_after - transfer_out_before)/(transfer_in_after - transfer_in_before)
if transfer_slope <= 0
  echo "transfer.sp: error: the output does not fall as inn rises"
  quit 1
end
let transfer_fraction = (transfer_level - transfer_out_before)/(transfer_out_after - transfer_out_before)

* figures
let transfer_gain_db = db(transfer_slope)
let crossing_inn_v = transfer_in_before + transfer_fraction*(transfer_in_after - transfer_in_before)
print transfer_gain_db
print crossing_inn_v
.endc
.end
