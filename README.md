# keen-hold

keen-hold is the front sample-and-hold of a 10-bit pipelined converter on SKY130 at 1.8 V and 20 MS/s. It samples a differential input through bootstrapped switches onto 0.3 pF capacitors and holds twice that value on a 0.5 pF load, with each output at 0.85 V ± 0.25 V. The amplifier is a fully differential folded cascode with NMOS inputs whose four cascodes are regulated by two boosters, one with PMOS and one with NMOS inputs. A switched-capacitor loop sets the output common mode. A production self-test applies zero and plus and minus a quarter of full scale, compares the held output with ±FS/4 and shifts out a result word.

```
 INP,INN ── bootsw ─┐       ┌─ Cs,Cf ───────┬─ PH1E ─ VCMI        ┌─ OUTP,OUTN (0.5 pF each)
 VCM ─────┐          ├───────┘               │                      │
 VQP,VQN ─┴ gates ───┘ (PH1 AND select)      ├──────── OTA core ───┤──── cmp_hi, cmp_lo ── seq ── SOUT,DONE,PASS
                             PH2: Cs→VCM, Cf→OUT    boostp      │     (test mode only)
                                                    boostn      ├─ CMFB (PH1 refresh)
 IBIAS ── bias ── VBT VBN VBP VCN VCP VBCM VCMI                 └─ output reset (PH2 low)
 CLK ──── clkgen ── PH1 PH1E PH2, sampling phases (+ complements), CMPCK (shifted to VDDA)
```

## 1. Results

