# Drawn gain-boosted core

The three leaves of the gain-boosted core (ota, boostp and boostn) are drawn by one short Magic Tcl script each in layout/, with the kit's device generators. The scripts source layout/draw.tcl, which holds the drawing procedures they share: shapes and vias, kit devices, the finger split, chunks, the strap, guard rings, tap strips, tracks, spines and pins. It places and routes nothing by itself, and every script keeps its own device table, floorplan, channels, spines and ports. `make layout` writes build/layout/ota.gds, boostp.gds and boostn.gds, and signoff/ota_gb.toml signs them off: DRC in Magic's full rules and the kit's KLayout deck, LVS against build/lvs/{cell}.spice, capacitance extraction and the locked row core_gain on the extracted core. signoff/keen-hold.toml simulates the same extracted leaves in every bench. `make layout-png` draws doc/plots/core_layout.png, a generated picture of the three blocks.

## 1. Floorplan

Every block has PMOS rows in one n-well with an n-tap guard ring, above NMOS rows in a p-tap guard ring. A tap strip lies between neighbouring rows of a region. Each device is drawn as chunks, parallel generator instances with one diffusion each, which share the device's fingers. A row of chunks has a channel of metal2 gate tracks above it and a channel of source and drain tracks below it. Each diffusion strip and each gate bar reaches its track by a metal1 stub and one via. Nets that run in more than one channel are joined by vertical metal3 spines, placed so that the two nets of every differential pair lie mirrored about the block's centre. Dummies are one-finger chunks of a named device's shape with every terminal on the rail, which LVS drops. Ports are labelled on their spine, or on their track where a net has no spine.

A rail track in its own region crosses the block and is tied to the guard ring at both ends. Every other track ends just past its outermost via or its spine, so a signal net carries metal2 only where its own devices and spine are.

The matched groups are arranged as follows. Every group has a dummy at each end, and the fingers per chunk are those of the present device tables. Every device with its gate on VBP, and the ota tail, has fingers of 4 um, and every device with its gate on VBN or CMC has fingers of 3 um.

| Block | Devices | Arrangement | Fingers per chunk |
|---|---|---|---|
| ota | M1, M2 (input pair) | two-dimensional common centroid, ABBAABBA over BAABBAAB | 1 |
| ota | M4, M5 (folding sources) | ABBA over BAAB, twice, in four rows | 15 |
| ota | M6, M7 (PMOS cascodes) | ABBA | 18 |
| ota | M8, M9 (NMOS cascodes) | ABBA | 5 |
| ota | M10, M11 (VBN sinks) and M12, M13 (CMC sinks) | ABCD over DCBA in two rows | 7 (M10, M11), 6 (M12, M13) |
| ota | M3 (tail) | three chunks | 10, 9, 10 |
| boostp | M2, M3 (input pair) | ABBA, with a tail chunk on each side | 1 |
| boostp | M4, M5 (folding sinks) | ABA over BAB | 1 |
| boostp | M14, M15 (CM detector tails) | one chunk on each side of M4 and M5, crossed between the rows | 1 |
| boostp | M8, M9 (loads) | ABBA | 1 |
| boostp | M6, M7 (cascodes) | AB | 1 |
| boostn | M2, M3 (input pair) | ABBA, with a tail chunk on each side | 4 |
| boostn | M4, M5 (folding sources) | ABABA over BABAB | 2, 3, 1, 3, 2 |
| boostn | M14, M15 (CM detector tails) | one chunk on each side of M4 and M5, crossed between the rows | 5 |
| boostn | M6, M7 (cascodes) | ABBA | 2 |
| boostn | M8, M9 (loads, L = 2 um) | ABBA | 1 |
| boostp, boostn | M10 to M13 | one row as M10 M11 M13 M12, each pair mirrored about the group's centre | 1 in boostp, 4 in boostn |
| boostp, boostn | M1 (tail) | two chunks, one on each side of the input pair | 6 in boostp, 2 in boostn |

A row entry such as `M4:2` fixes a chunk at two fingers. The free chunks of a device share the fingers that remain, the earlier ones in row order taking the odd fingers. An odd finger count cannot be split into an ABBA row that mirrors about its centre, so the three odd counts are drawn as follows. The folding pairs of the boosters (3 fingers in boostp, 11 in boostn) lie in two rows, each of which mirrors about the block's centre. The centroids of the two devices coincide across each row, and the rows differ by one finger of each device. The ota tail has fixed counts of 10, 9 and 10, so its row mirrors about the centre as well. The CM detector tails of both boosters take the two ends of the folding rows, M14 at the top left and the bottom right and M15 at the other two corners, so their centroids meet at the centre too.

## 2. Areas and wiring

The figures below come from `signoff run signoff/ota_gb.toml -j 2` at commit cb72d1f (extracted layouts, capacitance only). boostn's loads and common-mode diode were then lengthened to L = 2 um (commit 3df18d8), and the whole `.ci/run` of that commit gave the same areas and 402 fF of wiring for boostn.

| Block | Size (um) | Area (um²) | Wiring capacitance (fF) |
|---|---|---|---|
| ota | 68.8 x 134.4 | 9243 | 1236 |
| boostp | 35.2 x 67.8 | 2383 | 230 |
| boostn | 40.4 x 66.8 | 2697 | 392 |

The wiring capacitance of the nodes that set the settling is listed below, summed over every extracted capacitor on the net (to the rails and to other nets) in the same run. A node that runs between blocks is given in each block.

