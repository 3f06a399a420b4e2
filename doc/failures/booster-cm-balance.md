# boostn: common-mode offset from an unbalanced folding current

## What failed

After the core was resized for noise, the output common mode settled 36 to
60 mV below VCM in the function bench (tt, ss_85, ss_n40, schematic), against
the project row of at most 20 mV. The gain bench showed boostn holding its
outputs GPP and GPN 79 mV below VCP at ss_n40, which moved the PMOS cascode
sources and with them the current of the folding sources.

## Cause

boostn's common-mode loop is a pair of sense pairs into a diode (CMO) that is
mirrored into the NMOS loads. The loop balances with GPP and GPN at VCP only
when the load current needed by the folding branch equals the mirror ratio
times half of the sense tails. At ss_n40 boostn's tail mirror (L = 1 um) ran
18% high from channel-length modulation, its input pair took 24.6 uA a side
from 28.3 uA folding sources, and only 3.8 uA was left for the loads. The
5.2 uA sense tails could not absorb the difference, so the sense pairs sat
about 70 mV apart. Giving the folding branch more current then left boostn's
folding sources in triode (12 mV of margin), because its own PMOS cascodes ran
at 3.3 uA/um against 1 uA/um in the main cascodes, and boostn lost 15 dB.

## Fix

boostn's folding sources carry about 40 uA, its PMOS cascodes are 12 um wide
so that their current density matches the main cascodes, the sense tails are
24 um (about 40 uA each) with 16 um sense devices, and the CMO diode is two
copies of a load device. GPP and GPN now sit 9 to 21 mV below VCP at the four
corners, and boostn's differential margin is 67 degrees or more. The same sink
ratio problem in the main core is in bias-sink-replica.md.

All figures in this note come from `signoff sim` runs of the gain, function and
boostloop benches on the schematic netlists of the working tree that was
committed as d83acfa, before and after each change.

## Later sizes

The headroom resizing of commit a403720 changed these sizes
(doc/failures/core-headroom.md). boostn's folding sources are 44 um (36 uA),
its PMOS cascodes 16 um, and its sense tails 40 um (about 33 uA each), chosen
so that GPP and GPN sit 6 to 26 mV above VCP at the five sizing corners
(schematic). boostp's loads and its CMO diode are now pfet_01v8_lvt, which
keeps its sense pair out of triode.
