*ng_script
* inputs
let tone_given = 0
let tone_given = length(tone_high)
if tone_given <> 1
  echo "tone.sp: error: no clock high level tone_high"
  quit 1
end
let tone_given = 0
let tone_given = length(tone_frequency)
if tone_given <> 1
  echo "tone.sp: error: no tone frequency tone_frequency"
  quit 1
end
let tone_points = 0
let tone_points = length(time)
let tone_out_count = 0
let tone_out_count = length(tone_out)
let tone_in_count = 0
let tone_in_count = length(tone_in)
let tone_clock_count = 0
let tone_clock_count = length(tone_clock)
if tone_points < 3
  echo "tone.sp: error: no transient in plot $curplot"
  quit 1
end
if tone_out_count <> tone_points
  echo "tone.sp: error: no vector tone_out over the transient in plot $curplot"
  quit 1
end
if tone_in_count <> tone_points
  echo "tone.sp: error: no vector tone_in over the transient in plot $curplot"
  quit 1
end
if tone_clock_count <> tone_points
  echo "tone.sp: error: no vector tone_clock over the transient in plot $curplot"
  quit 1
end
if tone_high <= 0
  echo "tone.sp: error: the clock high level tone_high is not positive"
  quit 1
end
if tone_frequency <= 0
  echo "tone.sp: error: the tone frequency tone_frequency is not above 0 Hz"
  quit 1
end

* start of the fit, a control variable the bench must set (set tone_from = 20u)
* The value starts at -1 so that one that does not parse fails its check.
if $?tone_from
  let tone_from = -1
  let tone_from = $tone_from
else
  echo "tone.sp: error: tone_from is not set"
  quit 1
end
if tone_from < 0
  echo "tone.sp: error: tone_from is not a time of 0 s or later"
  quit 1
end

* time order
let tone_t = time
let tone_last = tone_points - 1
let tone_spacing = tone_t[1,tone_last] - tone_t[0,tone_last - 1]
if vecmin(tone_spacing) <= 0
  echo "tone.sp: error: time does not increase in plot $curplot"
  quit 1
end

* falling edges through 99% of the high level
* Indexing a long vector costs time in proportion to its length, so the
* crossings are found and interpolated with whole-vector operations. The
* marked points are then brought to the front in time order by sorting on
* a key that is larger for every unmarked point.
let tone_top = 0.99*tone_high
let tone_clock_before = tone_clock[0,tone_last - 1]
let tone_clock_after = tone_clock[1,tone_last]
let tone_edge = (tone_clock_before ge tone_top) and (tone_clock_after lt tone_top)
let tone_fraction = (tone_clock_before - tone_top)/(tone_edge*(tone_clock_before - tone_clock_after) + 1 - tone_edge)
let tone_t_before = tone_t[0,tone_last - 1]
let tone_when = tone_t_before + tone_fraction*(tone_t[1,tone_last] - tone_t_before)
let tone_edge = tone_edge and (tone_when ge tone_from)
let tone_samples = floor(mean(tone_edge)*tone_last + 0.5)
if tone_samples < 20
  echo "tone.sp: error: only $&tone_samples samples at or after tone_from, fewer than 20"
  quit 1
end
let tone_order = sortorder(vector(tone_last) + 2*tone_points*(1 - tone_edge))
let tone_out_before = tone_out[0,tone_last - 1]
let tone_out_at = tone_out_before + tone_fraction*(tone_out[1,tone_last] - tone_out_before)
let tone_in_before = tone_in[0,tone_last - 1]
let tone_in_at = tone_in_before + tone_fraction*(tone_in[1,tone_last] - tone_in_before)

* sample times and values
let tone_sample_time = vector(tone_samples)
let tone_sample_out = vector(tone_samples)
let tone_sample_in = vector(tone_samples)
let tone_k = 0
while tone_k < tone_samples
  let tone_i = tone_order[tone_k]
  let tone_sample_time[tone_k] = tone_when[tone_i]
  let tone_sample_out[tone_k] = tone_out_at[tone_i]
  let tone_sample_in[tone_k] = tone_in_at[tone_i]
  let tone_k = tone_k + 1
end
let tone_final = tone_samples - 1

* only a value that is not a number differs from itself
let tone_magnitude = mean(abs(tone_sample_out)) + mean(abs(tone_sample_in))
let tone_finite = 1
if tone_magnitude <> tone_magnitude
  let tone_finite = 0
end
if tone_magnitude > 1e30
  let tone_finite = 0
end
if tone_finite = 0
  echo "tone.sp: error: tone_out or tone_in is not a finite number at a sample"
  quit 1
end

* sample period
let tone_span = tone_sample_time[tone_final] - tone_sample_time[0]
let tone_period = tone_span/tone_final
let tone_gaps = tone_sample_time[1,tone_final] - tone_sample_time[0,tone_final - 1]
let tone_jitter = vecmax(abs(tone_gaps - tone_period))
if tone_jitter > 0.01*tone_period
  let tone_jitter_ns = tone_jitter*1e9
  echo "tone.sp: error: the clock period is not uniform, a sample spacing differs from the mean by $&tone_jitter_ns ns"
  quit 1
