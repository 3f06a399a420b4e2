# keen-hold datasheet

keen-hold is a gain-of-two, fully differential sample-and-hold for the front of a 10-bit pipelined converter, on SKY130 at 1.8 V and 20 MS/s. It samples a differential input of ±0.25 V onto two 0.3 pF MIM capacitors per side and holds twice that value, ±0.5 V differential, on the next stage's 0.5 pF per output. The amplifier is a fully differential folded cascode with an NMOS input pair, whose four cascodes are regulated by two small folded-cascode boosters (gain boosting). A production self-test checks the held gain and offset against quarter-scale references and shifts out a result word.

## 1. Description

The stage is a flip-around circuit with bottom-plate sampling. While CLK is high (track, PH1) the sampling and feedback capacitors of each half take the selected input on their bottom plates, with their top plates at VCMI and the amplifier outputs shorted. The top-plate switch opens first (PH1E). While CLK is low (hold, PH2) the feedback capacitor closes the loop around the amplifier and the sampling capacitor's bottom plate goes to VCM, so the output is (Cs + Cf)/Cf = 2 times the sampled input. A switched-capacitor loop refreshed in PH1 holds the output common mode at VCM. Every input source (signal, VCM, and the quarter-scale taps VQP and VQN) has its own bottom-plate gates, so the signal passes a single switch.

```
 INP,INN ─┐  own gates    ┌─ Cs,Cf ───────┬─ PH1E ─ VCMI        ┌─ OUTP,OUTN (0.5 pF each)
 VCM ─────┤  per source,  │               │                      │
 VQP,VQN ─┤  PH1 AND  ────┘               ├──────── OTA core ───┤──── cmp_hi, cmp_lo ── seq ── SOUT,DONE,PASS
          └──select          PH2: Cs→VCM, Cf→OUT    boostp      │     (test mode only)
                                                    boostn      ├─ CMFB (PH1 refresh)
 IBIAS ── bias ── VBT VBN VBP VCN VCP VBCM VCMI                 └─ PH1 output reset
 CLK ──── clkgen ── PH1 PH1E PH2, sampling phases (+ complements), CMPCK (shifted to VDDA)
```

The blocks are listed below.

| Block | Job | Current at tt |
|---|---|---|
| ota | NMOS lvt input pair 48/0.15 um, PMOS folding sources, lvt PMOS and NMOS cascodes, sinks of which a share is steered by CMC | 290 uA tail, 400 uA each folding source |
| boostp | PMOS-input booster driving the NMOS cascode gates, own common-mode loop | |
| boostn | NMOS-input booster driving the PMOS cascode gates, own common-mode loop | |
| bias | cascode bias, VCMI and VBCM from the 20 uA bench current | |
| cmfb | switched-capacitor common-mode feedback | no static current |
| tgsw, tgsw_input, tgsw_level | lvt transmission gates with half-size dummies | |
| cmp (two) | differential-difference StrongARM comparators, test mode only | clocked |
| clkgen | non-overlapping phases, early PH1E, sampling phases per source, CMPCK | |
| seq | self-test sequencer, SystemVerilog | |

The core schematic is shown below (xschem/ota.sch, exported by xschem through `make plots`). The two boosters regulate the cascode gates GNP, GNN and GPP, GPN from the cascode sources SNP, SNN and SPP, SPN.

![Core schematic](plots/ota_schematic.png)

## 2. Ports

The IP has the ports below. Full scale (FS) is the differential output range of ±0.5 V, and one LSB is 1.0 V / 1024 = 0.977 mV.

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog blocks, switches, comparators |
| VDDD, VSSD | supply | 1.62 to 1.98 V | clock generator, sequencer, logic buffers |
| INP, INN | input | 0.85 V ± 0.125 V each | signal, ±0.25 V differential |
| OUTP, OUTN | output | 0.85 V ± 0.25 V each | held output, 0.5 pF load each |
| VCM | input | 0.85 V | output common mode, zero test level |
| VQP, VQN | input | VCM ± 62.5 mV | quarter-scale taps, test levels and comparator thresholds |
| IBIAS | input | 20 uA into the IP | bias reference |
| CLK | input | 20 MHz, 50% duty | high is track, low is hold |
| TEST | input | VDDD logic | self-test request |
| RST_N | input | VDDD logic | sequencer reset, active low |
| SOUT | output | VDDD logic, 20 fF | result word, most significant bit first |
| DONE | output | VDDD logic, 20 fF | self-test finished |
| PASS | output | VDDD logic, 20 fF | self-test passed |

