# Input path: signal-dependent tracking distorts a sine near Nyquist

## What failed

The normal input reached the sampling capacitors through the test-input
selector gate and then the bottom-plate gate, two lvt transmission gates in
series into 0.6 pF. A full-scale sine at 8.125 MHz (sine bench, 13 cycles in
32 periods, 0.5 V peak differential at the output) gave a SINAD of 36.8 dB at
ss_n40, against the 62 dB that 10 bits need. The function bench applies its
levels before the track phase and never saw it.

## Cause

At ss_n40 both devices of each gate are weak around mid-supply. One gate
measured 1.17 kohm at 0.85 V and 0.47 kohm at 0.75 V, so the tracking time
constant moved with the signal and the sampled value lagged the input by a
signal-dependent time. The third harmonic dominated, since the two halves of
the differential input see the sum of a symmetric pair of resistances.

## Fix

The selector is gone from the signal path. Each source (INP, VCM, VQP, VQN)
has its own bottom-plate gates, driven by a sampling phase that clkgen decodes
from PH1 and SEL. The input gates are a leaf of their own, tgsw_input, with
a 130 um pfet_01v8_lvt and a 10 um nfet_01v8_lvt. At ss_n40 the PMOS carries
most of the range, so the sum of the resistances of a symmetric pair, which
sets the odd harmonics, stays nearly flat (tgsw_ron bench, ron_in_max and
ron_in_flat). The reference
levels use the small gate tgsw_level (at most 4.6 kohm), which keeps its
load off the hold network. Neither new gate carries dummies, because it opens
after PH1E has isolated the top plates.

## Runs

Bench sine, schematic netlists with the first-cut core of cd5a986, SINAD of the 32
held samples after six settling ones.

| Corner | Selector and gate in series | Own gates per source |
|---|---|---|
| tt | | 78.2 dB |
| ss_n40 | 36.8 dB | 69.5 dB |
| ss_85 | | 76.7 dB |
| ff_n40 | | 74.8 dB |

A 200 um PMOS reached 71.8 dB at ss_n40, but its gate charge raised the
clkgen power to 178 uW at ff, 85 C with VDDD at 1.98 V, against the 150 uW
row, so 130 um was kept. The longer non-overlap gap at ss_n40 rose from
1.24 ns to 1.42 ns (row at 1.5 ns), since phase 2 now waits for PH1IB.

The gate's edge couples about 0.25 V onto the floating bottom plates after
PH1E has opened. The held output should not depend on it, yet the function
bench's error at ff_n40 rose from 0.22 LSB to 0.80 LSB, almost all of it a
gain error of -0.11 %, and returns to 0.22 LSB with the old gate in place.
Half-size dummies on the new gate bring it only to 0.70 LSB. The cause is
not found yet.

## Later

The bootstrapped input switch (xschem/bootsw.sch, doc/failures/bootsw-sequencing.md)
replaced tgsw_input. In the whole `.ci/run` on a clean clone of commit b3c7dcf
(core extracted) the sine bench gave 84.6 dB at tt, 81.5 dB at ss_n40, 80.0 dB
at ss_85 and 88.7 dB at ff_n40, against the raised row of 74 dB.