end

* frequency against the sample rate and the span
let tone_frequency_khz = tone_frequency/1e3
let tone_nyquist_khz = 0.5/tone_period/1e3
if tone_frequency_khz >= tone_nyquist_khz
  echo "tone.sp: error: the tone at $&tone_frequency_khz kHz is not below half the sample rate, $&tone_nyquist_khz kHz"
  quit 1
end
let tone_cycles = tone_span*tone_frequency
if tone_cycles < 2
  echo "tone.sp: error: the samples cover $&tone_cycles tone periods, fewer than 2"
  quit 1
end

* The trigonometric and phase functions follow the variable units, so it
* is cleared to get radians.
unset units

* normal equations of a + b cos + c sin
* Both sides are divided by the sample count, and the inverse is kept as
* its adjugate over the determinant, so out and in share one matrix.
let tone_angle = 2*pi*tone_frequency*(tone_sample_time - tone_sample_time[0])
let tone_cos = cos(tone_angle)
let tone_sin = sin(tone_angle)
let tone_mc = mean(tone_cos)
let tone_ms = mean(tone_sin)
let tone_mcc = mean(tone_cos*tone_cos)
let tone_mcs = mean(tone_cos*tone_sin)
let tone_mss = mean(tone_sin*tone_sin)
let tone_i11 = tone_mcc*tone_mss - tone_mcs^2
let tone_i12 = tone_ms*tone_mcs - tone_mc*tone_mss
let tone_i13 = tone_mc*tone_mcs - tone_mcc*tone_ms
let tone_i22 = tone_mss - tone_ms^2
let tone_i23 = tone_mc*tone_ms - tone_mcs
let tone_i33 = tone_mcc - tone_mc^2
let tone_det = tone_i11 + tone_mc*tone_i12 + tone_ms*tone_i13

* output fit
let tone_y0 = mean(tone_sample_out)
let tone_y1 = mean(tone_sample_out*tone_cos)
let tone_y2 = mean(tone_sample_out*tone_sin)
let tone_out_a = (tone_i11*tone_y0 + tone_i12*tone_y1 + tone_i13*tone_y2)/tone_det
let tone_out_b = (tone_i12*tone_y0 + tone_i22*tone_y1 + tone_i23*tone_y2)/tone_det
let tone_out_c = (tone_i13*tone_y0 + tone_i23*tone_y1 + tone_i33*tone_y2)/tone_det
let tone_out_amplitude = sqrt(tone_out_b^2 + tone_out_c^2)
let tone_out_rest = tone_sample_out - tone_out_a - tone_out_b*tone_cos - tone_out_c*tone_sin
let tone_out_residual = sqrt(mean(tone_out_rest^2))

* input fit
let tone_y0 = mean(tone_sample_in)
let tone_y1 = mean(tone_sample_in*tone_cos)
let tone_y2 = mean(tone_sample_in*tone_sin)
let tone_in_a = (tone_i11*tone_y0 + tone_i12*tone_y1 + tone_i13*tone_y2)/tone_det
let tone_in_b = (tone_i12*tone_y0 + tone_i22*tone_y1 + tone_i23*tone_y2)/tone_det
let tone_in_c = (tone_i13*tone_y0 + tone_i23*tone_y1 + tone_i33*tone_y2)/tone_det
let tone_in_amplitude = sqrt(tone_in_b^2 + tone_in_c^2)
let tone_in_rest = tone_sample_in - tone_in_a - tone_in_b*tone_cos - tone_in_c*tone_sin
let tone_in_residual = sqrt(mean(tone_in_rest^2))

* A flat signal leaves an amplitude of rounding size, so any amplitude
* within 1e-9 of the largest sample counts as none.
if tone_in_amplitude <= 1e-9*vecmax(abs(tone_sample_in))
  echo "tone.sp: error: the input has no tone at tone_frequency"
  quit 1
end
if tone_out_amplitude <= 1e-9*vecmax(abs(tone_sample_out))
  echo "tone.sp: error: the output has no tone at tone_frequency"
  quit 1
end

* A tone_frequency that misses the input's own frequency leaves a large
* residual, which is the only sign of it.
let tone_in_rms = tone_in_residual/tone_in_amplitude
let tone_out_rms = tone_out_residual/tone_out_amplitude
if tone_in_rms > 0.01
  echo "tone.sp: error: the input is not a clean tone at tone_frequency, its fit leaves an rms residual of $&tone_in_rms of its amplitude, more than 0.01"
  quit 1
end

* gain and phase of out against in
* Each fit is the real part of (b - j c) exp(j 2 pi f t), so the ratio of
* the two phasors holds both figures.
let tone_ratio = (tone_out_b - j(tone_out_c))/(tone_in_b - j(tone_in_c))
let tone_gain_db = 20*log10(tone_out_amplitude/tone_in_amplitude)
let tone_phase_deg = ph(tone_ratio)*180/pi

* figures
echo "tone.sp: $&tone_frequency_khz kHz, $&tone_samples samples over $&tone_cycles tone periods, rms residual $&tone_in_rms of the input and $&tone_out_rms of the output amplitude"
print tone_gain_db
print tone_phase_deg
