*ng_script
* inputs
let resp_given = 0
let resp_given = length(resp_high)
if resp_given <> 1
  echo "response.sp: error: no clock high level resp_high"
  quit 1
end
let resp_points = 0
let resp_points = length(time)
let resp_out_count = 0
let resp_out_count = length(resp_out)
let resp_in_count = 0
let resp_in_count = length(resp_in)
let resp_clock_count = 0
let resp_clock_count = length(resp_clock)
if resp_points < 3
  echo "response.sp: error: no transient in plot $curplot"
  quit 1
end
if resp_out_count <> resp_points
  echo "response.sp: error: no vector resp_out over the transient in plot $curplot"
  quit 1
end
if resp_in_count <> resp_points
  echo "response.sp: error: no vector resp_in over the transient in plot $curplot"
  quit 1
end
if resp_clock_count <> resp_points
  echo "response.sp: error: no vector resp_clock over the transient in plot $curplot"
  quit 1
end
if resp_high <= 0
  echo "response.sp: error: the clock high level resp_high is not positive"
  quit 1
end

* settings a bench may give as control variables (set resp_from = 2u)
* A given value starts at -1 so that one that does not parse fails its check
* instead of leaving the default in place.
let resp_from = 0
if $?resp_from
  let resp_from = -1
  let resp_from = $resp_from
end
let resp_settle = 5e-4
if $?resp_settle
  let resp_settle = -1
  let resp_settle = $resp_settle
end
let resp_tail = 10
if $?resp_tail
  let resp_tail = -1
  let resp_tail = $resp_tail
end
let resp_least_step = 0.1
if $?resp_least_step
  let resp_least_step = -1
  let resp_least_step = $resp_least_step
end
let resp_least_samples = 40
if $?resp_least_samples
  let resp_least_samples = -1
  let resp_least_samples = $resp_least_samples
end
if resp_from < 0
  echo "response.sp: error: resp_from is not a time of 0 s or later"
  quit 1
end
if resp_settle <= 0
  echo "response.sp: error: resp_settle is not a positive fraction of the step"
  quit 1
end
if resp_tail < 2
  echo "response.sp: error: resp_tail is not a whole number of 2 samples or more"
  quit 1
end
if resp_tail <> floor(resp_tail)
  echo "response.sp: error: resp_tail is not a whole number of 2 samples or more"
  quit 1
end
if resp_least_step <= 0
  echo "response.sp: error: resp_least_step is not a positive voltage"
  quit 1
end
if resp_least_samples < resp_tail
  echo "response.sp: error: resp_least_samples is less than resp_tail"
  quit 1
end

* time order
let resp_t = time
let resp_last = resp_points - 1
let resp_spacing = resp_t[1,resp_last] - resp_t[0,resp_last - 1]
if vecmin(resp_spacing) <= 0
  echo "response.sp: error: time does not increase in plot $curplot"
  quit 1
end

* falling edges through 99% of the high level
* An index into a vector costs time in proportion to its length, so a loop
* over the points of a long transient would take minutes. The crossings are
* interpolated and marked with vector operations instead, and the marked
* points are sorted to the front, in time order, by giving every other point
* a larger key.
let resp_top = 0.99*resp_high
let resp_clock_before = resp_clock[0,resp_last - 1]
let resp_clock_after = resp_clock[1,resp_last]
let resp_edge = (resp_clock_before ge resp_top) and (resp_clock_after lt resp_top)
let resp_fraction = (resp_clock_before - resp_top)/(resp_edge*(resp_clock_before - resp_clock_after) + 1 - resp_edge)
let resp_t_before = resp_t[0,resp_last - 1]
let resp_when = resp_t_before + resp_fraction*(resp_t[1,resp_last] - resp_t_before)
let resp_edge = resp_edge and (resp_when ge resp_from)
let resp_edges = floor(mean(resp_edge)*resp_last + 0.5)
if resp_edges < 3
  echo "response.sp: error: only $&resp_edges falling edges of the clock after resp_from, fewer than 3"
  quit 1
end
let resp_order = sortorder(vector(resp_last) + 2*resp_points*(1 - resp_edge))
let resp_order = resp_order[0,resp_edges - 1]
let resp_out_before = resp_out[0,resp_last - 1]
let resp_out_at = resp_out_before + resp_fraction*(resp_out[1,resp_last] - resp_out_before)
let resp_in_before = resp_in[0,resp_last - 1]
let resp_in_at = resp_in_before + resp_fraction*(resp_in[1,resp_last] - resp_in_before)

