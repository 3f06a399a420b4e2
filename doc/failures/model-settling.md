# model: settling time against the transistors

The hold model must settle a step to 0.5 mV (0.05% of full scale) within
1.5 ns of the transistors at the same corner. Two rows hold it to that.
model_agree runs the clock and input of benches/settle.sp (held -0.5 and
+0.5 V), and model_agree_quarter those of benches/settle_quarter.sp (held
-0.125 and +0.125 V). Each figure is the larger difference of the two steps
of its stimulus. The transistor side has the OTA core (ota, boostp, boostn)
extracted and the other blocks as schematics.

## What failed

The first model took ωn and ζ from the loop bench's crossover and margin, the
slew rate from the steepest slope of the slew bench, and had no slow part. At
tt it settled in 9.97 ns against 13.87 ns on the transistors, 3.90 ns apart
(run build/mdl/tt3).

## Attempts

The table below lists the attempts at tt with their figures on the
full-scale settle stimulus.

| Attempt | Change | Model (ns) | Transistors (ns) | Difference (ns) |
|---|---|---:|---:|---:|
| 1 | two-pole loop from crossover and margin, slew from the steepest slope | 9.97 | 13.87 | 3.90 |
| 2 | slew rate as the mean rate from 20 to 60% of the slew bench step | 10.82 | 13.87 | 3.05 |
| 3 | slow share on the tail time constant, share chosen to match a settling time | 13.24 | 13.87 | 0.63 |
| 4 | slow share and time constant fitted to the slew bench waveform | 13.27 | 13.87 | 0.60 |

Attempt 1 read the slew rate as 0.387 V/ns. That slope is the injected
charge coupling straight through Cf in the first 50 ps. The output then
ramps at 0.121 V/ns, as the transistors do in the settle bench from 1 to 3 ns
after PH2 rises. Attempt 2 reran the model of run build/mdl/tt3 with that rate
and made no new transistor run.

With the slew rate right, the transistors' error still decays with about
1.7 ns once the output leaves the slew, where the two-pole loop gives
1.35 ns for its slower pole. The loop bench shows no doublet below the
crossover (|T|·f stays within 2% from 1 to 90 MHz), and the closed-loop
response of the measured loop gain matches the two-pole fit within about 1% at
100 MHz, so the slow part comes with the large step. A doublet at the slower
booster crossover from boostloop (115 MHz, 1.39 ns) was tried first, and no
share of it up to 0.3 made the model settle a lone step of the slew bench's
size as late as the slew bench, because that time constant is as fast as the
loop's own.

Attempt 3 fitted the time constant of the slew bench's tail (error from 1% to
0.1% of the step) and chose the share by bisection so that the model settled
the slew bench's step exactly as late as the transistors did, on the same
network and the same step. Agreement was therefore met by construction. The
design review (L1) found that with the slew rate three times too high the
re-chosen share still agreed within 0.2 ns at ff_n40, and that on a
quarter-scale step, which the choice never saw, the model was 0.66 ns late
against 0.18 ns on the chosen step.

## Fit of the slow component

Attempt 4 fits the slow settling component's share k and time constant τs to
the slew bench's waveform by least squares, and no parameter is chosen to
match a settling time. The model runs the slew bench's own step: its hold
starts at the centre of the injected charge (5.03 ns), with the input that
gives the transistors' final value and the offset and noise off. The error is
the difference in volts between the model and the transistor output on 4000
equally spaced points. The window opens where the transistor output comes
within 10% of its step for good and closes at the end of the record (60 ns).
A grid of k from 0 to 0.9 and τs from 0.1 to 20 ns gives the start of a
Levenberg-Marquardt search in k and ln τs. A fit that runs to the bound of k
or τs stops the bench.

The window leaves out the end of the slew, because the model's slew limit is
a hard clamp where the transistors leave the slew gradually. At tt their rate
starts to fall with about half of the step left and is down to half the slew
rate with a fifth left. On the slew waveform of build/run/model_tt, a window
that opened once the output had covered 60% of its step gave k = 0.66 and
τs = 1.18 ns with 0.53 mV rms, and a model that settled the slew step 1.3 ns
early (11.73 against 13.00 ns). The window in use gives 0.097 mV rms and
13.11 ns.

