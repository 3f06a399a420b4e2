# keen-hold datasheet

keen-hold is a gain-of-two, fully differential sample-and-hold for the front of a 10-bit pipelined converter, on SKY130 at 1.8 V and 20 MS/s. It samples a differential input of ±0.25 V onto two 0.3 pF MIM capacitors per side and holds twice that value, ±0.5 V differential, on the next stage's 0.5 pF per output. The amplifier is a fully differential folded cascode with an NMOS input pair, whose four cascodes are regulated by two small folded-cascode boosters (gain boosting). A production self-test checks the held gain and offset against quarter-scale references and shifts out a result word.

## 1. Description

The stage is a flip-around circuit with bottom-plate sampling. While CLK is high (track, PH1) the sampling and feedback capacitors of each half take the selected input on their bottom plates, with their top plates at VCMI and the amplifier outputs shorted. The top-plate switch opens first (PH1E). While CLK is low (hold, PH2) the feedback capacitor closes the loop around the amplifier and the sampling capacitor's bottom plate goes to VCM, so the output is (Cs + Cf)/Cf = 2 times the sampled input. The output reset is on whenever PH2 is low, through both non-overlap gaps, so every hold starts from the common mode. A switched-capacitor loop refreshed in PH1 holds the output common mode at VCM. Every input source (signal, VCM, and the quarter-scale taps VQP and VQN) has its own bottom-plate switches, so the signal passes a single switch. The signal's switches are bootstrapped, so their gate drive, and with it their on-resistance, does not depend on the input level (section 10).

```
 INP,INN ── bootsw ─┐       ┌─ Cs,Cf ───────┬─ PH1E ─ VCMI        ┌─ OUTP,OUTN (0.5 pF each)
 VCM ─────┐          ├───────┘               │                      │
 VQP,VQN ─┴ gates ───┘ (PH1 AND select)      ├──────── OTA core ───┤──── cmp_hi, cmp_lo ── seq ── SOUT,DONE,PASS
                             PH2: Cs→VCM, Cf→OUT    boostp      │     (test mode only)
                                                    boostn      ├─ CMFB (PH1 refresh)
 IBIAS ── bias ── VBT VBN VBP VCN VCP VBCM VCMI                 └─ output reset (PH2 low)
 CLK ──── clkgen ── PH1 PH1E PH2, sampling phases (+ complements), CMPCK (shifted to VDDA)
```

The blocks are listed below.

| Block | Job |
|---|---|
| ota | NMOS lvt input pair (48/0.15 um, 295 uA tail), PMOS folding sources of 400 uA each, lvt PMOS and NMOS cascodes, sinks of which a share is steered by CMC |
| boostp | PMOS-input booster driving the NMOS cascode gates, with its own common-mode loop |
| boostn | NMOS-input booster driving the PMOS cascode gates, with its own common-mode loop |
| bias | cascode bias, VCMI and VBCM from the 20 uA reference current, VCN and VCP through resistor level shifts |
| cmfb | switched-capacitor common-mode feedback, no static current |
| bootsw (two) | bootstrapped NMOS switches of the signal, one circuit per side driving the bottom plates of Cs and Cf, with their own clock doubler |
| bootck | level shift of the signal's sampling phase into VDDA and non-overlapping phases CK and CKB for both bootsw (sky130_fd_sc_hd cells) |
| tgsw, tgsw_level | lvt transmission gates: tgsw (top plates, hold-phase bottom plates, output reset) with half-size dummies, tgsw_level for VCM and the taps in track, without dummies |
| cmp (two) | differential-difference StrongARM comparators, clocked in test mode only |
| clkgen | non-overlapping phases, early PH1E, sampling phases per source, CMPCK (sky130_fd_sc_hd cells) |
| seq | self-test sequencer, SystemVerilog |

The ota currents are from an operating point of the gain bench's fixture (benches/fixtures/gain_env.spice) at tt with the outputs at mid-range, on the schematic of commit c048dd7.

Every transistor of ota, boostp and boostn is sized to stay at least 100 mV above its saturation voltage with either output at the edge of its range (0.60 or 1.10 V), at every corner and with fast devices at 1.62 V and 85 C. The sizing record (doc/records/size_ota.txt, `make size-ota` on the schematic of commit c048dd7) gives 111.4 mV as the smallest margin, at ss_85. The cascode gate levels VCN and VCP are set by resistor level shifts above a sink replica and a triode device, so the split of each stack's headroom stays put across the corners. The whole IP draws 2.17 mW at tt from both supplies and IBIAS (section 5).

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

## 3. Integration

The IP is the subcircuit keen_hold of spice/keen_hold.spice. Its pins are listed below in the order of the `.subckt` line, which every instance must follow, and their levels are those of section 2.

| Pin | Direction | Use |
|---|---|---|
| VDDA | supply | analog supply |
| VSSA | ground | analog ground |
| VDDD | supply | digital supply |
| VSSD | ground | digital ground |
| INP | input | signal, positive half |
| INN | input | signal, negative half |
| OUTP | output | held output, positive half |
| OUTN | output | held output, negative half |
| VCM | input | common-mode tap of the ladder |
| VQP | input | upper quarter-scale tap |
| VQN | input | lower quarter-scale tap |
| IBIAS | input | 20 uA bias current, sunk by the IP |
| CLK | input | sampling clock, high is track |
| TEST | input | self-test request |
| RST_N | input | sequencer reset, active low |
| SOUT | output | self-test result word |
| DONE | output | self-test finished |
| PASS | output | self-test passed |

