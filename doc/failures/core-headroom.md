# ota: gain lost to mismatch at the edges of the output range

## What failed

The gain row held for nominal devices only. In 16 fixed-seed mismatch samples
of the gain bench, corrected for each sample's own offset, the lowest gain
across the output range was 73.71 dB at ss_85 (10 samples under 80 dB) and
74.33 dB at fast devices, 1.62 V and 85 C (13 samples under 80 dB). The runs
were `signoff sim signoff/keen-hold.toml gain_edge --samples 16` on the tree
before commit a403720, with the core extracted.

## Cause

With OUTP at 1.10 V and OUTN at 0.60 V, operating points of the gain bench
fixture gave the following smallest margins above the saturation voltage
(vds minus vdsat, schematic).

| Devices                       | ss_n40 (mV) | ss_85 (mV) | ff, 1.62 V, 85 C (mV) |
|-------------------------------|------------:|-----------:|----------------------:|
| NMOS sinks M10 to M13         |          14 |         51 |                   102 |
| NMOS cascodes M8, M9          |         257 |         74 |                    43 |
| Folding sources M4, M5        |          44 |         61 |                    93 |
| PMOS cascodes M6, M7          |         227 |        116 |                    71 |
| boostn folding sources        |          37 |         39 |                    64 |
| boostp common-mode sense pair |        -122 |       -172 |                   -97 |

A few millivolts of offset in a booster or a mirror then pushed one sink or
folding source into triode at one end of the range. Two things were wrong.
The stacks had too little headroom in total at 85 C, because the sinks ran at
a saturation voltage of 0.30 V for low noise. The split of each stack also
moved across the corners (the sink margin rose from 14 to 102 mV where the
cascode margin fell from 257 to 43 mV), because VCN and VCP came from lvt
devices in triode whose drop follows the inverse square root of mobility.

## Attempts

1. Every device on VBN and its replicas three times wider, and the NMOS
   cascodes twice as wide, raised the NMOS stack's total margin at ss_85 from
   125 to 244 mV. The triode VCN replica still put the sinks 93 mV lower at
   ss_n40 than at ss_85, so no single VCN gave both devices 100 mV at all
   three conditions. A three-finger replica drawn as one 3 um finger also
   ran every VBN device 25% low (narrow-width threshold shift), so each
   replica is built from 1 um fingers like the sinks.
2. PMOS cascodes 2.2 to 3 times wider widened the PMOS window but halved
   boostn's crossover (200 to 97 MHz at ff_n40), because the cascode gates are
   boostn's load, and settling at ss_85 grew from 16.39 to 16.77 ns on the
   schematic.
3. The fix below. Every transistor of the core and both boosters keeps 113 mV
   or more at the range edges at ss_n40, ss_85, ff at 1.62 V and 85 C, tt and
   ff_n40.

## Fix

| Change | Reason |
|---|---|
| VCN from a three-finger sink replica diode plus 23.6 um of res_high_po (about 0.23 V) | the NMOS cascode sources sit a fixed step above the sink's own gate level, so the sink margin stays flat across corners |
| VCP from the triode device in series with 21.2 um of res_high_po (about 0.21 V) | the resistor's process spread opposes the triode device's, so the folding-source margin stays within 114 to 136 mV |
| VBN and VBCM devices three times wider (sinks 42 and 36 fingers, replicas 3) | sink vdsat from 0.31 to 0.20 V at ss_85 |
| VBP devices twice as wide (folding sources 480 um) | folding-source vdsat from 0.18 to 0.14 V |
| PMOS cascodes 360 um, NMOS cascodes 60 um, replicas at the same density | cascode vdsat lower while boostn keeps a 116 MHz crossover at ss_85 |
| boostp loads and common-mode diode pfet_01v8_lvt | lifts CMO, so the common-mode sense pair leaves triode |
| boostn common-mode tails 40 um | balances the sense pairs (offset from 42 to 22 mV at ss_85) |
| boostn input pair at L = 0.5 um | less capacitance on SPP and SPN, crossover 72 to 84 MHz at ss_85 |

The schematic (`signoff sim ... --schematic`, commit a403720 and the merge
553f98c) now gives the figures below.

| Figure | Before | After |
|---|---:|---:|
| gain_mismatch, lowest of 16 samples at ss_85 (dB) | 73.71 (extracted) | 85.92 |
| same at ff, 1.62 V, 85 C (dB) | 74.33 (extracted) | 82.72 |
| gain, nominal, lowest corner (dB) | 83.63 (ss_85, extracted) | 89.10 (ss_85) |
| noise at ff_n40, 85 C (uV) | 194.5 | 202.5 |
| loop crossover at ss_85 (MHz) | 70.6 | 70.7 |
| settle at ss_85 (ns) | 16.39 | 16.61 |
| power at tt (mW) | | 2.17 |

`make size-ota` now checks every transistor of ota, boostp and boostn against
100 mV at ss_85, ss_n40, ff_n40, tt and ff at 1.62 V and 85 C
(doc/records/size_ota.txt).
