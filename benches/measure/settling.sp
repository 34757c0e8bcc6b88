*ng_script
* inputs
let settle_given = 0
let settle_given = length(settle_high)
if settle_given <> 1
  echo "settling.sp: error: no clock high level settle_high"
  quit 1
end
let settle_points = 0
let settle_points = length(time)
let settle_out_count = 0
let settle_out_count = length(settle_out)
let settle_clock_count = 0
let settle_clock_count = length(settle_clock)
if settle_points < 3
  echo "settling.sp: error: no transient in plot $curplot"
  quit 1
end
if settle_out_count <> settle_points
  echo "settling.sp: error: no vector settle_out over the transient in plot $curplot"
  quit 1
end
if settle_clock_count <> settle_points
  echo "settling.sp: error: no vector settle_clock over the transient in plot $curplot"
  quit 1
end
if settle_high <= 0
  echo "settling.sp: error: the clock high level settle_high is not positive"
  quit 1
end

* settings a bench may give as control variables (set settle_from = 2u)
let settle_from = 0
if $?settle_from
  let settle_from = $settle_from
end
let settle_tolerance = 1e-3
if $?settle_tolerance
  let settle_tolerance = $settle_tolerance
end
let settle_guard = 2e-9
if $?settle_guard
  let settle_guard = $settle_guard
end
let settle_hold = 10e-9
if $?settle_hold
  let settle_hold = $settle_hold
end
let settle_least_step = 1e-3
if $?settle_least_step
  let settle_least_step = $settle_least_step
end

* The window of a transfer runs from the 50% point of the clock's rising edge
* to settle_guard before the clock starts to fall, taken as its fall through
* 99% of the high level, so the charge injected as the switches open is left
* out.
let settle_t = time
let settle_half = settle_high/2
let settle_top = 0.99*settle_high
let settle_low = 0.1*settle_high
let settle_before = 0
let settle_before_seen = 0
let settle_count = 0
let settle_worst = -1
let settle_worst_at = 0
let settle_unsettled = 0
let settle_rise = -1
let settle_i = 0
while settle_i < settle_points - 1
  let settle_t0 = settle_t[settle_i]
  let settle_t1 = settle_t[settle_i + 1]
  if settle_t1 <= settle_t0
    echo "settling.sp: error: time does not increase at point $&settle_i"
    quit 1
  end
  let settle_c0 = settle_clock[settle_i]
  let settle_c1 = settle_clock[settle_i + 1]

  * The step starts from the output at the last point before the rising
  * edge passes 10%, before the switches close, so charge shared at the edge
  * counts as part of the step.
  if settle_c0 < settle_low
    if settle_c1 >= settle_low
      let settle_before = settle_out[settle_i]
      let settle_before_seen = 1
    end
  end

  * rising edge
  if settle_c0 < settle_half
    if settle_c1 >= settle_half
      let settle_rise = settle_t0 + (settle_half - settle_c0)/(settle_c1 - settle_c0)*(settle_t1 - settle_t0)
      let settle_rise_index = settle_i
      let settle_fall_start = -1
      let settle_start = settle_out[settle_i] + (settle_rise - settle_t0)/(settle_t1 - settle_t0)*(settle_out[settle_i + 1] - settle_out[settle_i])
      if settle_before_seen
        let settle_start = settle_before
      end
      let settle_before_seen = 0
      if settle_rise < settle_from
        let settle_rise = -1
      end
    end
  end

  * start of the falling edge
  if settle_rise >= 0
    if settle_fall_start < 0
      if settle_c0 >= settle_top
        if settle_c1 < settle_top
          let settle_fall_start = settle_t0 + (settle_c0 - settle_top)/(settle_c0 - settle_c1)*(settle_t1 - settle_t0)
        end
      end
    end
  end

  * falling edge ends the phase
  if settle_rise >= 0
    if settle_c0 >= settle_half
      if settle_c1 < settle_half
        if settle_fall_start < 0
          echo "settling.sp: error: the clock falls at point $&settle_i without reaching 99% of settle_high"
          quit 1
        end
        let settle_fall = settle_t0 + (settle_c0 - settle_half)/(settle_c0 - settle_c1)*(settle_t1 - settle_t0)
        let settle_end = settle_fall_start - settle_guard
        if settle_end <= settle_rise + settle_hold
          echo "settling.sp: error: the phase at $&settle_rise s is too short for its window"
          quit 1
        end

        * output at the window's end
        let settle_j = settle_rise_index
        let settle_k = settle_i
        while settle_t[settle_k] > settle_end
          let settle_k = settle_k - 1
        end
        let settle_final = settle_out[settle_k] + (settle_end - settle_t[settle_k])/(settle_t[settle_k + 1] - settle_t[settle_k])*(settle_out[settle_k + 1] - settle_out[settle_k])
        let settle_step = settle_final - settle_start
        if abs(settle_step) < settle_least_step
          echo "settling.sp: error: the transfer at $&settle_rise s steps by less than settle_least_step"
          quit 1
        end
        let settle_band = settle_tolerance*abs(settle_step)

        * last exit from the band, scanned back from the window's end
        let settle_after_t = settle_end
        let settle_after_d = 0
        let settle_exit = settle_rise
        let settle_m = settle_k
        while settle_m >= settle_j
          let settle_d = abs(settle_out[settle_m] - settle_final)
          if settle_d > settle_band
            let settle_exit = settle_t[settle_m] + (settle_d - settle_band)/(settle_d - settle_after_d)*(settle_after_t - settle_t[settle_m])
            break
          end
          let settle_after_t = settle_t[settle_m]
          let settle_after_d = settle_d
          let settle_m = settle_m - 1
        end
        if settle_exit < settle_rise
          let settle_exit = settle_rise
        end

        * a transfer still outside the band near the window's end has not settled
        let settle_time = settle_exit - settle_rise
        let settle_late = 0
        if settle_exit > settle_end - settle_hold
          let settle_late = 1
          let settle_unsettled = settle_unsettled + 1
          let settle_time = settle_fall - settle_rise + 1e-9
        end
        let settle_count = settle_count + 1
        let settle_rise_us = settle_rise*1e6
        let settle_time_ns = settle_time*1e9
        if settle_late
          echo "settling.sp: transfer $&settle_count at $&settle_rise_us us, step $&settle_step V, not settled within its phase, taken as $&settle_time_ns ns"
        else
          echo "settling.sp: transfer $&settle_count at $&settle_rise_us us, step $&settle_step V, settled in $&settle_time_ns ns"
        end
        if settle_time > settle_worst
          let settle_worst = settle_time
          let settle_worst_at = settle_rise
        end
        let settle_rise = -1
      end
    end
  end
  let settle_i = settle_i + 1
end

* figures
if settle_rise >= 0
  echo "settling.sp: error: the phase at $&settle_rise s has no end in the waveform"
  quit 1
end
if settle_count < 1
  echo "settling.sp: error: no whole phase of the clock after settle_from"
  quit 1
end
let settling_ns = settle_worst*1e9
let settling_worst_us = settle_worst_at*1e6
let settling_transfers = settle_count
let settling_unsettled = settle_unsettled
print settling_ns
print settling_worst_us
print settling_transfers
print settling_unsettled
