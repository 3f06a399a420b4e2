# bootsw: terminal stress and order of the bootstrap phases

## What failed

The first bootstrapped switch was the usual circuit: a bootstrap capacitor
recharged in hold through an NMOS whose gate a cross-coupled doubler lifts,
a PMOS that connects its top plate to the switches' gate in track, a
cascoded NMOS that grounds the gate in hold, and an NMOS that grounds the
bottom plate in hold. In stand-alone ngspice runs of one switch pair with its
clock driver (decks not kept, schematic devices) it met its on-resistance aim,
but not the rule that no two terminals of any device see more than
VDDA + 50 mV during a full-scale sine. The worst cases are listed below.

| Case | Corner | Worst pair | Voltage |
|---|---|---|---|
| bottom plate left floating at the start of track | tt | MPD1 drain to source, bottom plate at -0.35 V | 2.14 V |
| gate grounded through a 2 um cascode at VDDA | ss_n40 | cascode drain to source | 2.06 V |
| CK rising before CKB falls | tt | doubler gate to source | 2.45 V |
| clkinv_4 as the last stage of CK and CKB | ss_n40 | CK 0.15 V above VDDA, MPD1 gate to drain | 1.77 V |

The first whole-stage runs also found the switch still on when PH2 rose: its
gate fell through the input plus 0.5 V 0.14 ns (ff_n40) to 0.25 ns (ss_n40)
after PH2 reached half supply in the clkgen bench, so the input and VCM were
briefly joined through the bottom plates.

## Cause

Each case is an ordering fault between nodes that the bootstrap capacitor
ties together.

- When the top plate is connected to the discharged gate, the gate's charge
  comes out of the capacitor. With nothing holding the bottom plate, the
  whole capacitor moves down instead, and the bottom plate is clamped by
  the junctions below ground.
- A cascode with its gate at VDDA holds its source at VDDA less a threshold
  only while the current it passes is small against its width. Grounding a
  gate that still hangs on the top plate through the connecting PMOS pulls
  the source far lower.
- The doubler's two nodes must never be lifted together, which overlapping
  CK and CKB do.
- A large last inverter on a light load steps its output the wrong way
  through its own gate-drain capacitance before it switches.
- The switch opens only after the level shift into VDDA, the non-overlap of
  CK and CKB and its own turn-off, about 0.6 to 1.3 ns after PH1I falls,
  which took longer than the non-overlap gap.

## Fix

- MBK (gate CK) holds the bottom plate to the input from the start of track,
  and MPD1 turns the connecting PMOS on, so the gate's charge comes from the
  input.
- The cascode MCAS is a 12 um lvt device, six times the 2 um pull-down MOFF,
  so its overdrive stays small while MOFF still turns the switch off inside
  the gap. MCP holds the cascode's source at VDDA in track.
- The bottom plate is grounded by a 0.5 um device, after the gate has
  started to fall, which keeps the gate below the top plate, where MC has its
  n-well. MPU is 0.5 um, since pulling MC's gate up faster kicks the
  switches' gate above the top plate.
- spice/bootck.spice makes CK and CKB with a cross-coupled NOR pair, so they
  are never high together, and ends each with a clkinv_1 that drives both
  switches.
- clkgen takes the signal's sampling phase from PH1E instead of PH1, so it
  falls with the top plates, and the delay cell before PH2 is
  clkdlybuf4s25_1 instead of clkdlybuf4s15_1. The switch now opens after the
  top plates and before PH2. The project row clkgen_boot holds it at 0.1 ns
  or more, and clkgen_lead now times the top plates against the switch's
  actual opening.

## Runs

Benches bootsw_stress (both switches, their driver and the sampling network,
0.25 V peak differential sine at 8.125 MHz, after 250 ns), bootsw_ron and
clkgen, `signoff sim` on the schematic netlists of the circuit of commit f035f01
(the whole CI run of b3c7dcf, same circuit, gave the same figures).

| Corner | stress_mv | well_fwd_mv | ron_flat_pct | cb_cp_ratio | boot_lead_ns | lead_ns |
|---|---|---|---|---|---|---|
| tt | 25.3 | 10.5 | 1.5 | 38.2 | 0.17 | 0.50 |
| ss_n40 | 33.6 | 19.7 | 2.0 | 33.1 | 0.31 | 0.85 |
| ss_85 | 27.8 | 13.4 | 2.4 | 31.4 | 0.27 | 0.78 |
| ff_n40 | 34.8 | 9.2 | 0.9 | 37.8 | 0.13 | 0.34 |

With MOFF at 1 um, boot_lead_ns was 0.07 ns at ff_n40 and 0.10 ns at tt,
which is why it is 2 um. The drains of MPU and MCP, whose wells are on VDDA,
rise up to about 0.14 V above VDDA as CK rises. They are not on the boosted
node and are not in well_fwd_mv.

## Range crossings

`make crossings` on the circuit of commit b3c7dcf (doc/records/crossings.txt,
schematic netlists) met every bootsw row at every crossing, but clkgen_boot
missed at two of them: -0.06 ns with VDDA at 1.62 V and VDDD at 1.98 V
(vdda_low), where the switch's chain in VDDA is slow against clkgen in VDDD,
and 0.07 ns at ff, -40 C with high passives (ff_rc_high). The function and
noise rows at vdda_low were met (0.079 LSB and 212.7 uV).

One attempt at a fix was run and not kept. clkgen took the switches' own CKB
back as the last input of the AND that releases phase 2, in place of PH1IB,
and the delay before PH2 went back to clkdlybuf4s15_1. The switch then opened
0.48 to 1.32 ns ahead of PH2 at the four corners and the crossings run
(clkgen bench, `signoff sim`), but PH2 rose 2.23 ns after PH1 fell at ss_n40
and 2.02 ns at ss_85, against the 1.5 ns of clkgen_gap_max, because the level
shift and the non-overlap of CK and CKB now sit in front of phase 2 as well.
A handshake needs a faster path from PH1I to CKB first. The misses stand in
signoff/pending.
