# boostn: differential loop margin of 23 degrees

## What failed

The first boostn had 23 degrees of phase margin in its differential loop, with
the loop crossing unity at 451 MHz (boostloop, tt).

## Cause

The input pair (nfet_01v8, W = 16 um, L = 0.5 um, 20 uA each) gave about
340 uS, which put the crossover above two poles that boostn cannot move: the
main folding node SPP/SPN, loaded by the wide folding source, and boostn's own
folding node, whose PMOS cascode carries only 10 uA. The phase at 450 MHz was
-163 degrees.

## Fix

The input pair was made W = 4 um, L = 1 um at the same current. The lower
transconductance and the smaller drain capacitance on the folding node moved
the crossover to 280 MHz, which is still above the main loop's bandwidth
(about 130 MHz), and the margin rose to 55 degrees at tt, 58 degrees at ss_n40
and 53 degrees at ff_n40.

All figures in this note come from the schematic netlists of the first cut.

## Later sizes

The input pair has changed twice since. The noise resizing of commit d83acfa
made it W = 16 um, L = 1 um (8 fingers) at 20 uA, when the main PMOS cascodes
and with them boostn's load grew. The headroom resizing of commit a403720 kept
W = 16 um at L = 0.5 um, which lowers the capacitance on SPP and SPN and raises
boostn's crossover against the wider cascodes (doc/failures/core-headroom.md).
With the stage's 0.45 pF output capacitor in the boostloop network, boostn's
differential margin is 68.8 to 72.0 degrees at the four corners, with its
crossover at 116 MHz at ss_85 and 160 MHz at ff_n40 (`signoff sim
signoff/keen-hold.toml boostloop --schematic` on the tree of merge 553f98c).