| Node | ota (fF) | Booster (fF) | Largest parts in ota |
|---|---|---|---|
| SPP, SPN | 218.1, 216.5 | 6.0, 4.7 (boostn) | VDDA 88 to 94, OUTP/OUTN 44 to 45, VBP 23 to 24, SPN/SPP 17, TAIL 15 |
| OUTP, OUTN | 85.3, 82.9 | | SPP/SPN 44 to 45, GPP/GPN 13 |
| SNP, SNN | 39.7, 39.3 | 2.6, 2.1 (boostp) | VSSA 14 to 17, OUTP/OUTN 8 to 9, SNN/SNP 4 |
| GPP, GPN | 38.7, 38.8 | 13.8, 15.2 (boostn) | SPP/SPN 14 to 15, OUTP/OUTN 13 |
| GNP, GNN | 8.9, 8.4 | 8.9, 9.7 (boostp) | VSSA 2 to 3, OUTP/OUTN 2 to 3 |

The folding nodes dominate. Their capacitance to VDDA is the metal over the n-well of about 84 drain and source strips a side (64 of the folding source, 20 of the cascode) and of five strip channels. Their coupling to the outputs was not split further, but by length it lies mostly along the 10 um strips of the PMOS cascodes. The sinks now fill two rows of about 41 um, so SNP and SNN carry a third less wiring than at the earlier finger counts. The block is as wide as the cascode row (about 65 um), and the folding rows (about 56 um) and the rows below leave their sides empty, so the channels still take most of the area.

## 3. Results

The run above passed DRC and LVS on all three blocks (13, 16 and 16 devices), and the planted fault below was caught. The core_gain row, the lowest DC gain of the extracted core over outputs of 0.60 to 1.10 V, gave the following figures.

| Corner | core_gain (dB), cb72d1f | core_gain (dB), 3df18d8 |
|---|---|---|
| tt | 94.17 | 96.09 |
| ss_n40 | 93.27 | 95.94 |
| ss_85 | 88.90 | 91.39 |
| ff_n40 | 95.60 | 96.88 |

The row's limit is 80 dB. The second column is from the whole `.ci/run` of commit 3df18d8, with boostn's longer loads. The sign-off run at cb72d1f took 98 s of wall time on this machine. The extracted ota holds 451 transistors (429 fingers and 22 dummies), against 802 fingers and the same dummies at the earlier finger counts.

The whole circuit was then simulated with this extracted core at commit cb72d1f, every other block from its schematic, in the runs below. No other bench or corner was run with this drawing, and the loop bench was not rerun.

| Command | Result | Wall time |
|---|---|---|
| `signoff sim signoff/keen-hold.toml settle --corner ss_85 -j 2` | settle_ns = 17.22, tail 0.014 % | 176 s |
| `signoff sim signoff/keen-hold.toml offset --corner tt --samples 0 -j 1` | offset_mv = -0.003 | 63 s |

## 4. What the layout forced

No length, finger count or device was changed by the layout, and every device keeps the schematic's W, L and nf. The input pair at L = 0.15 um needs one finger per chunk, so its two rows hold eight chunks of each device (ABBAABBA over BAABBAAB). The generator alternates the gate contacts of neighbouring fingers between top and bottom when L is under 0.26 um, which the channels cannot reach, so such a device must have one chunk for every finger. The finger split in layout/draw.tcl refuses any other.

The folding sources have 120 fingers of 4 um a device, which fill four rows of about 56 um at 15 fingers a chunk. Every one of the four rows holds a strip channel with SPP and SPN, and these channels give the folding nodes most of their wiring. Two rows of 30 fingers a chunk were also drawn and extracted with `signoff extract`. They gave a block of 106.7 x 114.6 um (12228 um², a third more) and only 6 to 7 fF less on SPP and SPN (211.7 and 209.3 fF), so the four rows were kept.

At the earlier finger counts (240 fingers of 2 um in each folding source), tracks that crossed the whole block gave 320 fF on SPP and SPN and settle_ns = 18.88 at ss_85 (commit ce4eb98), and tracks that end at their last via gave 257 fF and 17.91 ns (commit d810135).

The gain bench can no longer probe devices by name, because extraction renumbers them. It prints the boosters' load headroom from node voltages instead (doc/failures/gain-bench-device-probes.md).

The bias generator in the gain bench is not drawn. signoff/ota_gb.toml includes it as a plain subcircuit (build/fixture/bias.spice, made by `make fixtures` from the xschem netlist), so that it stays a fixture of the bench rather than a block without a layout.

## 5. Resizing

The device table at the top of each script holds kind, W, L, nf and the three terminals, and the floorplan below it lists the chunks of each row. A new W, L or nf is an edit of that table and `make layout`, and the chunks, channels, spines and guard rings follow. The fingers are shared among the chunks that the floorplan gives a device, so a new nf that leaves fewer fingers than chunks, that no longer matches a row's fixed counts, or that leaves a device under L = 0.26 um with more fingers than chunks, stops the script with an error and needs a floorplan edit. In ota this means that a new nf for the input pair needs new rows, that a new nf for the tail needs new fixed counts, and that the cascodes, sinks and folding sources can grow in W, nf or L as table edits as long as L stays at 0.26 um or above. The fixed counts of M4 and M5 in boostn change with their nf in the same way.

## 6. Planted fault

tests/faults/tail_contact.patch leaves the via off the tail's first source strip. Each source strip of the tail reaches the VSSA track through exactly one via of its own, so the finger's source is left open and LVS reports a mismatch. signoff/ota_gb.toml lists it as the fault tail_contact, aimed at lvs:ota.
