*ng_script
* inputs
let wake_given = 0
let wake_given = length(wake_high)
if wake_given <> 1
  echo "wake.sp: error: no clock high level wake_high"
  quit 1
end
let wake_points = 0
let wake_points = length(time)
if wake_points < 3
  echo "wake.sp: error: no transient in plot $curplot"
  quit 1
end
let wake_count = 0
let wake_count = length(wake_out)
if wake_count <> wake_points
  echo "wake.sp: error: no vector wake_out over the transient in plot $curplot"
  quit 1
end
let wake_count = 0
let wake_count = length(wake_ref)
if wake_count <> wake_points
  echo "wake.sp: error: no vector wake_ref over the transient in plot $curplot"
  quit 1
end
let wake_count = 0
let wake_count = length(wake_clock)
if wake_count <> wake_points
  echo "wake.sp: error: no vector wake_clock over the transient in plot $curplot"
  quit 1
end
let wake_count = 0
let wake_count = length(wake_pd)
if wake_count <> wake_points
  echo "wake.sp: error: no vector wake_pd over the transient in plot $curplot"
  quit 1
end
if wake_high <= 0
  echo "wake.sp: error: the clock high level wake_high is not positive"
  quit 1
end

* the reset held after pd falls; no transfer under it is judged
let wake_count = 0
let wake_count = length(wake_reset)
if wake_count <> wake_points
  echo "wake.sp: error: no vector wake_reset over the transient in plot $curplot"
  quit 1
end

* settings a bench may give as control variables (set wake_guard = 5n)
let wake_tolerance = 1e-3
if $?wake_tolerance
  let wake_tolerance = $wake_tolerance
end
let wake_guard = 2e-9
if $?wake_guard
  let wake_guard = $wake_guard
end
let wake_least_step = 1e-3
if $?wake_least_step
  let wake_least_step = $wake_least_step
end

* pd falling through half the high level
let wake_t = time
let wake_half = wake_high/2
let wake_top = 0.99*wake_high
let wake_down = -1
let wake_i = 0
while wake_i < wake_points - 1
  if wake_t[wake_i + 1] <= wake_t[wake_i]
    echo "wake.sp: error: time does not increase at point $&wake_i"
    quit 1
  end
  if wake_down < 0
    if wake_pd[wake_i] >= wake_half
      if wake_pd[wake_i + 1] < wake_half
        let wake_down = wake_t[wake_i] + (wake_pd[wake_i] - wake_half)/(wake_pd[wake_i] - wake_pd[wake_i + 1])*(wake_t[wake_i + 1] - wake_t[wake_i])
      end
    end
  end
  let wake_i = wake_i + 1
end
if wake_down < 0
  echo "wake.sp: error: pd does not fall in plot $curplot"
  quit 1
end

* the reset's last fall through half the high level, or pd's fall if later
if wake_reset[wake_points - 1] >= wake_half
  echo "wake.sp: error: the reset is still high at the end of plot $curplot"
  quit 1
end
let wake_release = wake_down
let wake_i = 0
while wake_i < wake_points - 1
  if wake_reset[wake_i] >= wake_half
    if wake_reset[wake_i + 1] < wake_half
      let wake_fall = wake_t[wake_i] + (wake_reset[wake_i] - wake_half)/(wake_reset[wake_i] - wake_reset[wake_i + 1])*(wake_t[wake_i + 1] - wake_t[wake_i])
      if wake_fall > wake_release
        let wake_release = wake_fall
      end
    end
  end
  let wake_i = wake_i + 1
end

