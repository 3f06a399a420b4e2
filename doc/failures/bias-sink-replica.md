# bias: sink replica narrower than the sink fingers

## What failed

With the NMOS current sinks moved to L = 1 um, the fixed sinks carried 137 to
143 uA where the mirror ratio gave 120 uA (gain bench operating point, all four
corners, schematic). The common-mode sinks then had to carry less, so CMC sat
55 mV below VBCM at ss_85 and the held output common mode was 53 mV low.

## Cause

The VBN and VBCM replicas were single 1 um fingers while each sink finger was
5.8 um wide, and narrow nfet_01v8 devices have a lower threshold in this kit.
A first attempt that moved the sinks to L = 1 um without touching the boosters
also failed, because VBN feeds the booster tails and sinks too: the same gate
voltage on L = 0.5 um devices put several times their current into boostp and
latched the core with both outputs near VDDA.

## Fix

Every device on VBN is built from the replica's own finger (W = 1 um,
L = 1 um): the main sinks have 12 fingers, the common-mode sinks 11, boostp's
folding sinks 3 and its sense tails 2, boostn's tail 4. The CMC level now sits
within 8 mV of VBCM at every corner.

All figures in this note come from `signoff sim` runs of the gain bench on the
schematic netlists of the working tree that was committed as d83acfa, before
and after each change.

## Later sizes

The rule still holds, with more fingers. Since the headroom resizing of commit
a403720 (doc/failures/core-headroom.md) each replica has three 1 um fingers,
the main sinks 42, the common-mode sinks 36, boostp's folding sinks 9 and its
sense tails 5, and boostn's tail 12.
