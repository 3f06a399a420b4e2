# model: settling time against the transistors

The hold model must settle a full-scale step to 0.05% within 1.5 ns of the
transistors at the same corner (model_agree). Both run the clock and input of
benches/settle.sp, and each figure below is the larger difference of its two
steps. The transistor side has the OTA core extracted and the other blocks as
schematics.

## What failed

The first model took ωn and ζ from the loop bench's crossover and margin, the
slew rate from the steepest slope of the slew bench, and no doublet. At tt
it settled in 9.97 ns against 13.87 ns on the transistors, 3.90 ns apart
(run build/mdl/tt3 of `signoff sim signoff/keen-hold.toml model --corner tt`).

## Attempts

The table below lists each attempt at tt with its cause and figure.

| Attempt | Change | Model (ns) | Transistors (ns) | Difference (ns) |
|---|---|---:|---:|---:|
| 1 | two-pole loop from crossover and margin, slew from the steepest slope | 9.97 | 13.87 | 3.90 |
| 2 | slew rate as the mean rate from 20 to 60% of the slew bench step | 10.82 | 13.87 | 3.05 |
| 3 | slow share of the step on the tail time constant of the slew bench step | 13.24 | 13.87 | 0.63 |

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
100 MHz, so the slow part comes with the large step. It was first tried as a
doublet at the slower booster crossover from boostloop (115 MHz, 1.39 ns).
No share up to 0.3 of the step made a lone step of the slew bench's size
settle as late as the slew bench (12.64 ns against 13.06 ns), because that
time constant is as fast as the loop's own.

Attempt 3 fits the time constant of the slew bench's tail (error from 1% to
0.1% of the step, 1.66 ns or 95.9 MHz at tt) and chooses the share of the
step that follows it so that the model settles a lone step as late as the
slew bench. The share is 0.41 at tt, so the slow part is not a small doublet
but most of the late settling. The slew bench fixtures also had to be
raised from 1 H, because at 1 H the summing nodes drifted 0.2 mV during the
step and moved its final value. The whole bench then gave 0.63 ns at tt (run
build/mdl/tt4, fixtures at 10 kH). With the bias fault planted, 10 kH stalled
the slew bench's first time step, so the fixtures are now 100 H, which moved
the slew bench's settling time at tt by 0.01 ns, and the run is 60 ns long.

At ff_n40 the first run of attempt 3 failed, because no share up to 0.6
settled the slew bench step as late (9.85 ns at 0.6 against 9.99 ns, run
build/mdl/ffn40). The search now goes up to 0.95, and the share found there
is 0.68.

## Results

The table below gives the figures of attempt 3 with the final slew bench
(fixtures at 100 H, 60 ns run), from `signoff sim signoff/keen-hold.toml
model --corner CORNER`, with the OTA core extracted and the other blocks as
schematics.

| Corner | Model (ns) | Transistors (ns) | Difference (ns) | Slow share | Run |
|---|---:|---:|---:|---:|---|
| tt | 13.18 | 13.87 | 0.69 | 0.42 | build/fault/clean (make model-fault) |
| ss_n40 | 14.68 | 15.99 | 1.31 | 0.52 | build/mdl/final_ss_n40 |
| ss_85 | 17.42 | 18.32 | 0.90 | 0.27 | build/mdl/final_ss_85 |
| ff_n40 | 9.94 | 10.12 | 0.18 | 0.70 | build/mdl/final_ff_n40 |

## Remaining

The model does not reproduce the first nanosecond of the hold, where the
output first moves about 0.09 V against the step while the feedback
capacitor is switched. The slew bench injects its charge without that
switching, and the whole circuit settles later than the slew bench by 0.9 ns
at tt and 1.8 ns at ss_n40, which is most of each difference. ss_n40 keeps
the least margin, 0.19 ns.
