# Output common mode 22 mV high with the core extracted

## What failed

The whole run of commit 3e17b2f, with ota, boostp and boostn extracted, gave a
held output common-mode error of 22.5 mV at ss_85 and 19.1 mV at ss_n40
against the project row function_cm (at most 20 mV). The same function bench
on the schematic core gave 10.4 mV at ss_85.

## Cause

The switched-capacitor CMFB holds the output common mode at VCM plus the
difference between the level that CMC needs and VBCM. When the folding sources
were raised to 1.35 times the tail, two fingers were added to each fixed sink
and none to the common-mode sinks, so CMC had to sit about 8 mV above VBCM.
The extracted core and the new sampling gates added the rest, always in the
same direction.

## Fix

Each common-mode sink has twelve replica fingers instead of eleven, which moves
the needed CMC level down by about 14 mV. The function bench with the core
extracted then gave 12.3 mV at tt, 4.2 mV at ss_n40, 2.7 mV at ss_85 and
12.7 mV at ff_n40 (`signoff sim` of function at each corner, commit 87bc303).
