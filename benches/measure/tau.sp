*ng_script
* inputs
let tau_samples = 0
let tau_samples = length(time)
let tau_count = 0
let tau_count = length(tau_out)
if tau_samples < 3
  echo "tau.sp: error: no transient in plot $curplot"
  quit 1
end
if tau_count <> tau_samples
  echo "tau.sp: error: no vector tau_out over the transient in plot $curplot"
  quit 1
end

* window, given as control variables (set tau_from = 1u)
* Each value starts at -1 so that one that does not parse fails the window
* check instead of leaving an earlier value in place.
let tau_start = -1
if $?tau_from
  let tau_start = $tau_from
else
  echo "tau.sp: error: no window start tau_from"
  quit 1
end
let tau_end = -1
if $?tau_to
  let tau_end = $tau_to
else
  echo "tau.sp: error: no window end tau_to"
  quit 1
end
let tau_t = time
let tau_first = tau_t[0]
let tau_last = tau_t[tau_samples - 1]
if tau_start < tau_first
  echo "tau.sp: error: the window from $&tau_start s to $&tau_end s is not within the run from $&tau_first s to $&tau_last s"
  quit 1
end
if tau_end > tau_last
  echo "tau.sp: error: the window from $&tau_start s to $&tau_end s is not within the run from $&tau_first s to $&tau_last s"
  quit 1
end
if tau_start >= tau_end
  echo "tau.sp: error: tau_from ($&tau_start s) is not before tau_to ($&tau_end s)"
  quit 1
end

* band a bench may give as control variables (set tau_low = 0.01)
let tau_low = 0.002
if $?tau_low
  let tau_low = -1
  let tau_low = $tau_low
end
let tau_high = 0.3
if $?tau_high
  let tau_high = -1
  let tau_high = $tau_high
end
let tau_band_bad = 0
if tau_low <= 0
  let tau_band_bad = 1
end
if tau_high <= tau_low
  let tau_band_bad = 1
end
if tau_high > 1
  let tau_band_bad = 1
end
if tau_band_bad
  echo "tau.sp: error: the band tau_low ($&tau_low) to tau_high ($&tau_high) does not satisfy 0 < tau_low < tau_high <= 1"
  quit 1
end

* last points at or before the window's ends
let tau_at_start = 0
let tau_at_end = 0
let tau_i = 0
while tau_i < tau_samples - 1
  if tau_t[tau_i + 1] <= tau_t[tau_i]
    echo "tau.sp: error: time does not increase at point $&tau_i"
    quit 1
  end
  if tau_t[tau_i] <= tau_start
    let tau_at_start = tau_i
  end
  if tau_t[tau_i] <= tau_end
    let tau_at_end = tau_i
  end
  let tau_i = tau_i + 1
end

* final value and initial error
let tau_k = tau_at_start
let tau_v_start = tau_out[tau_k] + (tau_start - tau_t[tau_k])/(tau_t[tau_k + 1] - tau_t[tau_k])*(tau_out[tau_k + 1] - tau_out[tau_k])
let tau_k = tau_at_end
let tau_final = tau_out[tau_k] + (tau_end - tau_t[tau_k])/(tau_t[tau_k + 1] - tau_t[tau_k])*(tau_out[tau_k + 1] - tau_out[tau_k])
let tau_initial = abs(tau_v_start - tau_final)

* only a value that is not a number differs from itself
if tau_initial <> tau_initial
  echo "tau.sp: error: tau_out is not a number at tau_from or tau_to"
  quit 1
end
if tau_initial < 1e-3
  let tau_initial_mv = tau_initial*1e3
  echo "tau.sp: error: the output at tau_from is $&tau_initial_mv mV from its value at tau_to, less than 1 mV"
  quit 1
end

* points of the window within the band, time in ns from tau_from
* A point within the band never comes before the error first falls to
* tau_high, so that rule needs no test of its own.
let tau_error = abs(tau_out - tau_final)
let tau_bottom = tau_low*tau_initial
let tau_top = tau_high*tau_initial
let tau_x = vector(tau_samples)*0
let tau_y = vector(tau_samples)*0
let tau_n = 0
let tau_i = tau_at_start
while tau_i <= tau_at_end
  if tau_t[tau_i] >= tau_start
    let tau_e = tau_error[tau_i]
    if tau_e <> tau_e
      let tau_at = tau_t[tau_i]
      echo "tau.sp: error: tau_out is not a number at $&tau_at s"
      quit 1
    end
    if tau_e >= tau_bottom
      if tau_e <= tau_top
        let tau_x[tau_n] = (tau_t[tau_i] - tau_start)*1e9
        let tau_y[tau_n] = ln(tau_e)
        let tau_n = tau_n + 1
      end
    end
  end
  let tau_i = tau_i + 1
end
if tau_n < 5
  echo "tau.sp: error: only $&tau_n points of the window lie within the band of the fit, 5 or more are needed"
  quit 1
end

* least-squares line through ln|error|
let tau_sx = 0
let tau_sy = 0
let tau_sxx = 0
let tau_sxy = 0
let tau_j = 0
while tau_j < tau_n
  let tau_sx = tau_sx + tau_x[tau_j]
  let tau_sy = tau_sy + tau_y[tau_j]
  let tau_sxx = tau_sxx + tau_x[tau_j]*tau_x[tau_j]
  let tau_sxy = tau_sxy + tau_x[tau_j]*tau_y[tau_j]
  let tau_j = tau_j + 1
end
let tau_slope = (tau_n*tau_sxy - tau_sx*tau_sy)/(tau_n*tau_sxx - tau_sx*tau_sx)
let tau_intercept = (tau_sy - tau_slope*tau_sx)/tau_n
if tau_slope >= 0
  echo "tau.sp: error: the error does not fall within the band of the fit (slope $&tau_slope per ns)"
  quit 1
end

* residual of the fit
let tau_square = 0
let tau_j = 0
while tau_j < tau_n
  let tau_residual = tau_y[tau_j] - tau_intercept - tau_slope*tau_x[tau_j]
  let tau_square = tau_square + tau_residual*tau_residual
  let tau_j = tau_j + 1
end

* figures
let tau_ns = -1/tau_slope
let tau_points = tau_n
let tau_fit_rms = sqrt(tau_square/tau_n)
echo "tau_ns = $&tau_ns"
echo "tau_points = $&tau_points"
echo "tau_fit_rms = $&tau_fit_rms"
