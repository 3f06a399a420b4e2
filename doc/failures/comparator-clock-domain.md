# cmp: reset devices partly on when VDDA is above VDDD

## What failed

CMPCK came from clkgen on VDDD and drove the comparators' reset PMOS devices,
whose sources sit at VDDA. With the bench clock taken from VDDD, the cmp bench
at ff, 85 C, VDDA = 1.98 V and VDDD = 1.62 V drew 10.1 uA from VDDA through
each comparator for as long as it evaluated, against 0.40 uA with both
supplies at 1.98 V. The decision itself still held (0.59 ns, both signs
correct), so no earlier row saw it.

## Cause

A high CMPCK of 1.62 V leaves the reset devices 0.36 V of gate drive. At ff
and 85 C that is enough to pull the decided low side of the latch and its
input node towards VDDA, so the latch fights its own reset devices during the
whole evaluation.

## Fix

CMPCK passes the kit level shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
(input on VDDD, output on VDDA) in the stage before it reaches the comparators.
The cmp bench drives its clock from VDDD through the same cell and prints the
evaluation current (ieval_ua), held by the project row cmp_eval_current at
2 uA or less.

## Runs

Bench cmp, schematic netlists of the tree branched from cd5a986, ff_n40 moved to
85 C.

| VDDA | VDDD | Clock path | ieval_ua | tdec_ns |
|---|---|---|---|---|
| 1.98 V | 1.98 V | VDDD direct | 0.40 | 0.55 |
| 1.98 V | 1.62 V | VDDD direct | 10.10 | 0.59 |
| 1.98 V | 1.62 V | level shifter | 0.40 | 0.78 |
| 1.62 V | 1.98 V | level shifter | 0.20 | 0.93 |

The level shifter adds its delay to the decision, which the bench times from
the VDDD clock. At the four corners of the specification tdec_ns is 0.98 ns
(tt), 1.51 ns (ss_n40), 1.37 ns (ss_85) and 0.73 ns (ff_n40), against 2 ns.

## Threshold shift at ss with low passives

At ss devices with low passives (-40 C, 1.62 V, crossing ss_rc_low of
`make crossings`) the comparator behind the level shifter kept Q high after
the first +5 mV decision and read the following -5 mV overdrives as positive,
so cmp_sign failed. The same bench passed with a 10 mV overdrive, and it
passed with the clock taken straight from VDDD.

The cause was the bench, not the comparator. Its reference taps were 1 kohm
with 20 x 20 um decoupling and fed one comparator. The kick of the latch's
regeneration onto the taps settles through that network, and at ss_rc_low its
residue at the next decision moved the threshold by more than 5 mV. The stage
decouples each tap with 30 x 30 um and drives two comparators whose
references are swapped, so their kicks on the taps partly cancel.

The bench now builds the taps as the stage does: 1 kohm and 30 x 30 um on each
tap, and the second comparator (references swapped, a supply of its own so
that ieval_ua stays one comparator's) on the same clock, inputs and taps. Its
25 fF stand-in for the second comparator's clock load was removed.

| Run | ss_rc_low | Other crossings and corners |
|---|---|---|
| `make crossings` after the change (doc/records/crossings.txt) | ok = 1, tdec 1.385 ns | every cmp row met |
| `signoff sim` of cmp at the four corners | | tdec 0.94 ns (tt), 1.39 ns (ss_n40), 1.31 ns (ss_85), 0.71 ns (ff_n40), ieval at most 0.0054 uA |

The whole-circuit self-test had already passed at ss_rc_low with the stage's
own taps, which agrees with this cause.