* sample times and values
let resp_samples = resp_edges
let resp_sample_time = vector(resp_samples)
let resp_sample_out = vector(resp_samples)
let resp_sample_in = vector(resp_samples)
let resp_k = 0
while resp_k < resp_samples
  let resp_i = resp_order[resp_k]
  let resp_sample_time[resp_k] = resp_when[resp_i]
  let resp_sample_out[resp_k] = resp_out_at[resp_i]
  let resp_sample_in[resp_k] = resp_in_at[resp_i]
  let resp_k = resp_k + 1
end
let resp_final = resp_samples - 1

* only a value that is not a number differs from itself
let resp_magnitude = mean(abs(resp_sample_out)) + mean(abs(resp_sample_in))
let resp_finite = 1
if resp_magnitude <> resp_magnitude
  let resp_finite = 0
end
if resp_magnitude > 1e30
  let resp_finite = 0
end
if resp_finite = 0
  echo "response.sp: error: resp_out or resp_in is not a finite number at a sample"
  quit 1
end

* sample period
let resp_period = (resp_sample_time[resp_final] - resp_sample_time[0])/resp_final
let resp_gaps = resp_sample_time[1,resp_final] - resp_sample_time[0,resp_final - 1]
let resp_jitter = vecmax(abs(resp_gaps - resp_period))
if resp_jitter > 0.01*resp_period
  let resp_jitter_ns = resp_jitter*1e9
  echo "response.sp: error: the clock period is not uniform, a sample spacing differs from the mean by $&resp_jitter_ns ns"
  quit 1
end

* input steps
let resp_change = resp_sample_in[1,resp_final] - resp_sample_in[0,resp_final - 1]
let resp_jump = abs(resp_change) ge resp_least_step
let resp_steps = floor(mean(resp_jump)*resp_final + 0.5)
if resp_steps < 1
  echo "response.sp: error: the input never steps by resp_least_step"
  quit 1
end
let resp_start = sortorder(vector(resp_final) + 2*resp_samples*(1 - resp_jump)) + 1

* frequency grid
* The grid holds a fixed count of points up to half the sample rate, and
* the transform loops over the samples of a step with the whole grid as one
* vector, which keeps the control loops short.
let resp_nyquist = 0.5/resp_period
let resp_grid_count = 5000
let resp_grid = vector(resp_grid_count + 1)*resp_nyquist/resp_grid_count
let resp_omega = 2*pi*resp_grid*resp_period
let resp_corner = 1/sqrt(2)