spice/keen_hold.spice includes the other levels in spice/ (ota_gb.spice, seq_io.spice and bootck.spice) by relative path, so the folder must be kept whole. The leaves are not in spice/. `make netlists` writes each leaf of the Makefile's LEAVES from its schematic to build/xschem, with xschem's `.subckt` and `.ends` lines commented out and a closing `.end`. signoff reads these files as they are, but a plain deck must uncomment those two lines and drop the `.end`, as `make fixtures` does for bias. In the project's own runs ota, boostp and boostn come from their layouts instead. signoff extracts build/layout/NAME.gds (`make layout`) with Magic, capacitance only, and writes every leaf that a run simulates (the extracted core, the schematic leaves and the standard cells they use) to cells.spice in the run's folder, for example build/signoff/keen-hold/spec/power/tt/cells.spice. That file is the simplest complete set of leaves for a plain deck.

The table below lists what a deck needs besides the instance, as signoff supplies it and as a plain ngspice run must.

| Item | signoff | Plain ngspice |
|---|---|---|
| IP levels | `.include` of spice/keen_hold.spice in the deck | the same |
| leaves | cells.spice in the run's folder | a run's cells.spice, or the files of build/xschem edited as above, with the core as a schematic |
| kit models | the model files of the corner, written at the head of the run's run.sp | `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` at tt, and the files of the run's run.sp at the other corners |
| standard cells | in cells.spice | `.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` |
| `vddd` | `.param vddd` from the corner | `.param vddd`, equal to the VDDD supply |
| sequencer | build/seq/seq.vvp, linked into the run's folder | build/seq/seq.vvp, named by a lower-case path |
| start-up file | .spiceinit with `set num_threads=1` and `set ngbehavior=hsa` | the same lines |

