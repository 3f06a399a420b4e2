# keen-hold

keen-hold is the front sample-and-hold of a 10-bit pipelined converter on SKY130 at 1.8 V and 20 MS/s. It samples a differential input onto 0.3 pF capacitors and holds twice that value on a 0.5 pF load, with each output at 0.85 V ± 0.25 V. The amplifier is a fully differential folded cascode with NMOS inputs whose four cascodes are regulated by two boosters, one with PMOS and one with NMOS inputs. A switched-capacitor loop sets the output common mode. A production self-test applies zero and plus and minus a quarter of full scale, compares the held output with ±FS/4 and shifts out a result word.

```
 INP,INN ─┐                                                     ┌─ OUTP,OUTN (0.5 pF each)
 VCM ─────┤  test-input   ┌─ PH1 ─ Cs,Cf ─┬─ PH1E ─ VCMI         │
 VQP,VQN ─┤  selector  ───┤               ├──────── OTA core ───┤──── cmp_hi, cmp_lo ── seq ── SOUT,DONE,PASS
          └──(SEL)        └─ PH2: Cs→VCM, Cf→OUT    boostp      │     (test mode only)
                                                    boostn      ├─ CMFB (PH1 refresh)
 IBIAS ── bias ── VBT VBN VBP VCN VCP VBCM VCMI                 └─ PH1 output reset
 CLK ──── clkgen ── PH1 PH1E PH2 (+ complements), CMPCK, selector controls
```

## 1. Results

The table below is the specification table that `signoff run signoff/keen-hold.toml` wrote (spec/table.md) in the run named under it. Every figure comes from the schematic netlists of the leaves with their estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the model does not exist yet.

@RESULTS@

## 2. Use

Two commands cover normal work. The first builds the netlists and the sequencer and runs the whole circuit at the typical corner, printing its figures. The second passes the tests: the measurement scripts' unit tests, then `signoff run` on the configuration.

```
make main
make test
```

`signoff` is a tool the project needs. It is installed on the chip machines and judges every figure against the locked limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The build needs xschem, Icarus Verilog, ngspice 45 with its XSPICE code models, and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Debian packages that the Python measurements use (python3-numpy, python3-pytest).

## 3. Blocks

Each leaf is an xschem schematic, netlisted once with its estimated wire loads for simulation (build/xschem) and once without them for LVS (build/lvs). The levels above the leaves are hand-written SPICE.

| Block | Source | Job |
|---|---|---|
| ota | xschem/ota.sch | NMOS input pair, tail, PMOS folding sources, lvt PMOS cascodes, NMOS cascodes and CMC-steered sinks |
| boostp | xschem/boostp.sch | PMOS-input booster regulating the NMOS cascodes, with its own common-mode loop |
| boostn | xschem/boostn.sch | NMOS-input booster regulating the PMOS cascodes, with its own common-mode loop |
| bias | xschem/bias.sch | cascode bias, VCMI and VBCM from the 20 µA bench current |
| cmfb | xschem/cmfb.sch | switched-capacitor common-mode feedback |
| tgsw | xschem/tgsw.sch | lvt transmission gate with half-size dummies |
| cmp | xschem/cmp.sch | differential-difference StrongARM comparator with set-reset latch |
| clkgen | xschem/clkgen.sch | non-overlapping phases, early PH1E, gated comparator clock, selector decode (sky130_fd_sc_hd cells) |
| ota_gb | spice/ota_gb.spice | the OTA with both boosters and the route loads between them |
| keen_hold | spice/keen_hold.spice | the whole IP: the stage around the amplifier, ota_gb and the sequencer |
| seq | rtl/seq.sv | self-test sequencer, co-simulated in ngspice through d_cosim (spice/seq_io.spice) |

## 4. Benches

Benches are plain ngspice decks in benches/, listed with their rows in signoff/keen-hold.toml. Figures that a deck cannot compute come from the scripts in measure/, which have unit tests in tests/. The noise figure is an estimate from `.noise` of the track and hold networks, since ngspice has no periodic noise analysis. `make tgsw-sweep` records the switch on-resistance at ss_n40 in doc/records/.

## 5. Documents

doc/design_review.rst keeps the findings of the plan's review and the runs that cover them. doc/failures/ holds a short note for each design failure met on the way, with its cause and fix.

## 6. CI

`.ci/run` installs what it uses, builds everything from source, runs `make test` and prints signoff/pending.

@CI@
