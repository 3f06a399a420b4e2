# bias: PMOS cascode level left the folding sources 0.6 V

## What failed

In the first bias cut VCP came out at 0.50 V and the core's PMOS cascode
sources (SPP, SPN) at 1.20 V, so the folding sources took 0.60 V while the
PMOS cascodes kept only 0.15 V above saturation at mid-scale (gain bench
operating point, tt).

## Cause

VCP is made by a pfet_01v8_lvt in triode (gate at VCP) above a diode-connected
replica of the PMOS cascode. With W/L = 1/2 the triode device dropped 0.59 V
instead of the 0.33 V that the folding sources need.

## Fix

The triode device was made W/L = 1.5/1. It now drops 0.33 V at tt, which puts
SPP and SPN at 1.47 V and VCP at 0.81 V. At ss_85 the cascode sources sit at
1.29 V, and the PMOS cascode still enters triode at an output of 1.10 V there,
which costs about 15 dB at the two outer levels of the gain bench (82.0 dB).
That corner is not closed yet.

All figures in this note come from the schematic netlists.