The slow and fast corners of section 4 pair the ss or ff devices with the high or low resistors and capacitors. No section of the kit's library does that, so a plain run at those corners copies the model files from a run.sp of signoff. The bridges of spice/seq_io.spice take their threshold (half of `vddd`) and their high level from the parameter `vddd`, so it must match the VDDD supply. clkgen, bootck, the comparator clock's level shifter and the sequencer's output buffers are sky130_fd_sc_hd cells. The sequencer itself is build/seq/seq.vvp, compiled by Icarus (`make seq`) and run by d_cosim through Icarus's code model ivlng (ivlng.so beside ngspice's XSPICE code models). The model line names the file as `$ROOT/build/seq/seq.vvp`, and signoff sets that path to a link in the run's folder. Plain ngspice neither expands `$ROOT` nor keeps upper case on that line, so a plain deck needs a copy of spice/seq_io.spice whose line names the file by a lower-case path.

The views of each block are listed below. ota, boostp and boostn are drawn and every bench simulates them from their extracted layouts. bias, cmfb, bootsw, tgsw, tgsw_level, cmp, clkgen, bootck, the capacitor array and the assembly of the stage are not drawn yet and are simulated as schematics with estimated wire loads. The only model is model/hold_model.sv, a real-number model of the whole stage (section 12).

| Block | Schematic | Extracted netlist | Layout | Model |
|---|---|---|---|---|
| ota | xschem/ota.sch | Magic, capacitance only | layout/ota.tcl | |
| boostp | xschem/boostp.sch | Magic, capacitance only | layout/boostp.tcl | |
| boostn | xschem/boostn.sch | Magic, capacitance only | layout/boostn.tcl | |
| bias | xschem/bias.sch | none | not drawn | |
| cmfb | xschem/cmfb.sch | none | not drawn | |
| tgsw | xschem/tgsw.sch | none | not drawn | |
| bootsw | xschem/bootsw.sch | none | not drawn | |
| bootck | spice/bootck.spice (sky130_fd_sc_hd cells) | none | not drawn | |
| tgsw_level | xschem/tgsw_level.sch | none | not drawn | |
| cmp | xschem/cmp.sch | none | not drawn | |
| clkgen | xschem/clkgen.sch | none | not drawn | |
| capacitor array | spice/keen_hold.spice (Cs, Cf, noise and tap capacitors) | none | not drawn | |
| keen_hold | spice/keen_hold.spice, spice/ota_gb.spice | none | not drawn | model/hold_model.sv |
| seq | rtl/seq.sv | none | routed alone by flow/seq_flow.sh for its timing rows | rtl/seq.sv in Icarus |

The supply currents below are averages over the second microsecond of benches/power.sp, at 20 MS/s with a full-scale sine at 1.17 MHz and TEST low. The bench feeds IBIAS from VDDA through a zero-volt source (vibias), so the VDDA column is that supply's current less the bias current, and the IBIAS column is the current measured in that source. The pin column is the average IBIAS pin voltage, which the bias source must be able to reach. The tt figures are from the whole `.ci/run` on a clean clone of commit b3c7dcf and the others from `signoff sim signoff/keen-hold.toml power --corner CORNER` on the same circuit, schematic netlists with ota, boostp and boostn extracted.

| Corner | VDDA, without IBIAS | VDDD | IBIAS | IBIAS pin | Power |
|---|---|---|---|---|---|
| tt | 1151.4 uA | 35.4 uA | 20.0 uA | 0.670 V | 2.17 mW |
| ss_n40 | 1087.1 uA | 29.2 uA | 20.0 uA | 0.722 V | 1.84 mW |
| ss_85 | 1130.4 uA | 32.2 uA | 20.0 uA | 0.659 V | 1.92 mW |
| ff_n40 | 1174.9 uA | 38.6 uA | 20.0 uA | 0.690 V | 2.44 mW |

The IBIAS pin is the gate and drain of a diode-connected NMOS (W/L = 16/1 um) to VSSA, so the 20 uA must be sourced into the pin at 0.66 to 0.72 V. A source from VDDA keeps about 0.9 V across it at 1.62 V. The power row is set at tt only, and the ff_n40 figure is given for the supply design. The bootstrapped switches moved about 12 uA of the tt current onto VDDA, where their recharge and clock driver run, and took about 22 uA off VDDD, whose sampling-phase drivers no longer swing the wide PMOS gates of the former input gates.

The benches drive the IP from the sources below, and the loads listed are those that the IP presents to them. In track each signal input charges the bottom plates of Cs and Cf of its half, 0.6 pF, through its bootstrapped switch (70 to 135 ohm, section 10), which sets the lag of section 11. At the start of each track phase the input also lifts the bottom plate of its bootstrap capacitor from VSSA and supplies the charge of the boosted gate. In hold the input sees only the open switches.

| Pin | Source in the benches | Load of the IP |
|---|---|---|
| INP, INN | 100 ohm each | 0.6 pF sampled in track, plus the bootstrap's bottom plate lifted at the start of track |
| VCM | 1 kohm from 0.85 V (Thevenin equivalent of the ladder) | 1.8 pF MIM decoupling, both Cs bottom plates in every hold, the CMFB refresh capacitors in track, 1.2 pF in the zero test step |
| VQP, VQN | 1 kohm from VCM ± 62.5 mV | 1.8 pF MIM decoupling each, 0.6 pF each in the positive and negative test steps |
| CLK | 100 ohm, 0.3 ns edges | three sky130_fd_sc_hd gate inputs and the sequencer |
| TEST | 100 ohm in the self-test bench | the sequencer |
| RST_N | ideal, 0.3 ns edge | the sequencer |
| IBIAS | ideal 20 uA from VDDA | diode-connected NMOS |

The outputs drive the bench loads below.

| Output | Load in the benches |
|---|---|
| OUTP, OUTN | next stage, 0.5 pF MIM (15.66 x 15.66 um) each to ground |
| SOUT, DONE, PASS | 20 fF each, driven by sky130_fd_sc_hd__buf_2 |

TEST and RST_N are timed against CLK as below. Clocks are counted from the first rising CLK edge that samples TEST high (clock 1). SEL and HOLDX change on falling edges (section 6).

| Event | Timing |
|---|---|
| TEST rises | at any time, sampled on the rising edge of clock 1 and passed through a second flip-flop on the falling edge that follows |
| Test samples | tracked at clocks 3, 5 and 7 (zero, positive, negative), each held one period longer, so the held outputs are test levels until normal tracking returns at clock 9 |
| SOUT | bit n from the rising edge of clock 9 + n to the next rising edge, read on the falling edge between |
| DONE, PASS | valid from the rising edge of clock 17 for as long as TEST stays high |
| TEST falls | once the word and PASS have been read. DONE and PASS clear at the second rising edge after TEST falls, and normal mode returns within two clocks |
| RST_N falls | clears the sequencer at once, without the clock (normal mode, SOUT, DONE and PASS low) |
| RST_N rises | not synchronised, so it is released between CLK edges (15.3 ns after a rising edge in every bench). With TEST high the sequence then starts again |

## 4. Operating conditions

Every figure of section 5 is given at the corners below. Noise is taken at 85 C at every corner.

| Corner | Process | VDDA, VDDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_n40 | slow | 1.62 V | -40 C | high |
| ss_85 | slow | 1.62 V | 85 C | high |
| ff_n40 | fast | 1.98 V | -40 C | low |

The range crossings (fast devices at 1.62 V and 85 C, slow devices with low passives, the supplies 0.36 V apart both ways) were run once per block outside CI with `make crossings` on the circuit of commit b3c7dcf (doc/records/crossings.txt, schematic netlists). Every row run there was met except clkgen_boot, the bootstrapped switch's lead on PH2. It was -0.06 ns with VDDA at 1.62 V and VDDD at 1.98 V and 0.07 ns with fast devices, high passives and -40 C, against 0.1 ns. Both stand in signoff/pending (doc/failures/bootsw-sequencing.md).

## 5. Electrical characteristics

The table below gives every row of the specification and the project's own rows as `signoff run signoff/keen-hold.toml` reported them in the whole `.ci/run` on a clean clone of commit b3c7dcf (build/signoff/keen-hold/spec/values.csv). Typical is the tt figure and worst is the worst corner's. "Core extracted" means that ota, boostp and boostn are simulated from their extracted layouts (capacitance only) with every other block as a schematic with estimated wire loads. Noise is taken at 85 C at every corner. The run ended SIGNOFF OPEN, because the project row on quarter-scale model agreement missed its 1.5 ns at ss_n40 and stands in signoff/pending (section 14). Every other row that gates was met.

| Parameter | Limit | Typical | Worst | At | Source |
|---|---|---|---|---|---|
| Settling to 0.05% of a 1.0 Vpp step | ≤ 20 ns | 12.29 ns | 16.24 ns | ss_85 | core extracted |
| Settling, stretch goal | ≤ 16 ns | 12.29 ns | 16.24 ns (missed) | ss_85 | core extracted |
| Settling tail, 20 to 100 ns of the hold | ≤ 0.05 % | 0.0004 % | 0.0083 % | ss_85 | core extracted |
| DC open-loop gain, outputs 0.60 to 1.10 V | ≥ 80 dB | 96.09 dB | 91.39 dB | ss_85 | core extracted |
| DC open-loop gain, stretch goal | ≥ 90 dB | 96.09 dB | 91.39 dB | ss_85 | core extracted |
| DC open-loop gain, fast devices at 1.62 V and 85 C (project) | ≥ 80 dB | | 87.56 dB | ff_n40, 1.62 V, 85 C | core extracted |
| DC open-loop gain, lowest of 16 mismatch samples (project) | ≥ 80 dB | | 87.59 dB | ss_85 | core extracted |
| Same, fast devices at 1.62 V and 85 C (project) | ≥ 80 dB | | 84.11 dB | ff_n40, 1.62 V, 85 C | core extracted |
| Main loop phase margin, hold network | ≥ 60 deg | 78.90 deg | 77.47 deg | ss_n40 | core extracted |
| CMFB loop phase margin, lower of track and hold | ≥ 45 deg | 87.94 deg | 82.41 deg | ss_n40 | core extracted |
| boostp loop phase margin | ≥ 45 deg | 63.14 deg | 61.52 deg | ff_n40 | core extracted |
| boostn loop phase margin | ≥ 45 deg | 61.35 deg | 61.35 deg | tt | core extracted |
| boostp common-mode loop phase margin | ≥ 45 deg | 68.96 deg | 65.41 deg | ff_n40 | core extracted |
| boostn common-mode loop phase margin | ≥ 45 deg | 83.28 deg | 83.13 deg | ss_85 | core extracted |
| Input-referred sampled noise at 85 C (estimate from .noise) | ≤ 220 uV | 201.6 uV | 212.3 uV | ff_n40 | core extracted |
| Power from both supplies and IBIAS at 20 MS/s | ≤ 2.4 mW | 2.17 mW | | tt only | core extracted |
| Held error against twice the input, offset removed, typical corner | ≤ 0.5 LSB | 0.113 LSB | | tt | core extracted |
| Held error against twice the input, offset removed | ≤ 1 LSB | 0.113 LSB | 0.230 LSB | ff_n40 | core extracted |
| Held output common-mode error (project) | ≤ 20 mV | 9.36 mV | 9.65 mV | ss_85 | core extracted |
| SINAD, 0.5 V peak output sine at 8.125 MHz, 32 samples (project) | ≥ 74 dB | 84.56 dB | 79.96 dB | ss_85 | core extracted |
| Start-up to every held output within 1 LSB | ≤ 2000 ns | 355.6 ns | 405.8 ns | ss_n40 | core extracted |
| Untrimmed input-referred offset, sigma of 30 mismatch samples | reported | 3.98 mV | | tt | core extracted |
| Self-test reports pass | 1 | 1 | 1 | every corner | core extracted |
| Clocks from TEST rising to DONE rising | ≤ 32 | 17 | 17 | every corner | core extracted |
| Self-test passes in every mismatch sample (6 samples) | 1 | 1 | 1 | tt | core extracted |
| Model and transistors agree on the 0.05% settling time, full-scale steps | ≤ 1.5 ns | 0.38 ns | 1.19 ns | ss_85 | model against core extracted, run of 5597019 |
| Same, quarter-scale steps (project) | ≤ 1.5 ns | 0.38 ns | 0.38 ns | tt | model against core extracted, run of 5597019 |
| Sequencer in d_cosim with a fixed passing comparator answer gives the passing word | 1 | 1 | | tt | RTL in d_cosim |
| Bootstrapped switch on-resistance, largest departure from its mean, 0.6 to 1.1 V (project) | ≤ 10 % | 1.52 % | 2.40 % | ss_85 | schematic |
| Bootstrap capacitor over the boosted node's capacitance (project) | ≥ 10 | 38.2 | 31.4 | ss_85 | schematic |
| Largest voltage across two terminals of a bootsw device, above VDDA (project) | ≤ 50 mV | 25.3 mV | 34.8 mV | ff_n40 | schematic |
| Switch devices' gate to body, channels on (project) | reported | 2.71 V | 2.86 V | ff_n40 | schematic |
| Boosted gate above the n-well of MC (project) | ≤ 100 mV | 10.5 mV | 19.7 mV | ss_n40 | schematic |
| Comparator decision at 5 mV overdrive (project) | ≤ 2 ns | 0.94 ns | 1.39 ns | ss_n40 | schematic |
| Comparator decides both signs of 5 mV (project) | 1 | 1 | 1 | every corner | schematic |
| Comparator VDDA current after its decision (project) | ≤ 2 uA | 0.0022 uA | 0.0054 uA | ss_85 | schematic |
| Transmission gate on-resistance, 0.6 to 1.1 V (project) | ≤ 2000 ohm | 394 ohm | 1171 ohm | ss_n40 | schematic |
| Shorter PH1 to PH2 gap (project) | ≥ 0.3 ns | 0.62 ns | 0.45 ns | ff_n40 | schematic |
| Longer PH1 to PH2 gap (project) | ≤ 1.5 ns | 0.74 ns | 1.22 ns | ss_n40 | schematic |
| PH1E ahead of PH1 and of the bootstrapped switch's opening (project) | ≥ 0.3 ns | 0.50 ns | 0.34 ns | ff_n40 | schematic |
| Bootstrapped switch open ahead of PH2 (project) | ≥ 0.1 ns | 0.17 ns | 0.13 ns | ff_n40 | schematic |
| With HOLDX high, a rising clock gives CMPCK and no track phase (project) | 1 | 1 | 1 | every corner | schematic |
| Selector decode of all four SEL codes (project) | 1 | 1 | 1 | every corner | schematic |
| Clock generator power (project) | ≤ 150 uW | 63.0 uW | 76.5 uW | ff_n40 | schematic |
| CMFB control level error with the outputs 50 mV high (project) | ±20 mV | -9.29 mV | -9.77 mV | ff_n40 | schematic |
| Sequencer testbench failures | 0 | 0 | | no corner | RTL around the model, Icarus |
| Outputs X or Z after reset | 0 | 0 | | no corner | RTL, Icarus |
| Violations after detailed routing | 0 | 0 | | slow and fast views | stock OpenROAD flow |
| Worst setup slack, 50 ns clock, 5% derate | ≥ 0 ns | 13.03 ns | | slow view | stock OpenROAD flow |
| Worst hold slack, 5% derate | ≥ 0 ns | 0.113 ns | | fast view | stock OpenROAD flow |

The range crossings of section 4 met every row they ran but one (section 4).

## 6. Clock phases and timing

The phases follow CLK, and the hold starts at the 50% rise of PH2 at the switches. Settling is timed from there.

| Phase | Active | Timing |
|---|---|---|
| PH1 | CLK high | track, CMFB refresh |
| PH1E | CLK high | falls at least 0.3 ns before PH1 and before the bootstrapped switches open, so the top plates open first |
| PH1I | CLK high, SEL = 00 | the signal's sampling phase, falls with PH1E, so that the bootstrapped switches are open before PH2 rises |
| PH2 | CLK low | hold, after a non-overlap gap of 0.3 to 1.5 ns |
| CMPCK | CLK rising while HOLDX is high | comparators evaluate and no track phase follows |
| PH2B | CLK high and the gaps | output reset, so each hold starts from the common mode |

SEL and HOLDX change only on the falling edge of CLK, inside a hold phase, so a gated phase never glitches. With HOLDX high the next rising edge clocks the comparators instead of starting a track phase, so the hold is extended by a whole period and the comparators see a settled output.

The sequencer's timing was closed by flow/seq_flow.sh in the stock OpenROAD flow on sky130hd, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, a 5% derate and a 50 ns clock. The kit has no fast view above 1.95 V, so the derate and a 0.1 ns hold margin cover the last 30 mV of the 1.98 V corner. In the whole `.ci/run` on a clean clone of commit 3df18d8 the flow gave 13.03 ns of setup slack and 0.113 ns of hold slack with no routing violations, for 106 cells after synthesis.

## 7. Self-test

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

The self-test detects a held gain below about 1 (the positive step then stays under the +FS/4 threshold), an output offset beyond ±FS/4, a stuck or missing output, and a dead comparator or clock. It cannot detect a gain error that leaves the gain above about 1, a settling or noise failure that stays within a quarter of full scale, or distortion. Those are production limits of the method and are covered only by the characterisation of section 5.

DONE and PASS clear one clock after the sequencer sees TEST low, so the result must be read while TEST is still high. If RST_N is released while TEST is high, the sequence starts again from the zero step.

The sequencer's testbench (tb/seq_tb.sv, row seq_bench) runs it around the stage model with a good stage and with faulty stages clear of the thresholds. The verdicts it checks are listed below, each as the word shifted out on SOUT.

| Stage | Held zero, positive, negative | Word | PASS |
|---|---|---|---|
| good | 0, +0.25, -0.25 V | 0111001 | 1 |
| gain 0.5 | 0, +0.0625, -0.0625 V | 0101010 | 0 |
| output stuck at the common mode | 0, 0, 0 V | 0101010 | 0 |
| output offset +0.25 V | +0.25, +0.5, 0 V | 1111010 | 0 |

The testbench also drops TEST at each of 28 half-clock points of the sequence, and checks that normal mode (SEL = 00, HOLDX = 0) returns within two clocks and that DONE never rises. It asserts RST_N at the same 28 points and checks that the sequence, with TEST still high after the release, runs again and passes.

In the whole `.ci/run` on a clean clone of commit 3df18d8 the whole circuit on transistors (core extracted) passed its self-test at every corner in 17 clocks, with the positive step held at 249.2 to 250.1 mV. Six mismatch samples at tt all passed, with the positive step at 239.3 to 252.7 mV, which leaves at least 114 mV above the +FS/4 threshold.

## 8. Layout

The gain-boosted core (ota, boostp and boostn) is drawn by a short Magic script per block (layout/) and simulated from its extracted layout, capacitance only, in every bench. Every other block is a schematic with estimated wire loads. The areas and the wiring capacitance below are from `signoff run signoff/ota_gb.toml` in the whole `.ci/run` on a clean clone of commit 3df18d8, and the outline sizes from doc/layout.md.

| Block | Size | Area | Wiring capacitance |
|---|---|---|---|
| ota | 68.8 x 134.4 um | 9243 um² | 1236 fF |
| boostp | 35.2 x 67.8 um | 2383 um² | 230 fF |
| boostn | 40.4 x 66.8 um | 2697 um² | 402 fF |
| core | | 14324 um² | |

The same run passed DRC and LVS on all three blocks, caught the planted tail-contact fault in LVS, and held the extracted core's own gain above 80 dB at every corner (91.39 dB worst, ss_85). The extracted ota holds 451 transistors (429 fingers and 22 dummies, doc/layout.md).

Each block has its PMOS rows in one n-well inside an n-tap guard ring, above its NMOS rows inside a p-tap guard ring. Every matched group has a dummy at each end. The groups are drawn as follows.

| Block | Devices | Arrangement |
|---|---|---|
| ota | input pair | two-dimensional common centroid (ABBAABBA over BAABBAAB), one finger per chunk |
| ota | folding sources | ABBA over BAAB, twice, in four rows of 15 fingers a chunk |
| ota | sinks (bias and common-mode control) | ABCD over DCBA in two rows |
| ota | PMOS and NMOS cascodes | ABBA |
| ota | tail | three chunks of 10, 9 and 10 fingers, mirrored about the centre |
| boostp, boostn | input pair | ABBA, with a tail chunk on each side |
| boostp, boostn | folding pair | two rows (ABA over BAB in boostp, ABABA over BABAB in boostn) whose centroids coincide |
| boostp, boostn | common-mode detector tails | at the ends of the folding rows, crossed between the rows |
| boostp, boostn | loads, cascodes, common-mode pairs | ABBA, AB or one row mirrored about the group's centre |

The two nets of every differential pair are routed mirrored about the block's centre line. The folding nodes SPP and SPN carry the most wiring (about 217 fF each in ota, mostly to VDDA and the outputs). doc/layout.md describes the floorplan, the wiring of each node and the planted contact fault. The picture below is generated by doc/plots/layout_png.py (`make layout-png`) from the GDS of `make layout`.

![Core layout](plots/core_layout.png)

## 9. Matching

The stage's gain is set by the ratio of Cs to Cf, two 12.1 x 12.1 um MIM capacitors per side. The kit's mismatch model gives each of them a sigma of 0.0047/12.1 um, or 0.039 %, so the ratio error stays well under 1 LSB at full scale. `make gain-spread` ran benches/gain_error.sp on 16 fixed-seed mismatch samples at tt, holding samples of +0.24 V and -0.24 V and fitting the gain (doc/records/gain_spread.txt, rerun at commit c048dd7 with the core extracted and the other blocks as schematics). The results are listed below.

| Figure | Samples | Range | Sigma |
|---|---|---|---|
| held gain | 16 | 1.9979 to 1.9990 | 0.00029 |
| gain error at full scale | 16 | -0.53 to -0.24 LSB | 0.075 LSB |
| held zero, at the output | 16 | -10.8 to 13.4 mV | 6.3 mV |

The gain error sits around -0.36 LSB (the mean of the 16 samples). That part is systematic (the loop's finite gain and the parasitics at the summing nodes) and is the same in every stage of the converter. The held zero is the untrimmed offset, which the converter's digital correction removes. The offset row of section 5 gives its sigma over 30 samples, referred to the input.

The open-loop gain holds under mismatch too. Two project rows of section 5 run the gain bench's two edge levels on 16 mismatch samples each, and the lowest sample gave 87.59 dB at ss_85 and 84.11 dB with fast devices at 1.62 V and 85 C, against 80 dB (whole `.ci/run` of commit 3df18d8, core extracted). doc/failures/core-headroom.md describes the resizing that raised both from under 75 dB.

## 10. Bootstrapped input switch

Each half of the signal input has one bootstrapped switch (xschem/bootsw.sch). Its two NMOS switch devices (nfet_01v8_lvt, 10/0.15 um each) connect INP or INN to the bottom plates of Cs and Cf in track and share their gate. A 20 x 20 um MIM bootstrap capacitor holds that gate one supply above the input, so the gate drive, and with it the on-resistance, no longer depends on the input level or on the slow corner's thresholds.

In hold the capacitor's bottom plate is grounded and its top plate is recharged to VDDA through an lvt NMOS whose gate a cross-coupled clock doubler lifts well above VDDA, while the switches' gate is held at VSSA through a 12 um lvt cascode with its gate at VDDA. At the start of track a PMOS (MC) connects the top plate to the gate, and the bottom plate follows the input, first through an NMOS clocked by CK and then through one whose gate is the boosted gate, so the gate settles at the input plus nearly a supply (the drive in the table below). The boosted gate starts each track phase from VSSA, so its drive is (Cb VDDA - Cp VIN)/(Cb + Cp), where Cp is the capacitance of the boosted node. The bootsw_ron bench reads Cb/Cp from the slope of that drive against the input level.

With the bootstrapped switch the track share of the noise estimate rose from 133 to 145 uV at ff_n40 and 85 C (noise bench, `signoff sim` on the trees of commits 23aca91 and f035f01), and the total from 204 to 212 uV against the 220 uV row. The noise split of that track network on the schematic (doc/plots/noise_parts.sp, `signoff sim` at ff_n40 and 85 C on the circuit of commit f035f01) gives each switch device of Cs 16.7% of the track noise power, each of Cf 4.9%, the top-plate gates 12.0% (NMOS) and 4.6% (PMOS) a side, and each 100 ohm source resistor of the bench 11.6%.

The switch takes its phases CK and CKB from spice/bootck.spice, which shifts the signal's sampling phase PH1I into VDDA and keeps CK and CKB from ever being high together, as the doubler needs. clkgen times PH1I by PH1E, so the switch opens after the top plates and before PH2 rises. doc/failures/bootsw-sequencing.md gives the order of the phases and the faults that set it.

The figures below are from the whole `.ci/run` named in section 5 (schematic netlists). The on-resistance is read at the end of each track phase with 100 uA drawn from each bottom plate, for inputs from 0.6 to 1.1 V. The stress is the largest voltage across any two terminals (gate-source, gate-drain or drain-source) of any device of both switches during a 0.25 V peak differential sine at 8.125 MHz, after the first 250 ns, above VDDA.

| Corner | Mean on-resistance | Departure from the mean | Gate drive at 1.1 V | Cb/Cp | Stress above VDDA | Gate to body | Gate above MC's well | Open ahead of PH2 |
|---|---|---|---|---|---|---|---|---|
| tt | 94.3 ohm | 1.52 % | 1.70 V | 38.2 | 25.3 mV | 2.71 V | 10.5 mV | 0.17 ns |
| ss_n40 | 91.7 ohm | 1.99 % | 1.54 V | 33.1 | 33.6 mV | 2.54 V | 19.7 mV | 0.31 ns |
| ss_85 | 131.9 ohm | 2.40 % | 1.53 V | 31.4 | 27.8 mV | 2.54 V | 13.4 mV | 0.27 ns |
| ff_n40 | 69.8 ohm | 0.89 % | 1.85 V | 37.8 | 34.8 mV | 2.86 V | 9.2 mV | 0.13 ns |

The limits are 10 % on the departure, at least 10 on Cb/Cp, 50 mV on the stress, 100 mV on the well and 0.1 ns ahead of PH2 (clkgen bench). The gate drive is its lowest value, at the top of the input range.

The switch devices' gates reach the input plus the gate drive, up to 2.86 V at ff_n40, against their grounded bodies. That happens only while their channels are on, so their oxide sees the gate drive, which stays under VDDA. The lvt recharge device and the doubler's two NMOS devices also see more than VDDA from gate to body, and likewise only with their channels on. MC is the only p-type device on the boosted node, and its n-well is on the top plate, the highest node of the circuit. The well figure is the most that MC's drain, the gate, rises above that well at the edges of the phases, by capacitive kick. The drains of the two p-type devices whose wells are on VDDA (MPU and MCP) rise about 0.1 V above VDDA as CK rises (stand-alone runs of the switch pair, decks not kept).

The on-resistance at the four corners is shown below (`make plot-bootsw`, schematic). Each corner's band is 10% about its own mean.

![Bootstrapped switch on-resistance](plots/bootsw_ron.png)

The bootstrap capacitors start empty at power-up, and the start-up row (section 5) covers their charging. From an operating point they reach their final charge in about four periods at ss_n40 (a stand-alone run of the switch pair, deck not kept), so bootsw_ron reads its first level in the eighth period.

## 11. Held error for a near-Nyquist sine

The sine bench holds 32 samples of a coherent sine at 8.125 MHz (13 cycles in 32 periods, 0.5 V peak at the output) after six samples of settling. The table gives, for the whole `.ci/run` on a clean clone of commit b3c7dcf (core extracted), the SINAD of a fitted sine and the largest held error against twice the input at the fall of PH1E, offset removed.

| Corner | SINAD | Largest held error | Sampling lag that gives that error |
|---|---|---|---|
| tt | 84.6 dB | 11.3 LSB | 0.43 ns |
| ss_n40 | 81.5 dB | 23.3 LSB | 0.89 ns |
| ss_85 | 80.0 dB | 20.4 LSB | 0.78 ns |
| ff_n40 | 88.8 dB | 5.9 LSB | 0.23 ns |

The held error is almost all a fixed lag of the track network (the time constant of the source resistance, the bootstrapped switch and the capacitors it charges), computed here as error / (2π · 8.125 MHz · 0.5 V). A fixed lag shifts the sampling instant and adds no distortion, so the SINAD, which is what a converter sees, is 80.0 dB or more at every corner, against the row's 74 dB. With the transmission gates that the bootstrapped switch replaced, the whole run of commit 3df18d8 gave 69.9 dB at ss_n40 and 75.1 to 80.3 dB at the other corners.

## 12. Model

model/hold_model.sv is a timed real-number model of the stage for system simulation in Icarus. It samples the selected input at the fall of CLK, starts the hold after the clock generator's delay, and settles the held value as a two-pole loop whose rate is limited to the slew rate. A slow settling component, a share of the step with a time constant of its own, delays the last part of the settling, and the static gain, the offset and a kT/C noise draw per sample set the final value. The equations are as follows.

| Quantity | Model |
|---|---|
| final value | (Cs + Cf)/Cf / (1 + 1/(A0·β)) · (sampled input + offset + noise draw) |
| loop | integrator at ωu = ωn/(2ζ) behind a second pole p2 = 2ζωn, output rate clamped to the slew rate |
| slow settling component | the loop's goal approaches the final value as 1 - k·exp(-t/τs), with t counted only while the loop is linear, so the slow part waits while the output slews |
| noise | Gaussian draw per sample with a fixed seed, sigma from the noise bench |

Every parameter is measured at the corner by the model bench (model/model_bench.py, rows model_agree and model_agree_quarter) from the block benches, through the same extracted core and schematics as the other rows. None is typed in, and none is chosen to match a settling time.

| Parameter | Source |
|---|---|
| A0 | gain bench, lowest DC gain over the output range |
| β | loop bench, DC loop gain over the amplifier's gain |
| ωn, ζ | loop bench crossover and phase margin, fitted as a two-pole loop |
| slew rate | slew bench (amplifier in the hold network, 75 fC into each summing node), mean rate from 20 to 60% of the step |
| k, τs | slew bench, least-squares fit of the model's response to the same step against the transistor output, in volts, from where the output comes within 10% of its step to the end of the 60 ns record |
| offset | offset bench, systematic only (no mismatch sample) |
| noise | noise bench at the corner's own temperature |
| hold delay | CLK fall to the 50% rise of PH2 in the settle run |

The fitted share k runs from 0.09 at ss_85 to 0.62 at ff_n40 and τs from 0.9 to 2.6 ns, so the slow component is a large part of the step and not a small doublet. The booster crossover from boostloop, which was tried first, is as fast as the main loop and cannot explain it (doc/failures/model-settling.md records the attempts). The model is judged on steps that the fit never sees. It settles the whole IP's full-scale steps (benches/settle.sp, held -0.5 and +0.5 V, row model_agree) and quarter-scale steps (benches/settle_quarter.sp, held -0.125 and +0.125 V, row model_agree_quarter) within 1.5 ns of the transistors at every corner. The figures below are from the model bench in the whole `.ci/run` on a clean clone of commit 5597019 (build/signoff/keen-hold/spec/model/CORNER/command.log, core extracted, other blocks as schematics), whose circuit is that of b3c7dcf. Each settling time is the later of the two steps, and each agreement is the larger difference of the two steps taken one by one.

| Corner | Full scale, model | Full scale, transistors | agree_ns | Quarter scale, model | Quarter scale, transistors | agree_quarter_ns | k | τs |
|---|---|---|---|---|---|---|---|---|
| tt | 12.67 ns | 12.29 ns | 0.38 ns | 8.94 ns | 9.32 ns | 0.38 ns | 0.11 | 1.71 ns |
| ss_n40 | 14.26 ns | 14.02 ns | 0.26 ns | 9.66 ns | 9.73 ns | 0.14 ns | 0.20 | 1.94 ns |
| ss_85 | 17.42 ns | 16.24 ns | 1.19 ns | 12.15 ns | 11.97 ns | 0.22 ns | 0.09 | 2.59 ns |
| ff_n40 | 8.88 ns | 9.19 ns | 0.31 ns | 7.05 ns | 6.88 ns | 0.23 ns | 0.62 | 0.93 ns |

The model leaves out the first nanosecond of the hold, where the output first moves about 0.09 V against the step while the feedback capacitor is switched. Its gain is one constant, so it shows no gain nonlinearity. The slow part pauses while the loop slews because the transistors' error after the last slewing decays with one time constant at both step sizes, and a share that also decayed during slewing had to be inflated to fit the full-scale step (doc/failures/model-quarter-scale.md).

The long records of the model run a 4096-sample coherent sine at 8.12 MHz (`make model-spectrum`, doc/records/model_spectrum.txt) and a slow ramp over the full scale (`make model-ramp`, doc/records/model_ramp.txt), with parameters from model bench runs at tt and ss_85 that the targets start. These are model figures. The records were rerun at commit c048dd7, whose circuit is that of 3df18d8, and the model bench gave exactly the parameters of the whole run at both corners. They were not rerun with the bootstrapped switch. In the whole run of commit b3c7dcf the slew rate and the slow component differ from those parameters by under 2% at tt and ss_85, but the noise draw rose from 176 to 181 uV at tt and from 187 to 194 uV at ss_85, with the track network's share (section 10), so the SNDR below would be about 0.3 dB lower now.

| Figure | tt | ss_85 |
|---|---|---|
| SNDR, kT/C noise and offset on | 60.1 dB | 59.6 dB |
| SFDR | 84.6 dB | 84.1 dB |
| noise floor per bin | -93.2 dBFS | -92.7 dBFS |
| ramp, largest deviation from the end-point line, noise off | 0.00001 LSB | 0.0007 LSB |
| ramp, same with noise on | 1.57 LSB | 1.67 LSB |

The SNDR is set by the noise draw, 176 uV at tt and 187 uV at ss_85 referred to the input, from the noise bench at each corner's own temperature. The spectrum at tt is shown in section 12.

## 13. Curves

The curves below are generated by doc/plots/plots.py (`make plots`, outside CI) from the simulation runs that it starts, and each names its run in its footer. The committed pictures come from `make plots` at commit c048dd7, whose circuit is that of 3df18d8. The OTA core is extracted (capacitance only) in every run except the noise split, which needs the schematic's device names.

Settling after full-scale steps at ss_85, the slowest corner, is shown first. The error of both steps falls through the 0.05% band (0.5 mV) at 17.1 ns and keeps falling without a tail.

![Settling at ss_85](plots/settle_ss_85.png)

The main loop's gain and phase at tt in the hold network cross over at 88 MHz with 78.9 degrees of margin.

![Main loop gain and phase](plots/loop_gain_tt.png)

The DC open-loop gain across the output range is lowest at the edges of the range, where the output stacks have the least headroom. Fast devices at 1.62 V and 85 C are the worst case at 87.6 dB, against 91.4 dB at ss_85 and 96.1 dB at tt. The common mode moves the edge figures by about 1 dB.

![Gain across the output range](plots/gain_levels.png)

The noise split at tt and 85 C (schematic, 193 uV in total) gives 48% of the noise power to the ota's own devices. Each device of the input pair and the folding sources takes 6.2 to 6.4%, each sink 4.6 to 5.7%, and the top-plate switches 11% a side. The 100 ohm source resistors of the bench (3% each) are included, as they are in the noise row.

![Noise contributions](plots/noise_parts_tt_85.png)

The model's output spectrum at tt (`make model-spectrum`, 4096 samples, kT/C noise and offset on) shows the noise floor at -93 dBFS per bin, with no spur within 84 dB of the signal.

![Model spectrum](plots/model_spectrum.png)

## 14. Open items

One stretch goal of the specification is missed and stays open. Settling at ss_85 takes 16.24 ns against the stretch goal of 16 ns (the row itself is 20 ns), in the whole `.ci/run` on a clean clone of commit b3c7dcf with the core extracted. The row is printed as missed in every run, gates nothing and is listed in signoff/pending. The other stretch goal, a DC gain of 90 dB, is met, with 91.39 dB at ss_85.

Only the OTA core is drawn. Every other block (bias, cmfb, the switches and their clock driver, the comparators and the clock generator) is simulated as a schematic with estimated wire loads, and the figures that depend on them carry that estimate. The noise row is an estimate from `.noise` of the track and hold networks, since ngspice has no periodic noise analysis. The model leaves out the first nanosecond of the hold and any gain nonlinearity (section 12). The self-test's limits are given in section 7.

The later work below is planned and not built. Each item is listed in signoff/pending.

| Item | Content |
|---|---|
| sub-converter | the 1.5-bit decisions on new outputs DH and DL every cycle, with code, threshold-spread, kick and timing rows |
| power-down | input PD, with its current and wake-up rows |
| rest of the stage drawn | layouts of bootsw, tgsw, tgsw_level, cmfb, bias, cmp, clkgen with the bootstrapped switches' clock driver, and the capacitor array |