The table below gives the rows of the specification and the project's own rows as `signoff run signoff/keen-hold.toml` reported them (build/signoff/keen-hold/spec/values.csv) in the whole `.ci/run` on a clean clone of commit b3c7dcf, on 2026-12-23. In that run ota, boostp and boostn are simulated from their extracted layouts (capacitance only) and every other block is a schematic with estimated wire loads, which is why the tool marks each row "on the schematic". Worst is the worst corner's figure, and noise runs at 85 C at each corner. doc/datasheet.md gives the typical figures too.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| settle, 0.05% of 1.0 Vpp | ≤ 20 ns | 16.24 ns | ss_85 | core extracted | met |
| settle_16 (stretch) | ≤ 16 ns | 16.24 ns | ss_85 | core extracted | missed |
| gain, outputs 0.60 to 1.10 V | ≥ 80 dB | 91.39 dB | ss_85 | core extracted | met |
| gain_90 (stretch) | ≥ 90 dB | 91.39 dB | ss_85 | core extracted | met |
| pm, main loop | ≥ 60 deg | 77.47 deg | ss_n40 | core extracted | met |
| settle_tail, 20 to 100 ns | ≤ 0.05 % | 0.0083 % | ss_85 | core extracted | met |
| noise, input-referred at 85 C (estimate from .noise) | ≤ 220 uV | 212.3 uV | ff_n40 | core extracted | met |
| power at tt | ≤ 2.4 mW | 2.17 mW | tt | core extracted | met |
| selftest_pass | 1 | 1 | all | core extracted | met |
| selftest_clocks | ≤ 32 | 17 | all | core extracted | met |
| selftest_mismatch, 6 samples | 1 | 1 | tt | core extracted | met |
| model_agree | ≤ 1.5 ns | 1.19 ns | ss_85 | model against core extracted, run of 5597019 | met |
| function_tt | ≤ 0.5 LSB | 0.113 LSB | tt | core extracted | met |
| function | ≤ 1 LSB | 0.230 LSB | ff_n40 | core extracted | met |
| startup | ≤ 2000 ns | 406 ns | ss_n40 | core extracted | met |
| cm_pm, lower of track and hold | ≥ 45 deg | 82.4 deg | ss_n40 | core extracted | met |
| boostp_pm | ≥ 45 deg | 61.5 deg | ff_n40 | core extracted | met |
| boostn_pm | ≥ 45 deg | 61.4 deg | tt | core extracted | met |
| boostp_cm_pm | ≥ 45 deg | 65.4 deg | ff_n40 | core extracted | met |
| boostn_cm_pm | ≥ 45 deg | 83.1 deg | ss_85 | core extracted | met |
| offset, sigma of 30 samples (reported) | none | 3.98 mV | tt | core extracted | reported |
| seq_bench, failures of the sequencer testbench | 0 | 0 | no corner | RTL around the model | met |
| seq_reset, outputs X or Z after reset | 0 | 0 | no corner | RTL in Icarus | met |
| seq_route, violations after routing | 0 | 0 | slow and fast views | stock flow | met |
| seq_setup | ≥ 0 ns | 13.03 ns | slow and fast views | stock flow | met |
| seq_hold | ≥ 0 ns | 0.113 ns | slow and fast views | stock flow | met |
| sinad, 8.125 MHz sine (project) | ≥ 74 dB | 80.0 dB | ss_85 | core extracted | met |
| function_cm, output common mode (project) | ≤ 20 mV | 9.6 mV | ss_85 | core extracted | met |
| gain at ff, 1.62 V, 85 C (project) | ≥ 80 dB | 87.6 dB | ff_n40 at 1.62 V, 85 C | core extracted | met |
| gain_mismatch, lowest of 16 samples (project) | ≥ 80 dB | 87.6 dB | ss_85 | core extracted | met |
| gain_ff_low_supply_hot_mismatch, lowest of 16 samples (project) | ≥ 80 dB | 84.1 dB | ff_n40 at 1.62 V, 85 C | core extracted | met |
| model_agree_quarter, ±0.125 V held steps (project) | ≤ 1.5 ns | 0.38 ns | tt | model against core extracted, run of 5597019 | met |
| bootsw_ron, departure from the mean, 0.6 to 1.1 V (project) | ≤ 10 % | 2.40 % | ss_85 | schematic | met |
| bootsw_cb, bootstrap capacitor over the boosted node (project) | ≥ 10 | 31.4 | ss_85 | schematic | met |
| bootsw_stress, any two terminals above VDDA (project) | ≤ 50 mV | 34.8 mV | ff_n40 | schematic | met |
| bootsw_gate_body, switch gate to body, channel on (project) | reported | 2.86 V | ff_n40 | schematic | reported |
| bootsw_well, boosted gate above MC's well (project) | ≤ 100 mV | 19.7 mV | ss_n40 | schematic | met |
| tgsw_ron, 0.6 to 1.1 V (project) | ≤ 2000 ohm | 1171 ohm | ss_n40 | schematic | met |
| clkgen gaps (project) | 0.3 to 1.5 ns | 0.45 to 1.22 ns | ff_n40, ss_n40 | schematic | met |
| clkgen_lead, top plates ahead of the bottom plates (project) | ≥ 0.3 ns | 0.34 ns | ff_n40 | schematic | met |
| clkgen_boot, bootstrapped switch open ahead of PH2 (project) | ≥ 0.1 ns | 0.13 ns | ff_n40 | schematic | met |
| cmp_decision at 5 mV (project) | ≤ 2 ns | 1.39 ns | ss_n40 | schematic | met |
| cmp_eval_current (project) | ≤ 2 uA | 0.005 uA | ss_85 | schematic | met |
| clkgen_power (project) | ≤ 150 uW | 76.5 uW | ff_n40 | schematic | met |

signoff/ota_gb.toml ended SIGNOFF PASS: DRC and LVS clean on all three drawn blocks, the planted tail-contact fault caught, and core_gain at 91.39 dB worst at ss_85, extracted. signoff/keen-hold.toml ended SIGNOFF OPEN. Every row that gates was met except the project row model_agree_quarter, which missed 1.5 ns at ss_n40 by 0.14 ns after the input switch changed. The hold model's slow part now pauses while the loop slews (doc/failures/model-quarter-scale.md), and in the whole run of commit 5597019, same circuit, both model rows are met at every corner (worst 1.19 ns full scale at ss_85, 0.38 ns quarter scale at tt). Its three planted faults were caught: the booster polarity fault (boostp_pm), the zero-step bits of the sequencer (seq_bench) and the quarter-width bias tail (noise). The stretch row settle_16 is printed as missed, gates nothing, and stands in signoff/pending. signoff/pending also lists the later work that is not built yet.

