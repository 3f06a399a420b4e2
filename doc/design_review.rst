=============================
keen-hold design review table
=============================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
at its worst corner. The table gives the case, its severity, the fix taken into
the design and the run that covers it. Figures quoted here are from the
schematic netlists (no layout exists yet).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Standard-threshold transmission gates measured 31 kohm at 0.85 V and
       16 kohm at 1.0 V at ss_n40, so the top-plate and upper-range switches
       barely conduct and the top-plate error carries from sample to sample.
     - blocker
     - Every switch is a tgsw of nfet_01v8_lvt (10/0.15 um) and
       pfet_01v8_lvt (20/0.35 um, the shortest length the kit models for that
       device). The track budget carries Rtop times 0.6 pF with Rtop under
       2 kohm. The recorded sweep gives 1.17 kohm at 0.85 V and 0.73 kohm at
       1.0 V (schematic, ss_n40).
     - function row at ss_n40; ``make tgsw-sweep`` records the on-resistance
       from 0.6 to 1.1 V at ss_n40 in doc/records/tgsw_ron_ss_n40.txt.
   * - R2
     - A pfet_01v8 PMOS cascode needs its gate at 0.15 V at ss_n40, below
       boostn's range, so the folding sources enter triode and gain collapses.
     - blocker
     - PMOS cascodes and the boostp input pair are pfet_01v8_lvt. NMOS cascode
       gates stay under boostp's ceiling.
     - gain row at ss_n40. The gain bench prints the four cascode gate levels
       (vgnp, vgnn, vgpp, vgpn) and each booster's load headroom.
   * - R3
     - With folding current equal to the tail, a fully steered input pair
       starves one cascode and rails its booster during slewing.
     - major
     - Each folding source carries about 400 uA against a 290 uA tail. The
       sizing record (doc/records/size_ota.txt, schematic) gives 1.37 times
       at tt, 1.39 at ss_85 and 1.34 at ff_n40, and `make size-ota` holds
       the ratio to at least 1.3 in its cost.
     - settle at ff_n40 and ss_85, which prints the boosters' output extremes
       during the steps (gn_max_v, gn_min_v, gp_max_v, gp_min_v).
   * - R4
     - A first-order settling model agrees with the transistors within
       1.5 ns only between about 61 and 65 degrees of margin.
     - major
     - The model settles as a two-pole loop with ωn and ζ from the loop
       bench's crossover and margin, limited to the slew rate. A doublet at
       the booster crossover from boostloop could not make it settle as late
       as the transistors, because that crossover is as fast as the main
       loop. The slow part comes with the large step, so a slow settling
       component is added whose share and time constant are fitted by least
       squares to the waveform of the slew bench, a block transient of the
       amplifier in the hold network (doc/failures/model-settling.md, and
       L1 below).
     - model_agree row, and model_agree_quarter on a step the fit never
       sees (section 5, L1).
   * - R5
     - The boosters' own common-mode loops had no stability figure, and the
       CMFB was measured only in hold, its easier network.
     - major
     - boostloop prints both boosters' common-mode margins, cmloop reports the
       lower of the track and hold networks, and differential loops are probed
       in antiphase in both halves.
     - cm_pm, boostp_cm_pm and boostn_cm_pm rows.
   * - R6
     - The sequencer testbench's faulty stages sat on the comparator
       thresholds, so a stage with gain 1 or an offset of FS/8 could pass.
     - major
     - Faulty stages use gain 0.5 and a 0.25 V output offset. The datasheet
       states the self-test's detection limits.
     - seq_bench row: tb/seq_tb.sv runs the sequencer around the stage
       model with a good stage, gain 0.5, an output stuck at the common
       mode and a 0.25 V output offset, and drops TEST or asserts RST_N at
       28 points of the sequence. It gave no failures in the whole
       ``.ci/run`` on a clean clone of commit 213d19e.
   * - R7
     - Swapping the positive step's expected bits (1,1) changes nothing.
     - major
     - The planted logic fault swaps the zero step's expected bits instead.
     - The faults check: tests/faults/zero_step_bits.patch, aimed at
       seq_bench, caught in the whole ``.ci/run`` on a clean clone of
       commit 213d19e. A run of the patched copy on its own gave 58
       failures.
   * - R8
     - Circuit faults patched into a drawn leaf's schematic never reach the
       extracted netlist that is simulated.
     - major
     - Circuit faults go where the simulated netlist keeps them, in the
       ota_gb wiring and in bias.
     - The faults check. The booster polarity fault is planted in the ota_gb
       wiring and caught by boostp_pm with the core extracted. The bias tail
       fault sets the VBT branch source of bias to a quarter of its width,
       which halves the model's crossover (87.8 to 43.1 MHz) and slew rate
       (0.124 to 0.054 V/ns) at tt and raises its input-referred noise from
       176 to 210 uV (`make model-fault` at commit c048dd7, core extracted,
       doc/records/model_fault_bias_tail.txt). With the resized core the
       gain at fast devices, 1.62 V and 85 C stayed above 80 dB with the
       fault (83.0 dB at commit 15dd9e7), so the fault is aimed at the noise
       row. The lower input transconductance takes it from 204.0 to
       247.5 uV at ff_n40 and above 220 uV at every corner (the faults check
       of the whole run of commit 3df18d8, core extracted), in four short
       runs.
   * - R9
     - With boostp's inputs swapped, a symmetric DC solution still exists and
       the 1 Hz gain can even rise.
     - major
     - The polarity fault is aimed at boostloop. Its measurement reports
       -180 degrees for a loop whose low-frequency gain has the wrong sign,
       and its tests include that case. boostloop ties each booster's two
       outputs together through a 1 GH inductor, so a swapped booster cannot
       latch the operating point.
     - tests/test_loopgain.py; fault booster_polarity against boostp_pm.
   * - R10
     - At ff, 85 C and low capacitors, sampled noise reaches about 224 uV
       against 220 uV.
     - major
     - The noise budget is set at that case, with the OTA's hold share at
       most 140 uV.
     - noise row at ff_n40, which runs at 85 C.
   * - R11
     - Phase margin needs the folding pole above twice beta times fu, about
       300 MHz at ff_n40.
     - minor
     - Added to the settling budget.
     - pm row at ff_n40.
   * - R12
     - About 65 whole-circuit transients were estimated at 15 to 25 minutes on
       8 cores, with little margin.
     - minor
     - The README records the measured CI wall time and the longest run.
     - README, section 8.

