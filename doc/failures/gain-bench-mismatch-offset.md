# Gain bench: no figure with mismatch

## What failed

Run with mismatch, the gain bench printed no figure for most samples, so a
mismatch row on the DC gain could never be judged. The nominal corners were
not affected.

## Cause

The differential fixture drives the input from the error between the output
difference and its target with a loop gain of one. The error it leaves is
the target over the amplifier's gain plus the input-referred offset, which
lies between -7.9 and 6.9 mV in the 16 samples at ss_85. The bench rejects
any level more than 1 mV from its target, so those samples reached none.

## Fix

At each output common mode the bench first solves the fixture at a target of
zero, takes the output difference there as the sample's offset, and moves
every target by it. The remaining error is again the target over the gain
(below 0.1 mV in every sample run), and the 1 mV check and the 0.579 to
1.121 V window are unchanged. The nominal figures did not move: 90.50 dB at
tt, 83.63 dB at ss_85 and 81.10 dB at ff_n40 at 1.62 V and 85 C, with ota,
boostp and boostn extracted (`signoff sim signoff/keen-hold.toml gain`). All
16 samples at ss_85 now print a figure. tests/test_gain_bench.py runs the
bench on a behavioural amplifier with a 5 mV offset.