* One sample per phase 2, taken wake_guard before the clock starts to fall
* through 99% of its high level, where the next stage's capacitor holds it.
* The transfer ends at the 50% point of the fall.
let wake_samples = 0
let wake_end = vector(1000)*0
let wake_woken = vector(1000)*0
let wake_always = vector(1000)*0
let wake_rise = -1
let wake_fall_start = -1
let wake_i = 0
while wake_i < wake_points - 1
  let wake_t0 = wake_t[wake_i]
  let wake_t1 = wake_t[wake_i + 1]
  let wake_c0 = wake_clock[wake_i]
  let wake_c1 = wake_clock[wake_i + 1]
  if wake_c0 < wake_half
    if wake_c1 >= wake_half
      let wake_rise = wake_t0
      let wake_fall_start = -1
    end
  end
  if wake_rise >= 0
    if wake_fall_start < 0
      if wake_c0 >= wake_top
        if wake_c1 < wake_top
          let wake_fall_start = wake_t0 + (wake_c0 - wake_top)/(wake_c0 - wake_c1)*(wake_t1 - wake_t0)
        end
      end
    end
    if wake_c0 >= wake_half
      if wake_c1 < wake_half
        if wake_fall_start < 0
          echo "wake.sp: error: the clock falls at point $&wake_i without reaching 99% of wake_high"
          quit 1
        end
        if wake_samples >= 1000
          echo "wake.sp: error: more than 1000 phases"
          quit 1
        end
        let wake_at = wake_fall_start - wake_guard
        let wake_k = wake_i
        while wake_t[wake_k] > wake_at
          let wake_k = wake_k - 1
        end
        let wake_share = (wake_at - wake_t[wake_k])/(wake_t[wake_k + 1] - wake_t[wake_k])
        let wake_woken[wake_samples] = wake_out[wake_k] + wake_share*(wake_out[wake_k + 1] - wake_out[wake_k])
        let wake_always[wake_samples] = wake_ref[wake_k] + wake_share*(wake_ref[wake_k + 1] - wake_ref[wake_k])
        let wake_end[wake_samples] = wake_t0 + (wake_c0 - wake_half)/(wake_c0 - wake_c1)*(wake_t1 - wake_t0)
        let wake_samples = wake_samples + 1
        let wake_rise = -1
      end
    end
  end
  let wake_i = wake_i + 1
end

* transfers that end after pd falls, each against the always-on step
let wake_first = -1
let wake_j = 0
while wake_j < wake_samples
  if wake_first < 0
    if wake_end[wake_j] > wake_down
      let wake_first = wake_j
    end
  end
  let wake_j = wake_j + 1
end
if wake_first < 1
  echo "wake.sp: error: no phase 2 ends before pd falls, or none after it"
  quit 1
end
let wake_transfers = wake_samples - wake_first
if wake_transfers < 3
  echo "wake.sp: error: only $&wake_transfers transfers end after pd falls, 3 or more are needed"
  quit 1
end

* the first transfer from which on every sample is in its band
let wake_settled = -1
let wake_judged = 0
let wake_j = wake_first
while wake_j < wake_samples
  let wake_number = wake_j - wake_first + 1
  let wake_end_us = wake_end[wake_j]*1e6
  if wake_end[wake_j] <= wake_release
    echo "wake.sp: transfer $&wake_number ends at $&wake_end_us us under the reset, not judged"
    let wake_j = wake_j + 1
    continue
  end
  let wake_judged = wake_judged + 1
  let wake_step = abs(wake_always[wake_j] - wake_always[wake_j - 1])
  if wake_step < wake_least_step
    let wake_step = wake_least_step
  end
  let wake_band = wake_tolerance*wake_step
  let wake_difference = abs(wake_woken[wake_j] - wake_always[wake_j])
  let wake_difference_mv = wake_difference*1e3
  let wake_band_mv = wake_band*1e3
  if wake_difference <= wake_band
    echo "wake.sp: transfer $&wake_number ends at $&wake_end_us us, $&wake_difference_mv mV from the always-on sample, within $&wake_band_mv mV"
    if wake_settled < 0
      let wake_settled = wake_j
    end
  else
    echo "wake.sp: transfer $&wake_number ends at $&wake_end_us us, $&wake_difference_mv mV from the always-on sample, outside $&wake_band_mv mV"
    let wake_settled = -1
  end
  let wake_j = wake_j + 1
end

if wake_judged < 2
  echo "wake.sp: error: only $&wake_judged transfers end after the reset falls, 2 or more are needed"
  quit 1
end

* figures; a wake that never settles is the run's last transfer plus one period
let wake_unmatched = 0
if wake_settled < 0
  let wake_unmatched = 1
  let wake_last = wake_samples - 1
  let wake_us = (2*wake_end[wake_last] - wake_end[wake_last - 1] - wake_down)*1e6
  let wake_transfer = wake_transfers + 1
  echo "wake.sp: no transfer is followed only by samples in their band, taken as $&wake_us us"
else
  let wake_us = (wake_end[wake_settled] - wake_down)*1e6
  let wake_transfer = wake_settled - wake_first + 1
end
print wake_us
print wake_transfer
print wake_transfers
print wake_unmatched
