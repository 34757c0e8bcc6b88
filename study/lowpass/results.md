# Low-pass filter studies

The decks of this folder run through `study/lowpass/study.toml`, which
includes `signoff/lowpass.toml` and adds the study benches. All figures below
are from the schematic and benches of commit 1c85c21 (2026-12-26), without
mismatch.

## Tones against the step bench

    signoff sim study/lowpass/study.toml tone --corner tt --schematic --at ftone=19.502k,100k -j 2

`study/lowpass/tone.sp` drives `vin` with a sine of 0.4 V amplitude from the
end of the reset, waits 120 periods for the start-up transient, and fits a
sine at the tone's frequency to `out` and to `vin`, both sampled where `phi1`
falls, over the next 210 us (`benches/measure/tone.sp`). The tone at
19.502 kHz lies between the f3db of the two steps of `lowpass_step` at tt
(19.495 kHz and 19.506 kHz), where the gain falls by 0.40 dB a kHz, so the
difference of up to 7 Hz moves the gain by less than 0.003 dB.

The step bench gives its figures against the gain at DC of each step, H0,
the output's move over the step divided by the input step. Its absolute
gain at f3db is H0 - 3.010 dB, and at 100 kHz H0 less `atten_100k_db`. H0
follows from the printed figures: the step up ends at 0.99834 x 0.5 V and
starts from the output at rest, +1.97 mV (`rest` at tt), so H0 = 0.99440
(-0.049 dB). The step down moves from there to 0.98941 x -0.5 V, so H0 =
0.99388 (-0.053 dB).

| figure at tt | tone | step up | step down | largest difference |
|---|---|---|---|---|
| gain at f3db | -3.065 dB | -3.059 dB | -3.064 dB | 0.006 dB |
| gain at 100 kHz | -27.318 dB | -27.322 dB | -27.329 dB | 0.011 dB |

Both lie within the 0.1 dB asked of the second simulation.

Before the bench held `vin` at `vcm` for 30 periods after the reset, the
step up started while `out` was still moving from the reset's level to
its offset of +2.0 mV. That settling of a few mV entered the step up's
impulse response, and its gain at 100 kHz over its gain at DC read
27.208 dB against 27.274 dB for the step down (`signoff run
signoff/lowpass.toml` of the schematic before the change), which put the
step up about 0.1 dB away from the tone.

## Run time of the step bench

`lowpass_step` runs 191 us with a largest step of 5 ns and the gear
method. Each run below is the deck that `signoff sim signoff/lowpass.toml
lowpass_step --schematic` wrote, run again with the same start-up file,
alone on one core (`taskset`), five at a time on the 8-core machine.

| corner | wall time |
|---|---|
| tt | 70.7 s |
| ss_cold | 75.7 s |
| ss_hot | 72.9 s |
| ff_hot | 73.4 s |
| ff_cold | 76.6 s |

The same decks with `tran 0.5n 191u 0 0.5n` in place of `tran 1n 191u 0 5n`
ran at tt and ss_hot. A tenth of each row's margin is the largest
difference allowed.

| corner, step | figure | 5 ns | 0.5 ns | difference | a tenth of the margin |
|---|---|---|---|---|---|
| tt, up | dc_gain | 0.998340 | 0.998342 | 0.000002 | 0.0032 |
| tt, up | f3db_khz | 19.495 | 19.493 | 0.002 | 0.149 |
| tt, up | peaking_db | 0 | 0 | 0 | 0.05 |
| tt, up | atten_100k_db | 27.274 | 27.269 | 0.005 | 0.127 |
| tt, down | dc_gain | 0.989411 | 0.989430 | 0.000019 | 0.0023 |
| tt, down | f3db_khz | 19.506 | 19.506 | 0 | 0.151 |
| tt, down | peaking_db | 0 | 0 | 0 | 0.05 |
| tt, down | atten_100k_db | 27.275 | 27.273 | 0.003 | 0.128 |
| ss_hot, up | dc_gain | 0.997052 | 0.997015 | 0.000037 | 0.0031 |
| ss_hot, up | f3db_khz | 19.266 | 19.270 | 0.004 | 0.127 |
| ss_hot, up | peaking_db | 0 | 0 | 0 | 0.05 |
| ss_hot, up | atten_100k_db | 27.315 | 27.322 | 0.007 | 0.131 |
| ss_hot, down | dc_gain | 0.987509 | 0.987582 | 0.000073 | 0.0022 |
| ss_hot, down | f3db_khz | 19.296 | 19.296 | 0 | 0.130 |
| ss_hot, down | peaking_db | 0 | 0 | 0 | 0.05 |
| ss_hot, down | atten_100k_db | 27.318 | 27.320 | 0.002 | 0.132 |

The margin is the distance of the 5 ns figure to its nearer limit. Every
difference lies below a tenth of it, and the largest is 0.6% of the
margin (`atten_100k_db` of the step up at ss_hot). The 0.5 ns runs took 254 s
(tt) and 248 s (ss_hot).
