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
3. The fix below, first drawn with the sinks at 1 um fingers and the folding
   sources at 2 um fingers. Every transistor of the core and both boosters
   kept 113 mV or more at the range edges at ss_n40, ss_85, ff at 1.62 V and
   85 C, tt and ff_n40. The whole run of commit 15dd9e7 then met every row
   but took 2615 s, because every extracted finger is a device of its own and
   the extracted ota held 802 fingers, and the planted bias fault no longer
   applied. With 3 um and 4 um fingers (below) the next whole run (commit
   f81ed5b) took 1631 s but missed gain_ff_low_supply_hot_mismatch by
   0.16 dB: 79.84 dB in sample 2, extracted. In that sample VCP sat 32 mV
   high, because the 4 um mirror that feeds the VCP branch ran 10% low, and
   boostn's fold sources kept 84 mV. Its gain was lowest at the top of the
   range, where boostn's own gain sets the PMOS side's output resistance.
4. The IBIAS mirrors of bias moved to L = 1 um at twice the width (the
   same ratio, a quarter of the mismatch), and boostn's loads and its
   common-mode diode to L = 2 um. boostn's gain rose, and the nominal gain at
   ff, 1.62 V and 85 C from 85.6 to 87.6 dB (core extracted). The lowest of
   the 16 samples there rose to 84.11 dB (`signoff sim signoff/keen-hold.toml
   gain_edge --samples 16`, core extracted, commit 3df18d8). The same change
   on boostp was tried and dropped, because its longer common-mode diode took
   boostp's common-mode margin to 35.9 degrees at ff_n40.

## Fix

| Change | Reason |
|---|---|
| VCN from a sink replica diode (one 3 um sink finger) plus 21 um of res_high_po (about 0.2 V) | the NMOS cascode sources sit a fixed step above the sink's own gate level, so the sink margin stays flat across corners |
| VCP from the triode device in series with 21.2 um of res_high_po (about 0.21 V) | the resistor's process spread opposes the triode device's, so the folding-source margin stays within 114 to 136 mV |
| VBN and VBCM devices three times wider, in 3 um fingers (sinks 14 and 12 fingers, replicas 1) | sink vdsat from 0.31 to 0.20 V at ss_85 |
| VBP devices twice as wide, in 4 um fingers (folding sources 480 um, 120 fingers) | folding-source vdsat from 0.18 to 0.14 V |
| PMOS cascodes 360 um, NMOS cascodes 60 um, replicas at the same density | cascode vdsat lower while boostn keeps a 116 MHz crossover at ss_85 |
| boostp loads and common-mode diode pfet_01v8_lvt | lifts CMO, so the common-mode sense pair leaves triode |
| boostn common-mode tails 40 um | balances the sense pairs (offset from 42 to 22 mV at ss_85) |
| boostn input pair at L = 0.5 um | less capacitance on SPP and SPN, crossover 72 to 84 MHz at ss_85 |
| boostn loads and common-mode diode at L = 2 um | booster gain, 2 dB more DC gain at the corners |
| IBIAS mirrors of bias at L = 1 um | a quarter of the mismatch in the VCP and VBP branch currents |

The whole `.ci/run` on a clean clone of commit 3df18d8 (core extracted,
other blocks schematic) gave the figures below, against those of the whole
run of commit 213d19e before the change.

| Figure | Before | After |
|---|---:|---:|
| gain_mismatch, lowest of 16 samples at ss_85 (dB) | 73.71 | 87.59 |
| same at ff, 1.62 V, 85 C (dB) | 74.33 | 84.11 |
| gain, nominal, lowest corner (dB) | 83.63 (ss_85) | 91.39 (ss_85) |
| gain at ff, 1.62 V, 85 C (dB) | 81.10 | 87.56 |
| noise at ff_n40, 85 C (uV) | 197.4 | 204.0 |
| loop crossover at ss_85 (MHz) | | 68.5 |
| settle at ss_85 (ns) | 18.32 | 17.13 |
| power at tt (mW) | 2.21 | 2.19 |

The two mismatch figures before the change come from `signoff sim` runs of
the tree before commit a403720, as in the first section. Part of the faster
settling comes from the output reset held through the non-overlap gaps
(doc/failures/model-settling.md).

`make size-ota` now checks every transistor of ota, boostp and boostn against
100 mV at ss_85, ss_n40, ff_n40, tt and ff at 1.62 V and 85 C
(doc/records/size_ota.txt).
