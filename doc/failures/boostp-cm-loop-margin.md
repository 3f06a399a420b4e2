# boostp: common-mode loop margin of 35 degrees

## What failed

The common-mode loop of boostp had 35 degrees of phase margin with a crossover
at 99 MHz (boostloop, tt).

## Cause

The common-mode error amplifier drives a diode-connected PMOS (W/L = 2/1) that
carries 5 uA and also holds the gates of both output loads (W/L = 4/1 each).
Its pole sat near 130 MHz, just above the crossover that the sense pairs
(nfet_01v8_lvt, W/L = 4/0.5) set.

## Fix

The four sense and reference devices were reduced to W/L = 1/1, which lowers
the common-mode loop gain and its crossover to 74 MHz without touching the
diode node. The margin is now 50 degrees at tt, 65 degrees at ss_n40 and
48 degrees at ff_n40.

All figures in this note come from the schematic netlists.