The first version started the model's step where the transistor output
left its start by 1% of the step. A fit to the model's own response then
returned k = 0.14 for a true 0.25, because the model leaves its start about
0.15 ns after its hold begins. The step now starts at the charge's centre,
and the same fit returns k within 0.002 (tests/test_model_bench.py). The runs
below are the first complete runs of the bench after that change. Both rows
were met at every corner, so no further attempt is recorded.

## Results

The table below gives the figures of attempt 4 (commit 14e5fa2) from
`signoff sim signoff/keen-hold.toml model --corner CORNER --out
build/run/model_CORNER -j 2`, with the OTA core extracted and the other blocks
as schematics. Times are the larger of the two steps of each stimulus.

| Corner | Full model (ns) | Full transistors (ns) | model_agree (ns) | Quarter model (ns) | Quarter transistors (ns) | model_agree_quarter (ns) | k | τs (ns) | Fit rms (mV) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 13.27 | 13.87 | 0.60 | 10.67 | 10.31 | 0.46 | 0.257 | 1.83 | 0.097 |
| ss_n40 | 14.67 | 15.99 | 1.32 | 11.83 | 10.66 | 1.43 | 0.422 | 2.05 | 0.035 |
| ss_85 | 17.89 | 18.32 | 0.43 | 14.09 | 13.24 | 0.86 | 0.156 | 2.75 | 0.087 |
| ff_n40 | 9.55 | 10.12 | 0.57 | 7.94 | 7.64 | 0.40 | 0.709 | 1.11 | 0.166 |

On the slew bench's own step the fitted model settles within 0.45 ns of the
transistors at every corner (13.11 against 13.00 ns at tt, 14.25 against
14.21 ns at ss_n40, 17.29 against 16.85 ns at ss_85, 9.57 against 9.94 ns at
ff_n40).

A one-off rerun of the model side of build/run/model_ff_n40 (the same
transistor waveforms) with the slew rate tripled stopped at the fit, because k
ran to its bound of 0.9. With the crossover 20% low the fit gave k = 0.46 and
τs = 0.80 ns, and the rows moved to 0.76 ns (full scale) and 0.17 ns (quarter
scale), so the two rows do not catch an error of that size in ωn.

## Resized core

The headroom resizing of the core (doc/failures/core-headroom.md) and its
redrawn layout moved model_agree at ss_n40 to 1.59 ns (model 14.54 ns,
transistors 16.14 ns, build/scratch/model_ssn40x of `signoff sim
signoff/keen-hold.toml model --corner ss_n40`, core extracted), over the row's
1.5 ns. The fit was left alone. The waveforms showed that the transistor
output was already 0.18 V away from the coming step when PH2 rose: the output
reset opened with PH1, and in the non-overlap gap the OTA ran open loop with
the top plates floating and slewed on the kick of the input gates turning
off. The model starts each hold from the common mode, as a flip-around stage
with its output reset should. The stage now holds the output reset on
whenever PH2 is low, through the gaps (spice/keen_hold.spice). The
transistors then settled the full-scale step at ss_n40 in 15.69 ns and the
model in 14.56 ns, and model_agree fell to 1.12 ns, with model_agree_quarter
at 1.01 ns (build/scratch/model_ssn40r, same command, core extracted). The
whole run's figures at every corner are in the README.

## Remaining

The model does not reproduce the first nanosecond of the hold, where the
output first moves about 0.09 V against the step while the feedback
capacitor is switched. The slew bench injects its charge without that
switching, so the model settles the whole IP's full-scale steps early at
every corner. On quarter-scale steps it settles late at every corner, which
suggests that the transistors' slow part is a smaller share of a small step
than of a large one. One share of the step cannot follow that. ss_n40 keeps the least margin.
