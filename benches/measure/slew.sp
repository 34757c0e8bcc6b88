*ng_script
* inputs
let slew_points = 0
let slew_points = length(time)
let slew_count = 0
let slew_count = length(slew_out)
if slew_points < 3
  echo "slew.sp: error: no transient in plot $curplot"
  quit 1
end
if slew_count <> slew_points
  echo "slew.sp: error: no vector slew_out over the transient in plot $curplot"
  quit 1
end

* window, given as control variables (set slew_from = 1u)
* Each value starts at -1 so that one that does not parse fails the window
* check instead of leaving an earlier value in place.
let slew_start = -1
if $?slew_from
  let slew_start = $slew_from
else
  echo "slew.sp: error: no window start slew_from"
  quit 1
end
let slew_end = -1
if $?slew_to
  let slew_end = $slew_to
else
  echo "slew.sp: error: no window end slew_to"
  quit 1
end
let slew_t = time
let slew_first = slew_t[0]
let slew_last = slew_t[slew_points - 1]
if slew_start < slew_first
  echo "slew.sp: error: the window from $&slew_start s to $&slew_end s is not within the run from $&slew_first s to $&slew_last s"
  quit 1
end
if slew_end > slew_last
  echo "slew.sp: error: the window from $&slew_start s to $&slew_end s is not within the run from $&slew_first s to $&slew_last s"
  quit 1
end
if slew_start >= slew_end
  echo "slew.sp: error: slew_from ($&slew_start s) is not before slew_to ($&slew_end s)"
  quit 1
end

* levels a bench may give as control variables (set slew_low = 0.1)
let slew_low = 0.2
if $?slew_low
  let slew_low = -1
  let slew_low = $slew_low
end
let slew_high = 0.6
if $?slew_high
  let slew_high = -1
  let slew_high = $slew_high
end
let slew_levels_bad = 0
if slew_low <= 0
  let slew_levels_bad = 1
end
if slew_high <= slew_low
  let slew_levels_bad = 1
end
if slew_high >= 1
  let slew_levels_bad = 1
end
if slew_levels_bad
  echo "slew.sp: error: the levels slew_low ($&slew_low) and slew_high ($&slew_high) do not satisfy 0 < slew_low < slew_high < 1"
  quit 1
end

* last points at or before the window's ends
let slew_at_start = 0
let slew_at_end = 0
let slew_i = 0
while slew_i < slew_points - 1
  if slew_t[slew_i + 1] <= slew_t[slew_i]
    echo "slew.sp: error: time does not increase at point $&slew_i"
    quit 1
  end
  if slew_t[slew_i] <= slew_start
    let slew_at_start = slew_i
  end
  if slew_t[slew_i] <= slew_end
    let slew_at_end = slew_i
  end
  let slew_i = slew_i + 1
end

* excursion between the window's ends
let slew_k = slew_at_start
let slew_v_start = slew_out[slew_k] + (slew_start - slew_t[slew_k])/(slew_t[slew_k + 1] - slew_t[slew_k])*(slew_out[slew_k + 1] - slew_out[slew_k])
let slew_k = slew_at_end
let slew_v_end = slew_out[slew_k] + (slew_end - slew_t[slew_k])/(slew_t[slew_k + 1] - slew_t[slew_k])*(slew_out[slew_k + 1] - slew_out[slew_k])
let slew_excursion = slew_v_end - slew_v_start

* only a value that is not a number differs from itself
if slew_excursion <> slew_excursion
  echo "slew.sp: error: slew_out is not a number at slew_from or slew_to"
  quit 1
end
if abs(slew_excursion) < 1e-3
  let slew_excursion_mv = slew_excursion*1e3
  echo "slew.sp: error: the output moves by $&slew_excursion_mv mV from slew_from to slew_to, less than 1 mV"
  quit 1
end

* first crossings of both levels, in parts of the excursion
* The excursion ends at slew_to, so a waveform of numbers crosses both levels
* within the window and the search needs no end of its own.
let slew_part = (slew_out - slew_v_start)/slew_excursion
let slew_low_found = 0
let slew_t0 = slew_start
let slew_p0 = 0
let slew_i = slew_at_start + 1
while slew_i < slew_points
  let slew_t1 = slew_t[slew_i]
  let slew_p1 = slew_part[slew_i]
  if slew_p1 <> slew_p1
    echo "slew.sp: error: slew_out is not a number at $&slew_t1 s"
    quit 1
  end
  if slew_low_found = 0
    if slew_p1 >= slew_low
      let slew_t_low = slew_t0 + (slew_low - slew_p0)/(slew_p1 - slew_p0)*(slew_t1 - slew_t0)
      let slew_low_found = 1
    end
  end
  if slew_p1 >= slew_high
    let slew_t_high = slew_t0 + (slew_high - slew_p0)/(slew_p1 - slew_p0)*(slew_t1 - slew_t0)
    break
  end
  let slew_t0 = slew_t1
  let slew_p0 = slew_p1
  let slew_i = slew_i + 1
end

* figures
let slew_vus = (slew_high - slew_low)*abs(slew_excursion)/(slew_t_high - slew_t_low)*1e-6
let slew_t20_us = slew_t_low*1e6
let slew_t60_us = slew_t_high*1e6
echo "slew_vus = $&slew_vus"
echo "slew_t20_us = $&slew_t20_us"
echo "slew_t60_us = $&slew_t60_us"