* figures of every step, all checked before any is printed
* A vector of one element cannot be indexed, so every table has a spare one.
let resp_dc = vector(resp_steps + 1)
let resp_f3db = vector(resp_steps + 1)
let resp_peaking = vector(resp_steps + 1)
let resp_atten = vector(resp_steps + 1)
let resp_first = vector(resp_steps + 1)
let resp_size = vector(resp_steps + 1)
let resp_length = vector(resp_steps + 1)
let resp_s = 0
while resp_s < resp_steps
  let resp_number = resp_s + 1
  let resp_k0 = resp_start[resp_s]
  let resp_kend = resp_final
  if resp_number < resp_steps
    let resp_kend = resp_start[resp_number] - 1
  end
  let resp_count = resp_kend - resp_k0 + 1
  if resp_count < resp_least_samples
    echo "response.sp: error: step $&resp_number has $&resp_count samples, fewer than resp_least_samples"
    quit 1
  end
  let resp_din = resp_sample_in[resp_k0] - resp_sample_in[resp_k0 - 1]

  * flat input over the step
  let resp_drift = vecmax(abs(resp_sample_in[resp_k0,resp_kend] - resp_sample_in[resp_k0]))
  if resp_drift > resp_least_step/100
    echo "response.sp: error: the input moves by $&resp_drift V within step $&resp_number"
    quit 1
  end

  * dc gain from the last sample
  let resp_in_end = resp_sample_in[resp_kend]
  if abs(resp_in_end) < resp_least_step
    echo "response.sp: error: the input at the end of step $&resp_number is within resp_least_step of zero"
    quit 1
  end
  let resp_dc[resp_s] = resp_sample_out[resp_kend]/resp_in_end

  * impulse response
  let resp_h = (resp_sample_out[resp_k0,resp_kend] - resp_sample_out[resp_k0 - 1,resp_kend - 1])/resp_din
  let resp_lag = vector(resp_count)
  let resp_h0 = (resp_sample_out[resp_kend] - resp_sample_out[resp_k0 - 1])/resp_din
  if resp_h0 = 0
    echo "response.sp: error: the output of step $&resp_number ends where it started"
    quit 1
  end

  * The band is a fraction of the output's own move over the step, so a
  * gain error is reported as a figure and does not void the run.
  let resp_tail_span = vecmax(resp_sample_out[resp_kend - resp_tail + 1,resp_kend]) - vecmin(resp_sample_out[resp_kend - resp_tail + 1,resp_kend])
  let resp_band = resp_settle*abs(resp_h0*resp_din)
  if resp_tail_span > resp_band
    echo "response.sp: error: step $&resp_number is not settled, its last $&resp_tail samples span $&resp_tail_span V, more than $&resp_band V"
    quit 1
  end
  if resp_h0*resp_dc[resp_s] < 0
    echo "response.sp: error: the output of step $&resp_number moves against the sign of its dc gain"
    quit 1
  end

  * transform over the grid
  let resp_real = 0*resp_grid
  let resp_imag = 0*resp_grid
  let resp_j = 0
  while resp_j < resp_count
    let resp_real = resp_real + resp_h[resp_j]*cos(resp_omega*resp_j)
    let resp_imag = resp_imag - resp_h[resp_j]*sin(resp_omega*resp_j)
    let resp_j = resp_j + 1
  end
  let resp_ratio = sqrt(resp_real^2 + resp_imag^2)/abs(resp_h0)

  * first grid point below the corner, then bisection to 1 Hz
  let resp_below = resp_ratio lt resp_corner
  if vecmax(resp_below) < 1
    echo "response.sp: error: the response of step $&resp_number stays above -3 dB up to half the sample rate"
    quit 1
  end
  let resp_cross = vecmin(vector(resp_grid_count + 1) + 2*resp_grid_count*(1 - resp_below))
  let resp_lower = resp_grid[resp_cross - 1]
  let resp_upper = resp_grid[resp_cross]
  while resp_upper - resp_lower > 1
    let resp_middle = (resp_lower + resp_upper)/2
    let resp_phase = 2*pi*resp_middle*resp_period*resp_lag
    let resp_gain = sqrt(mean(resp_h*cos(resp_phase))^2 + mean(resp_h*sin(resp_phase))^2)*resp_count/abs(resp_h0)
    if resp_gain < resp_corner
      let resp_upper = resp_middle
    else
      let resp_lower = resp_middle
    end
  end
  let resp_f3db[resp_s] = (resp_lower + resp_upper)/2

  * peaking
  * The ratio at dc differs from 1 by rounding, so a margin of 1e-9 is
  * allowed before any peaking is reported. A flat response prints 0 dB.
  let resp_most = vecmax(resp_ratio)
  let resp_peaking[resp_s] = 0
  if resp_most > 1 + 1e-9
    let resp_peaking[resp_s] = db(resp_most)
  end

  * stopband at 100 kHz
  let resp_phase = 2*pi*100e3*resp_period*resp_lag
  let resp_stop = sqrt(mean(resp_h*cos(resp_phase))^2 + mean(resp_h*sin(resp_phase))^2)*resp_count
  if resp_stop <= 0
    echo "response.sp: error: the response of step $&resp_number vanishes at 100 kHz"
    quit 1
  end
  let resp_atten[resp_s] = db(abs(resp_h0)/resp_stop)

  let resp_first[resp_s] = resp_sample_time[resp_k0]
  let resp_size[resp_s] = resp_din
  let resp_length[resp_s] = resp_count
  let resp_s = resp_s + 1
end

* figures
let resp_s = 0
while resp_s < resp_steps
  let resp_number = resp_s + 1
  let resp_at_us = resp_first[resp_s]*1e6
  let resp_step_v = resp_size[resp_s]
  let resp_step_samples = resp_length[resp_s]
  echo "response.sp: step $&resp_number at $&resp_at_us us of $&resp_step_v V, $&resp_step_samples samples"
  let dc_gain = resp_dc[resp_s]
  let f3db_khz = resp_f3db[resp_s]/1e3
  let peaking_db = resp_peaking[resp_s]
  let atten_100k_db = resp_atten[resp_s]
  print dc_gain
  print f3db_khz
  print peaking_db
  print atten_100k_db
  let resp_s = resp_s + 1
end