2. Second review
================

A second reading of the plan found three more cases. They were checked with
the shortest run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No bench measured the output common mode, and the gain bench forced it
       to VCM. A CMFB error of 100 mV would cut the PMOS cascode headroom at
       ss_n40 while every row still passed.
     - major
     - The function bench prints the worst held output common-mode error
       (cm_err_mv), held by the project row function_cm to 20 mV at every
       corner. The gain bench takes its minimum over output common modes of
       0.83, 0.85 and 0.87 V, so the whole range that row allows is covered.
     - function_cm row; gain row.
   * - P2
     - Each booster's common-mode loop was closed inside its leaf, so a probe
       at the booster outputs left it closed and measured a loop with no
       unity crossing.
     - major
     - Each booster brings its common-mode loop out as two ports (CMO, CMI).
       ota_gb_open leaves them apart and ota_gb joins them, and boostloop
       breaks that loop between the two ports.
     - boostp_cm_pm and boostn_cm_pm rows.
   * - P3
     - Once the OTA and boosters are drawn as separate blocks, the wires
       between them carry no capacitance in any netlist.
     - major
     - ota_gb_open carries 10 fF route loads on the eight cascode nets and the
       two common-mode nets, and the stage around the amplifier carries route
       loads on the summing nodes, outputs and CMC. These stay in the SPICE
       levels after the leaves are drawn.
     - settle, pm and settle_tail rows, which simulate those levels.

3. Review of the first cut
==========================