## 2. Use

Two commands cover normal work. The first builds the netlists and the sequencer and runs the whole circuit at the typical corner, printing its figures. The second passes the tests: the measurement scripts' unit tests, then `signoff run` on both configurations, signoff/ota_gb.toml for the drawn core and signoff/keen-hold.toml for the whole IP.

```
make main
make test
```

`signoff` is a tool the project needs. It is installed on the chip machines and judges every figure against the locked limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The build needs xschem, Icarus Verilog 13, ngspice 45 with its XSPICE code models, Magic (the drawn core), Yosys, OpenROAD and KLayout with the OpenROAD flow scripts under /opt/orfs/flow (the sequencer's flow), and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk).

Both commands set up the rest themselves, so each works alone on a fresh clone. The Python measurements, their unit tests and the benches' post commands (`python3 measure/...`) need numpy and pytest, which a user's own python3 (a pyenv shim, for example) may lack. The Makefile therefore links build/bin/python3 to Debian's /usr/bin/python3 and puts build/bin first on PATH for everything it starts, signoff included. When that interpreter cannot import numpy or pytest, `make unit` and `make test` install python3-numpy and python3-pytest with apt-get if make runs as root, and otherwise stop with an error that names the packages. xschem writes into `$HOME/.xschem`, so when HOME is empty or read-only the Makefile uses build/home instead. `make unit` runs the unit tests alone.

## 3. Blocks

Each leaf is an xschem schematic, netlisted once with its estimated wire loads for simulation (build/xschem) and once without them for LVS (build/lvs). The levels above the leaves are hand-written SPICE.

| Block | Source | Job |
|---|---|---|
| ota | xschem/ota.sch | NMOS input pair, tail, PMOS folding sources, lvt PMOS cascodes, NMOS cascodes and CMC-steered sinks |
| boostp | xschem/boostp.sch | PMOS-input booster regulating the NMOS cascodes, with its own common-mode loop |
| boostn | xschem/boostn.sch | NMOS-input booster regulating the PMOS cascodes, with its own common-mode loop |
| bias | xschem/bias.sch | cascode bias, VCMI and VBCM from the 20 µA bench current; VCN and VCP through resistor level shifts that keep the sinks and folding sources 100 mV out of triode |
| cmfb | xschem/cmfb.sch | switched-capacitor common-mode feedback |
| tgsw | xschem/tgsw.sch | lvt transmission gate with half-size dummies |
| bootsw | xschem/bootsw.sch | bootstrapped NMOS bottom-plate switches of one signal half, gate one supply above the input |
| tgsw_level | xschem/tgsw_level.sch | bottom-plate gate of the VCM and quarter-scale taps |
| cmp | xschem/cmp.sch | differential-difference StrongARM comparator with set-reset latch |
| clkgen | xschem/clkgen.sch | non-overlapping phases, early PH1E, gated comparator clock, one sampling phase per source from PH1 (the signal's from PH1E) and SEL (sky130_fd_sc_hd cells) |
| bootck | spice/bootck.spice | the signal's sampling phase shifted into VDDA as non-overlapping CK and CKB for both bootsw (sky130_fd_sc_hd cells) |
| ota_gb | spice/ota_gb.spice | the OTA with both boosters and the route loads between them |
| keen_hold | spice/keen_hold.spice | the whole IP: the stage around the amplifier (sampling switches, Cs and Cf, a 0.45 pF MIM noise capacitor across the outputs, CMFB, comparators), ota_gb and the sequencer |
| seq | rtl/seq.sv | self-test sequencer, co-simulated in ngspice through d_cosim (spice/seq_io.spice) |

ota, boostp and boostn are also drawn, by the Magic scripts in layout/ (doc/layout.md). `make layout` writes their GDS to build/layout, and every bench simulates them from their extracted layouts.

The map below gives, for each block, its schematic, its layout script, the benches that exercise it, the rows of signoff/keen-hold.toml (and core_gain of signoff/ota_gb.toml) that judge it, and its notes in doc/failures/. The whole-circuit benches run every block, so a block lists only those whose rows it sets.

| Block | Schematic | Layout | Benches | Rows | Failure notes |
|---|---|---|---|---|---|
| ota | xschem/ota.sch | layout/ota.tcl | gain, gain_edge, loop, noise, settle, offset | gain, gain_90, gain_ff_low_supply_hot, gain_mismatch, gain_ff_low_supply_hot_mismatch, core_gain, pm, settle, settle_16, settle_tail, noise, offset | core-headroom.md, ota-hold-noise.md, output-common-mode-extracted.md, core-layout-latch-up.md, gain-bench-device-probes.md, gain-bench-mismatch-offset.md |
| boostp | xschem/boostp.sch | layout/boostp.tcl | boostloop, gain | boostp_pm, boostp_cm_pm, gain | boostp-cm-loop-margin.md |
| boostn | xschem/boostn.sch | layout/boostn.tcl | boostloop, gain, function | boostn_pm, boostn_cm_pm, gain, function_cm | boostn-loop-margin.md, booster-cm-balance.md |
| bias | xschem/bias.sch | not drawn | gain, noise, power | gain, noise, power | bias-folding-source-headroom.md, bias-sink-replica.md |
| cmfb | xschem/cmfb.sch | not drawn | cmfb_dc, cmloop, function | cmfb_track, cm_pm, function_cm | selftest-comparator-common-mode.md |
| tgsw | xschem/tgsw.sch | not drawn | tgsw_ron, settle | tgsw_ron, settle | |
| bootsw, bootck | xschem/bootsw.sch, spice/bootck.spice | not drawn | bootsw_ron, bootsw_stress, clkgen, sine, startup, power | bootsw_ron, bootsw_cb, bootsw_stress, bootsw_gate_body, bootsw_well, clkgen_boot, sinad, startup, power | bootsw-sequencing.md, input-path-distortion.md |
| tgsw_level | xschem/tgsw_level.sch | not drawn | tgsw_ron, selftest | selftest_pass, selftest_mismatch | |
| cmp | xschem/cmp.sch | not drawn | cmp, selftest | cmp_decision, cmp_sign, cmp_eval_current, selftest_pass, selftest_mismatch | comparator-clock-domain.md |
| clkgen | xschem/clkgen.sch | not drawn | clkgen | clkgen_gap, clkgen_gap_max, clkgen_lead, clkgen_boot, clkgen_skip, clkgen_select, clkgen_power | clkgen-rising-gap.md, bootsw-sequencing.md |
| keen_hold | spice/keen_hold.spice | not drawn | settle, function, power, startup, offset, sine, selftest, model | function_tt, function, power, startup, selftest_pass, selftest_clocks, model_agree, model_agree_quarter | model-settling.md |
| seq | rtl/seq.sv | flow/seq_flow.sh, routed alone | seq_bench, seq_reset, seq_flow, seq_cosim, selftest | seq_bench, seq_reset, seq_route, seq_setup, seq_hold, seq_alone, selftest_pass, selftest_clocks | |

## 4. Benches

Benches are plain ngspice decks in benches/, listed with their rows in signoff/keen-hold.toml. Figures that a deck cannot compute come from the scripts in measure/, which have unit tests in tests/. The noise figure is an estimate from `.noise` of the track and hold networks, since ngspice has no periodic noise analysis. `make tgsw-sweep` records the transmission gates' on-resistance at ss_n40 in doc/records/. The bootstrapped switches have two benches of their own. bootsw_ron steps the input from 0.6 to 1.1 V and prints the on-resistance's largest departure from its mean and the bootstrap capacitor's ratio to the boosted gate's capacitance, and bootsw_stress runs a full-scale sine and prints the largest voltage across any two terminals of any of their devices above VDDA. The sine bench samples a coherent full-scale sine at 8.125 MHz and reports SINAD. `make crossings`, which CI does not run, runs each block's shortest bench once at the range crossings of crossings/crossings.toml and records the figures and misses in doc/records/crossings.txt. Its run on the circuit of commit b3c7dcf missed only clkgen_boot, at two crossings, which signoff/pending lists.

## 5. Sizing

`make size-ota` proposes sizes for ota, boostp and boostn on a discrete grid, with the method of "Design Automation of High-Performance Operational Amplifiers" (sections 2 and 3): a weighted sum of squared normalised misses as the cost, adaptive simulated annealing over the grid, then a Hooke and Jeeves pattern search from the annealing's best point. It changes no schematic. The proposal, the cost after each stage and the figures at each corner go to doc/records/size_ota.txt, and a run that fails writes its error there instead.

```
make netlists
make size-ota                      # 480 evaluations, 8 workers, seed 1
make size-ota BUDGET=120 WORKERS=3
```

size/grid.txt lists the sizes open to the search, one line each as `cell.device.size = (min, max, step)` in um. Devices named on one line share one value, which keeps pairs matched. A line that cannot be read, a device that is not in the netlist, or a range that is not a whole number of steps stops the run. size/spec.txt holds the corners (a limits corner, or one with its supply or temperature moved, such as `ff_n40@vdd=1.62,temp=85`), the noise temperature, the cells or devices whose headroom is checked (a cell alone stands for every transistor in it), the folding source and tail whose currents are compared, and each figure's bound and weight. The table below gives the figures of the cost, each taken at its worst corner.

| Figure | Bench method | Bound |
|---|---|---|
| gain_db | gain bench fixture, 1 Hz, OUTP at 1.10 V and OUTN at 0.60 V | ≥ 81 dB |
| headroom_mv | smallest vds - vdsat of every transistor of ota, boostp and boostn at that level | ≥ 100 mV |
| current_ma | OTA and boosters at that level | ≤ 1.3 mA |
| fold_ratio | folding source current over tail current at that level | ≥ 1.3 |
| pm_deg | loop bench, Middlebrook probe through measure/loopgain.py | 65 to 80 deg |
| tau_ns | 1/(2 pi fc) of the same loop | ≤ 1.9 ns |
| noise_uv | hold network of the noise bench at 85 C, referred to the input | ≤ 140 uV |

Every run reads the current leaf netlists from build/xschem and writes sized copies and one deck a corner to build/size, with each grid device's size replaced by a parameter and the kit's junction-area formulas kept. A deck holds the hold network of benches/loop.sp on benches/fixtures/stage_env.spice together with the circuit of benches/gain.sp, whose core gets a supply of its own, so changes to those files and to spice/ reach the search without edits. Each worker keeps one ngspice a corner loaded, sets sizes with `alterparam` and `reset`, and starts every operating point from nodesets taken at the schematic sizes. An evaluation stops at the first corner whose figures are missing, or once its cost can no longer be accepted. The search sweeps 10 points a decade, and the figures in the record are rerun at the benches' 20.

The committed record (`make size-ota BUDGET=240 WORKERS=4`) is from the present schematic, at ss_85, ss_n40, ff_n40, tt and ff_n40 moved to 1.62 V and 85 C. Every transistor of the core and both boosters keeps 111.4 mV or more above its saturation voltage there. The schematic's cost of 0.43 is almost all the 1.9 ns aim on tau at ss_85 (2.29 ns) and the 140 uV aim on the hold noise at ff_n40 (151.6 uV), which are design aims and not rows. The proposal was not taken into the schematics. It lowers tau at ss_85 to 1.92 ns with wider folding sources and more tail current, but raises the core current by 0.18 mA and the hold noise at ff_n40 to 153.7 uV, and brings the headroom down to 100 mV.

## 6. Model and sequencer

model/hold_model.sv is a timed real-number model of the stage (finite gain, slewing, two-pole settling with a slow settling component, offset and a seeded kT/C noise draw per sample) that runs in Icarus. It reads its parameters from a file (`+params=FILE`, one `name value` a line) with `+NAME=value` overrides. The command bench `model` (model/model_bench.py) measures every parameter at its corner from the gain, loop, boostloop, slew, offset and noise benches. The slow component's share of the step (slow_share) and time constant (slow_ns) are fitted by least squares to the slew bench's waveform. The bench writes the parameter file into its run folder, runs the model and the transistors on the full-scale steps of benches/settle.sp and the quarter-scale steps of benches/settle_quarter.sp, which the fit never sees, and prints the settling times with agree_ns (row model_agree) and agree_quarter_ns (row model_agree_quarter). doc/failures/model-settling.md describes the fit and gives its figures at each corner. `make model-spectrum` and `make model-ramp` record a 4096-sample spectrum and a slow ramp of the model at tt and ss_85 in doc/records/, and `make model-fault` records the model's parameters with and without the planted bias tail fault. The patched tree misses model_agree_quarter at tt (1.95 ns), so `make model-fault` ends with an error status once its record is written. doc/datasheet.md (section 12) and the review table (R8) give the figures of these records, rerun at commit c048dd7.

The sequencer's testbench (tb/seq_tb.sv, `make seq-bench`) runs rtl/seq.sv around the model with a good stage and with faulty ones (gain 0.5, output stuck at the common mode, 0.25 V output offset), drops TEST and asserts RST_N at every half clock of the sequence, and prints failures. tb/seq_reset_tb.sv (`make seq-reset`) counts outputs that are X or Z after reset. flow/seq_flow.sh (`make seq-flow`) takes the sequencer through the stock OpenROAD flow on sky130hd with a 50 ns clock, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views and a 5% derate, into build/flow, and prints the routing violations and the worst setup and hold slack. All three are command benches of signoff/keen-hold.toml.

## 7. Documents

doc/datasheet.md is the IP's datasheet, with its curves in doc/plots/ (generated by `make plots`, outside CI). doc/design_review.rst keeps the findings of the plan's review and the runs that cover them. doc/failures/ holds a short note for each design failure met on the way, with its cause and fix.

## 8. CI

`.ci/run` installs make and the Python packages with apt-get, checks that the tools and the PDK are present, runs `make test`, which builds everything from source and sets up its own Python and HOME, and prints signoff/pending.

The two gain rows with 16 mismatch samples (gain_mismatch at ss_85 and gain_ff_low_supply_hot_mismatch at ff_n40, 1.62 V and 85 C) run benches/gain_edge.sp, which is the gain bench's circuit at its two edge levels only. The lowest gain lay at an edge level in all 32 samples and at the nominal corners, and the edge bench gave the same figure as the 15-point bench for every sample, in 15 CPU-seconds a sample against 31. The two rows together take about 490 CPU-seconds, or about 60 s of wall time at eight runs at a time. These times come from `signoff sim` runs, two at a time on this machine, and not from a whole `.ci/run`.

One whole `.ci/run` on a clean clone of commit b3c7dcf, with an empty HOME, took 1222 s of wall time on this 8-core machine, with ota, boostp and boostn extracted in every bench: 1061 s for the rows of signoff/keen-hold.toml and 36 s for its faults. The whole-circuit decks solve with KLU, which gave the same figures as the default solver at tt and ss_85 in single runs and took about a third less time. The whole run of commit f035f01, before that change, took 1924 s, although its model bench stopped early on a stalled slew run. Every extracted finger is a transistor of its own in the simulated netlist, so the finger counts of the core set much of the CI time. With the sinks at 1 um and the folding sources at 2 um fingers (802 fingers in the extracted ota), the whole run of commit 15dd9e7 took 2615 s. At 3 um and 4 um fingers the ota has 429 fingers and 22 dummies.

