*ng_script
* inputs
let loop_points = 0
let loop_points = length(frequency)
let loop_count = 0
let loop_count = length(loop_gain)
if loop_points < 3
  echo "loop_gain.sp: error: no ac sweep in plot $curplot"
  quit 1
end
if loop_count <> loop_points
  echo "loop_gain.sp: error: no vector loop_gain over the ac sweep in plot $curplot"
  quit 1
end

* magnitude and unwrapped phase
* The phase functions follow the variable units, so it is cleared to get radians.
unset units
let loop_f = real(frequency)
let loop_db = db(loop_gain)
let loop_deg = cph(loop_gain)*180/pi
if abs(loop_deg[0]) > 90
  echo "loop_gain.sp: error: the loop gain is negative at the lowest frequency"
  quit 1
end

* first fall through 0 dB
let loop_i = 0
let loop_cross = -1
while loop_i < loop_points - 1
  if loop_db[loop_i] >= 0
    if loop_db[loop_i + 1] < 0
      let loop_cross = loop_i
      break
    end
  end
  let loop_i = loop_i + 1
end
if loop_cross < 0
  echo "loop_gain.sp: error: the loop gain does not fall through 0 dB within the sweep"
  quit 1
end

* interpolation in log frequency
let loop_db_before = loop_db[loop_cross]
let loop_db_after = loop_db[loop_cross + 1]
let loop_fraction = loop_db_before/(loop_db_before - loop_db_after)
let loop_f_before = loop_f[loop_cross]
let loop_f_after = loop_f[loop_cross + 1]
let loop_f_unity = loop_f_before*exp(loop_fraction*ln(loop_f_after/loop_f_before))
let loop_deg_before = loop_deg[loop_cross]
let loop_deg_after = loop_deg[loop_cross + 1]
let loop_deg_unity = loop_deg_before + loop_fraction*(loop_deg_after - loop_deg_before)

* figures
let dc_gain_db = loop_db[0]
let phase_margin_deg = 180 + loop_deg_unity
let unity_gain_mhz = loop_f_unity/1e6
print dc_gain_db
print phase_margin_deg
print unity_gain_mhz