The first cut on the schematic was read block by block and run once whole.
Each case below was then run on its own with the shortest bench that shows it.
Figures are from `signoff sim` runs of the tree as it now stands, schematic
unless marked extracted (ota, boostp and boostn from their layouts).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 1.62 V and 85 C the PMOS cascodes kept 0.19 V at an output of
       1.10 V, and the gain fell to 79.1 dB.
     - major
     - The folding sources were made wider (gm/Id 9 to 12), the PMOS
       cascodes 240 um wide, and the triode device that sets the folding
       sources' drop was widened, so the 0.50 V above the top output is
       shared by the two devices. The booster common-mode loops were
       balanced so that the cascode gates sit within about 20 mV of VCP and
       VCN (doc/failures/booster-cm-balance.md). The whole run of commit
       3e17b2f (core extracted) gave 81.1 dB there and 83.6 dB at ss_85.
     - Project row gain_ff_low_supply_hot (ff_n40 at 1.62 V and 85 C, at
       least 80 dB); gain row; core_gain row of signoff/ota_gb.toml.
   * - C2
     - The normal input passed the selector gate and then the bottom-plate
       gate, so the tracking time constant moved with the signal at ss_n40.
       A full-scale sine at 8.125 MHz gave a SINAD of 36.8 dB there.
     - major
     - Each source has its own bottom-plate gates, driven by a sampling phase
       that clkgen decodes from PH1 and SEL. The input gates are the leaf
       tgsw_input (200 um lvt PMOS, 15 um lvt NMOS), at most 263 ohm from
       0.725 to 0.975 V at ss_n40 (doc/failures/input-path-distortion.md).
     - Project row sinad (sine bench, at least 62 dB at every corner). The
       whole run of commit 3e17b2f gave 69.3 dB at ss_n40, the lowest.
   * - C3
     - The noise row was missed at every corner, 243 to 262 uV against
       220 uV.
     - major
     - The core was resized for noise and a 0.45 pF capacitor placed across
       the outputs (doc/failures/ota-hold-noise.md). The whole run of commit
       3e17b2f (core extracted) gave 186.9 uV at tt and 197.1 uV at ff_n40.
       `make size-ota` carries the hold noise in its cost.
     - noise row; doc/records/size_ota.txt.
   * - C4
     - boostp's common-mode margin was 48.2 degrees at ff_n40 with its CMO
       pole set by about 15 fF of estimated wiring.
     - minor
     - The common-mode sense tails carry 20 uA each and the CMO diode is
       twice a load device, which raises the CMO pole. With 20 fF added on
       CMO (a copy of the tree with cr_bpc at 30 fF) the margin was
       56.0 degrees at ff_n40 and 60.3 degrees at tt. The whole run of
       commit 3e17b2f (core extracted, without the extra load) gave
       59.5 degrees at ff_n40.
     - boostp_cm_pm row.
   * - C5
     - CMPCK came from VDDD and drove reset PMOS devices whose sources sit at
       VDDA. With VDDA 0.36 V above VDDD each comparator drew 10.1 uA through
       its evaluation at ff and 85 C, and the comparator bench, clocked from
       VDDA, could not show it.
     - minor
     - CMPCK passes the kit level shifter lpflow_lsbuf_lh_isowell_tap_4 into
       VDDA. The comparator bench drives its clock from VDDD through the same
       cell, and the evaluation current fell to 0.40 uA at that crossing
       (doc/failures/comparator-clock-domain.md).
     - Project row cmp_eval_current (at most 2 uA); the crossings record runs
       the comparator with the supplies 0.36 V apart both ways.
   * - C6
     - The kit's MIM mismatch gives a gain spread of about 1 LSB sigma at full
       scale.
     - note
     - Not a row, since a front stage's gain error scales the converter's
       full scale. `make gain-spread` ran 16 fixed-seed mismatch samples of
       benches/gain_error.sp at tt (core extracted, other blocks schematic)
       and gave a gain error at full scale of -0.17 to -0.60 LSB, sigma
       0.10 LSB (doc/records/gain_spread.txt). The kit's model gives each
       12.1 um capacitor a sigma of 0.0047/12.1 = 0.039 %, well under the
       0.23 % that the 1 LSB estimate assumed, so the spread is a tenth of
       it. The samples sit around -0.4 LSB, which is the loop's finite gain
       and the summing nodes' parasitics.
     - doc/records/gain_spread.txt; datasheet section 9.

4. Review of the later work
===========================