VCM, VQP and VQN are expected from a resistor ladder of about 1 kohm source impedance. The IP decouples each with a 30 x 30 um MIM capacitor of its own.

## 3. Operating conditions

Every figure of section 4 is given at the corners below. Noise is taken at 85 C at every corner.

| Corner | Process | VDDA, VDDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_n40 | slow | 1.62 V | -40 C | high |
| ss_85 | slow | 1.62 V | 85 C | high |
| ff_n40 | fast | 1.98 V | -40 C | low |

The range crossings (fast devices at 1.62 V and 85 C, slow devices with low passives, the supplies 0.36 V apart both ways) were run once per block outside CI with `make crossings` (doc/records/crossings.txt).

## 4. Electrical characteristics

ELECTRICAL

## 5. Clock phases and timing

The phases follow CLK, and the hold starts at the 50% rise of PH2 at the switches. Settling is timed from there.

| Phase | Active | Timing |
|---|---|---|
| PH1 | CLK high | track, CMFB refresh, output reset |
| PH1E | CLK high | falls at least 0.3 ns before PH1, so the top plates open first |
| PH2 | CLK low | hold, after a non-overlap gap of 0.3 to 1.5 ns |
| CMPCK | CLK rising while HOLDX is high | comparators evaluate and no track phase follows |

SEL and HOLDX change only on the falling edge of CLK, inside a hold phase, so a gated phase never glitches. With HOLDX high the next rising edge clocks the comparators instead of starting a track phase, so the hold is extended by a whole period and the comparators see a settled output.

TIMING

## 6. Self-test

Raising TEST starts the self-test. TEST passes two flip-flops, and the sequencer then applies three levels through the selector, two clocks each, and reads both comparators one clock after each extended hold.

| Step | SEL | Inputs P, N | Held output | Expected (cmp_hi, cmp_lo) |
|---|---|---|---|---|
| zero | 01 | VCM, VCM | 0 V | 0, 1 |
| positive | 10 | VQP, VQN | +0.25 V | 1, 1 |
| negative | 11 | VQN, VQP | -0.25 V | 0, 0 |

cmp_hi decides the held output against +FS/4 (+0.125 V) and cmp_lo against -FS/4. The six result bits and the pass bit are then shifted out on SOUT, most significant first, one bit per clock, and DONE rises 17 clocks after TEST. PASS is high when all six bits match. Normal operation (SEL = 00, HOLDX = 0) returns within two clocks of TEST or RST_N falling.

The result word is listed below.

| Bit on SOUT | Content |
|---|---|
| 1, 2 | zero step: cmp_hi, cmp_lo |
| 3, 4 | positive step: cmp_hi, cmp_lo |
| 5, 6 | negative step: cmp_hi, cmp_lo |
| 7 | pass |

The self-test detects a held gain below about 1 (the positive step then stays under the +FS/4 threshold), an output offset beyond ±FS/4, a stuck or missing output, and a dead comparator or clock. It cannot detect a gain error that leaves the gain above about 1, a settling or noise failure that stays within a quarter of full scale, or distortion. Those are production limits of the method and are covered only by the characterisation of section 4.

DONE and PASS clear one clock after the sequencer sees TEST low, so the result must be read while TEST is still high. If RST_N is released while TEST is high, the sequence starts again from the zero step.

The sequencer's testbench (tb/seq_tb.sv, row seq_bench) runs it around the stage model with a good stage and with faulty stages clear of the thresholds. The verdicts it checks are listed below, each as the word shifted out on SOUT.

| Stage | Held zero, positive, negative | Word | PASS |
|---|---|---|---|
| good | 0, +0.25, -0.25 V | 0111001 | 1 |
| gain 0.5 | 0, +0.0625, -0.0625 V | 0101010 | 0 |
| output stuck at the common mode | 0, 0, 0 V | 0101010 | 0 |
| output offset +0.25 V | +0.25, +0.5, 0 V | 1111010 | 0 |

