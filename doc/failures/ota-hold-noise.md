# ota: hold-phase noise above the sampled-noise row

The three sizing attempts below were simulated on a copy of the tree and were
not taken into the product, which keeps its first-cut sizing. Attempt 3 runs
the folding sources at only the tail current, against the rule of at least 1.3
times the tail, and its cmloop, function, offset and selftest runs were not
made. The contribution table and the attempts are kept here as the starting
point for the next sizing.

## What failed

The sampled-noise estimate was 250.7 uV rms at tt and 85 C against at most
220 uV (noise, tt). The track network gave 143.6 uV and the hold network
205.5 uV, where the plan allows the amplifier 140 uV.

## Cause

The hold network was run with a contribution summary at every frequency point
(the noise analysis with a points-per-summary of 1, then the integrated totals
of each device read from the second noise plot). The amplifier core gave 90%
of the hold noise power, and its NMOS current sinks alone gave 48%. The table
below lists the groups at tt and 85 C, each as the input-referred noise that
it would give alone.

| Group                                   | Devices          | Share | Alone (uV) |
|-----------------------------------------|------------------|------:|-----------:|
| Current sinks, fixed and CMC            | M10 to M13       |  48%  |      142   |
| Input pair                              | M1, M2           |  21%  |       93   |
| Folding sources                         | M4, M5           |  18%  |       86   |
| Booster boostn (input pair, loads)      |                  |   4%  |       41   |
| Booster boostp (folding sinks, input)   |                  |   3%  |       36   |
| NMOS and PMOS cascodes                  | M6 to M9         |   4%  |       41   |
| Hold switches of Cf and Cs              | tgsw             |   2.3%|       31   |
| CMFB switches                           |                  |   0.4%|       12   |
| Bias lines and tail                     |                  |  <0.1%|        0   |

Thermal noise was 87% of the total and flicker noise 13%, nearly all of the
latter in the sinks. The sinks ran at gm/Id 13.6 at 85 C (W/L = 28/0.5, 70 uA each),
so their transconductance was 1.4 times that of the input device on the same
side, and the short nfet_01v8 showed about 1.25 times the thermal noise of the
input device per unit of transconductance.

The input pair alone sets a floor of 93 to 96 uV, because its integrated
noise is about 2 gamma kT/(beta C) and does not fall with its current. The
folding sources and sinks add in proportion to their transconductance over that
of the input device, while the boosters and cascodes add through the
capacitance of the folding nodes and did not fall with the changes below. The
folding sources cannot be run at a lower gm/Id, because the PMOS cascodes
already enter triode at an output of 1.10 V at ss_85.

## Attempts

Each attempt was judged on noise at tt, then on gain, loop and boostloop at the
four corners, then on settle at ss_85 and tt. Settle was not run on attempt 1,
which already missed the row at tt. Noise figures are at 85 C, and the gain
figure is the lowest output level that reached its target. The table below
gives the figures of each attempt.

| Figure                          | Before | 1      | 2      | 3      |
|---------------------------------|-------:|-------:|-------:|-------:|
| noise_uv, tt                    | 250.7  | 225.2  | 218.8  | 218.0  |
| hold_uv, tt                     | 205.5  | 173.8  | 165.6  | 164.9  |
| noise_uv, ss_n40 and ss_85      |        | 219.4  | 213.5  | 214.2  |
| hold_uv, ff_n40                 | 216.0  | 182.8  | 174.3  | 173.0  |
| noise_uv, ff_n40                |        | 235.1  | 228.3  | 227.1  |
| gain_db, lowest level           | 80.1   | 81.0   | 81.4   | 81.9   |
| pm_deg, lowest                  | 86 (tt)| 82.5   | 80.2   | 77.3   |
| boostloop margin, lowest (deg)  |        | 48.8   | 42.8   | 51.7   |
| settle_ns, ss_85                | 17.0   |        | 12.2   | 10.8   |
| settle_ns, tt                   | 13.6   |        | 9.3    | 8.3    |
| power_mw, tt                    | 1.33   |        |        | 1.53   |

1. The sinks (and every device mirrored from VBN or VBCM) went to L = 1 um at
   gm/Id 7.6, and the input pair to 110 uA (tail 220 uA, folding sources
   250 uA). The sinks fell from 142 to 95 uV. The gain bench gave no figure at
   ss_85 and ff_n40, because the operating point at the middle output level
   settled with both outputs near the rail (see below).
2. The sink level at 85 C was raised from 0.30 to 0.35 V (bias triode device L = 2.6 um)
   so that the sinks could run at gm/Id 6.3 (W/L = 9.8/1), and the input pair
   went to 125 uA. The common-mode loop of boostp fell to 43.6 degrees at tt
   and 42.8 degrees at ff_n40, after its CM tail and folding sinks were
   narrowed with the VBN mirror.
3. The VBN and VBCM mirrors went to L = 1.4 um with 1 um fingers, the boostp
   common-mode sense pairs to W/L = 0.7/1, and the input pair to 140 uA with
   folding sources equal to the tail (280 uA). Every boostloop margin is now
   51.7 degrees or more.

In attempts 1 to 3 the gain bench gave no figure at one or two corners (ss_n40,
ss_85 or ff_n40). The operating point at the middle output level was found with
both outputs at 1.46 to 1.86 V. The CM fixture of that bench has a gain of
1000 and no limit, so in that solution it drives CMC to several hundred volts,
far outside the range of the device models. Every other level of the same runs gave 81 dB or more. With the
fixture limited to the supply range (0 V to vdd), attempt 3 gives 97.9 dB at
tt, 93.2 dB at ss_n40, 81.9 dB at ss_85 and 103.1 dB at ff_n40, and no level
is lost.

## Status

Attempt 3 met the row at tt (218.0 uV), ss_n40 and ss_85 (214.2 uV) but
missed it at ff_n40 (227.1 uV), and was not taken into the product.

## Fix

The core was resized with both levers at once. The noise capacitor and the
larger currents are paid for with the settling margin and with power, which
rose from 1.33 to 2.09 mW at tt against 2.4 mW.

| Change                                   | Reason                                         |
|------------------------------------------|------------------------------------------------|
| Input pair W/L = 48/0.15 um, 145 uA each | gm/Id 18, more input gm per unit of load gm    |
| Tail 290 uA, folding sources 380 uA      | current for the larger load, 1.3 times the tail kept |
| Sinks at L = 1 um, gm/Id 5 to 7          | sink noise per unit of current halved          |
| Folding sources at gm/Id 9 to 12         | as low as the top of the output range allows   |
| 0.45 pF MIM capacitor across the outputs | 0.9 pF per side for the differential signal, narrower hold noise bandwidth |

The table below lists the groups of the new hold network at ff_n40 and 85 C
(noise bench with the points-per-summary contribution run, schematic) at an
intermediate step with a 0.3 pF capacitor, when the hold network gave 142.3 uV.

| Group                    | Share |
|--------------------------|------:|
| Input pair               |  30%  |
| Current sinks            |  32%  |
| Folding sources          |  21%  |
| boostn                   |  11%  |
| Cascodes and switches    |   6%  |

The noise bench now gives 191.9 uV at tt, 183.5 uV at ss_n40 and ss_85 and
202.0 uV at ff_n40 (hold network 127.6 to 137.7 uV), against 220 uV, with
settle at 15.4 ns at ss_85 and the gain at 84.3 dB or more at the four corners
(`signoff sim` of noise, settle and gain on the schematic netlists of the tree
committed as d83acfa).