The plan's later work (a bootstrapped input switch, the sub-converter of the
first 1.5-bit stage, power-down and the rest of the stage drawn) was reviewed
in the same way before any of it was designed. Each case is covered by the
later work it belongs to. The bootstrapped input switch is built, which closes
S4. The rest is not built yet, and signoff/pending lists each part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Two comparators firing on the held outputs moved the differential
       output by 8 to 14 mV against 0.25 LSB allowed. Fired early in the
       hold, the loop needs about 8.5 ns at ss_85 to recover. Fired at the
       rise of CLK, the kick races the end of the hold.
     - major
     - The comparators decide from the fall of PH2, after the next stage has
       sampled, and their decisions are latched on VDDD. The 3 ns code
       deadline holds for 0.5 mV of overdrive or more, and an unresolved DH
       reads 0 and an unresolved DL reads 1.
     - The sub-converter's kick and code-timing rows at every corner (not
       built yet).
   * - S2
     - Once bias is drawn, the planted bias-tail fault, which narrows a device
       in xschem/bias.sch, no longer reaches the extracted netlist.
     - major
     - The patch changes the layout script and the schematic together, and
       its build line rebuilds both.
     - The faults check after bias is drawn (not drawn yet).
   * - S3
     - With TEST held through power-down, the comparators decide 150 to
       350 ns after PD falls, while the stage is allowed 1 us to wake.
     - major
     - The sequencer stays in reset for 20 clocks after PD falls.
     - A TEST-through-power-down case in the sequencer testbench and in the
       power-down bench (power-down not built yet).
   * - S4
     - A bootstrap capacitor of eight times the boosted node's capacitance
       gives 0.82 VDDA of gate drive at the top of the input range.
     - minor
     - Cb is at least ten times the boosted node's capacitance. The built
       switch (xschem/bootsw.sch) has a 20 x 20 um bootstrap capacitor.
     - Closed. Project rows bootsw_cb (Cb over the boosted node's
       capacitance, from the slope of the gate drive against the input, at
       least 10) and bootsw_ron (on-resistance within 10% of its mean from
       0.6 to 1.1 V) at every corner. The whole run of commit b3c7dcf gave
       Cb/Cp of 31.4 to 38.2, a gate drive of 1.54 V at 1.1 V input at
       ss_n40 (0.95 VDDA), and 1.99% at ss_n40, 2.40% at worst (ss_85).
   * - S5
     - The function bench's twelve levels leave threshold errors from
       -125 to +75 mV (high comparator) unseen.
     - minor
     - Inputs of +-0.031 V and +-0.094 V put held outputs exactly FS/8 either
       side of each threshold.
     - The sub-converter's code row in the function bench (not built yet).

5. Review of the first sign-off
===============================

The signed-off design was read as a designer would, with single-corner runs
on copies: operating points at the range edges, the gain bench over mismatch
samples, the model bench with wrong parameters, a quarter-scale step and the
self-test around the comparator clock. The fixes below are in the design, and
the figures come from the whole ``.ci/run`` named in the README's results
table unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The model's slow share was chosen by bisection so that the model
       settled the slew bench's step as late as the transistors, so the
       agreement row held by construction. With the slew rate three times too
       high it still agreed within 0.2 ns, and on a quarter-scale step it was
       0.66 ns late at ff_n40.
     - major
     - The slow settling component's share and time constant are fitted by
       least squares to the slew bench's waveform, and no parameter is
       chosen to match a settling time. With the slew rate three times too
       high the fit now runs to its bound and stops the bench. Agreement is
       also judged on quarter-scale steps (benches/settle_quarter.sp), which
       the fit never sees (doc/failures/model-settling.md).
     - model_agree and the project row model_agree_quarter (at most 1.5 ns)
       at every corner. The whole run of commit 3df18d8 gave 1.05 and
       1.12 ns at ss_n40, the worst corner of both.
   * - L2
     - In 16 mismatch samples the gain at one end of the range fell to
       73.7 dB at ss_85 and 74.3 dB at fast devices, 1.62 V and 85 C,
       because the sinks, folding sources and boostn's sources kept 14 to
       61 mV above saturation. The gain bench printed no figure for most
       samples, since its 1 mV level check was smaller than their offset.
     - major
     - Every transistor of the core and both boosters keeps at least 100 mV
       above its saturation voltage at the range edges. VCN and VCP come from
       resistor level shifts that track the sinks and folding sources across
       corners, the sinks, folding sources and cascodes are wider, and
       ``make size-ota`` checks every transistor at five conditions
       (doc/failures/core-headroom.md, doc/records/size_ota.txt). The gain
       bench corrects its levels by each sample's own offset
       (doc/failures/gain-bench-mismatch-offset.md).
     - Project rows gain_mismatch (ss_85) and gain_ff_low_supply_hot_mismatch
       (ff_n40 at 1.62 V and 85 C), 16 fixed-seed samples each, at least
       80 dB. The whole run of commit 3df18d8 gave 87.6 and 84.1 dB as the
       lowest samples (core extracted).
   * - L3
     - The comparators sit straight on the held outputs. Both firing moved
       OUTP - OUTN by about 5 mV at tt, still 0.3 mV after 5 ns.
     - major
     - The sub-converter work (section 4, S1).
     - S1's rows (not built yet).
   * - L4
     - boostloop's hand-built network lacked the stage's 0.45 pF output
       capacitor, which costs boostn about 1.6 degrees at ff_n40.
     - minor
     - The capacitor is in benches/boostloop.sp. On the old core it moved
       boostn's margin at ff_n40 from 59.8 to 58.1 degrees (`signoff sim`,
       core extracted).
     - boostn_pm row, 61.4 degrees worst (tt) with the resized core in the
       whole run of commit 3df18d8.