The testbench also drops TEST at each of 28 half-clock points of the sequence, and checks that normal mode (SEL = 00, HOLDX = 0) returns within two clocks and that DONE never rises. It asserts RST_N at the same 28 points and checks that the sequence, with TEST still high after the release, runs again and passes.

SELFTEST

## 7. Layout

The gain-boosted core (ota, boostp and boostn) is drawn by a short Magic script per block (layout/) and simulated from its extracted layout, capacitance only, in every bench. Every other block is a schematic with estimated wire loads. The areas below are from `signoff run signoff/ota_gb.toml` in LAYOUT_RUN.

LAYOUT_TABLE

Each block has its PMOS rows in one n-well inside an n-tap guard ring, above its NMOS rows inside a p-tap guard ring. The matched groups are drawn as follows.

| Block | Devices | Arrangement |
|---|---|---|
| ota | input pair | two-dimensional common centroid (ABBA over BAAB), one finger per chunk, dummies at the row ends |
| ota | folding sources | ABBA over BAAB in two rows, dummies at the row ends |
| ota | sinks (bias and common-mode control) | ABCD over DCBA in two rows, dummies at the row ends |
| ota | cascodes | ABBA, dummies at the row ends |
| boostp, boostn | input pair, tail, sinks, loads | ABBA or AB with dummies at both ends |

The two nets of every differential pair are routed mirrored about the block's centre line. doc/layout.md describes the floorplan and the planted contact fault that LVS catches. The picture below is generated by doc/plots/layout_png.py (`make layout-png`) from the GDS of `make layout`.

![Core layout](plots/core_layout.png)

## 8. Matching

The stage's gain is set by the ratio of Cs to Cf, two 12.1 x 12.1 um MIM capacitors per side. The kit's mismatch model gives each of them a sigma of 0.0047/12.1 um, or 0.039 %, so the ratio error stays well under 1 LSB at full scale. `make gain-spread` ran benches/gain_error.sp on 16 fixed-seed mismatch samples at tt (core extracted, other blocks schematic), holding samples of +0.24 V and -0.24 V and fitting the gain (doc/records/gain_spread.txt). The results are listed below.

| Figure | Samples | Range | Sigma |
|---|---|---|---|
| held gain | 16 | 1.9976 to 1.9993 | 0.00039 |
| gain error at full scale | 16 | -0.60 to -0.17 LSB | 0.10 LSB |
| held zero, at the output | 16 | -5.5 to 11.7 mV | 5.4 mV |

The gain error sits around -0.4 LSB in every sample. That part is systematic (the loop's finite gain and the parasitics at the summing nodes) and is the same in every stage of the converter. The held zero is the untrimmed offset, which the converter's digital correction removes. The offset row of section 4 gives its sigma over 30 samples.

## 9. Held error for a near-Nyquist sine

NYQUIST

## 10. Model

MODEL

## 11. Curves

The curves below are generated by doc/plots/plots.py (`make plots`, outside CI) from the simulation runs that it starts, and each names its run in its footer. The OTA core is extracted (capacitance only) in every run except the noise split, which needs the schematic's device names.

Settling after full-scale steps at ss_85, the slowest corner, is shown first. The error falls through the 0.05% band (0.5 mV) at 18.3 ns and keeps falling without a tail.

![Settling at ss_85](plots/settle_ss_85.png)

The main loop's gain and phase at tt in the hold network cross over at 83 MHz with 78.8 degrees of margin.

![Main loop gain and phase](plots/loop_gain_tt.png)

The DC open-loop gain across the output range is lowest at the edges of the range, where the cascodes lose headroom. Fast devices at 1.62 V and 85 C are the worst case at 81.1 dB.

![Gain across the output range](plots/gain_levels.png)

The noise split at tt and 85 C (schematic) shows the input pair, the top-plate switches and the folding sources as the largest contributors. The 100 ohm source resistors of the bench are included, as they are in the noise row.

![Noise contributions](plots/noise_parts_tt_85.png)

MODEL_SPECTRUM

## 12. Open items

OPEN
