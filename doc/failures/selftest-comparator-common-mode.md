# selftest: positive step read as fail while the output common mode settled

## What failed

The first whole-circuit self-test at tt returned the word 0101000 instead of
0111001. cmp_hi read 0 at the positive step although the held output was
+249 mV against its +125 mV threshold (selftest bench, tt, TEST at 100 ns).

## Cause

The operating point leaves CMC with no DC path, so the transient starts with
the output common mode near 0.29 V. The switched-capacitor CMFB removed only a
third of the error per clock (Cr = 50 fF against Cc = 100 fF), so at the
positive decision, seven clocks in, the output common mode was still about
0.77 V. The comparator's input pair then carries less current than its
reference pair, which sits at 0.85 V, so its threshold grows well beyond
FS/4. A sweep of the comparator alone at tt with +250 mV in and the
references at +125 mV failed for an input common mode of 0.7 V and below and
passed from 0.8 V up.

## Fix

Cr and Cc are both 75 fF, so each clock removes about half of the
common-mode error and the total CMFB load in hold stays at 150 fF per side.

All figures in this note come from the schematic netlists.
