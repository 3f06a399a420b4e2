# Drawn gain-boosted core

The three leaves of the gain-boosted core (ota, boostp and boostn) are drawn by one short Magic Tcl script each in layout/, with the kit's device generators. The scripts source layout/draw.tcl, which holds the drawing procedures they share: shapes and vias, kit devices, the finger split, chunks, the strap, guard rings, tap strips, tracks, spines and pins. It places and routes nothing by itself, and every script keeps its own device table, floorplan, channels, spines and ports. `make layout` writes build/layout/ota.gds, boostp.gds and boostn.gds, and signoff/ota_gb.toml signs them off: DRC in Magic's full rules and the kit's KLayout deck, LVS against build/lvs/{cell}.spice, capacitance extraction and the locked row core_gain on the extracted core. signoff/keen-hold.toml simulates the same extracted leaves in every bench. `make layout-png` draws doc/plots/core_layout.png, a generated picture of the three blocks.

## 1. Floorplan

Every block has PMOS rows in one n-well with an n-tap guard ring, above NMOS rows in a p-tap guard ring. A tap strip lies between neighbouring rows of a region. Each device is drawn as chunks, parallel generator instances with one diffusion each, which share the device's fingers. A row of chunks has a channel of metal2 gate tracks above it and a channel of source and drain tracks below it. Each diffusion strip and each gate bar reaches its track by a metal1 stub and one via. Nets that run in more than one channel are joined by vertical metal3 spines, placed so that the two nets of every differential pair lie mirrored about the block's centre. Dummies are one-finger chunks of a named device's shape with every terminal on the rail, which LVS drops. Ports are labelled on their spine, or on their track where a net has no spine.

The matched groups are arranged as follows. Every group has a dummy at each end, and the fingers per chunk are those that the present device tables give.

| Block | Devices | Arrangement | Fingers per chunk |
|---|---|---|---|
| ota | M1, M2 (input pair) | two-dimensional common centroid, ABBAABBA over BAABBAAB | 1 |
| ota | M4, M5 (folding sources) | ABBA over BAAB in two rows | 30 |
| ota | M6, M7 (PMOS cascodes) | ABBA | 12 |
| ota | M8, M9 (NMOS cascodes) | ABBA | 4 |
| ota | M10, M11 (VBN sinks) and M12, M13 (CMC sinks) | ABCD over DCBA in two rows | 7 (M10, M11), 6 (M12, M13) |
| ota | M3 (tail) | two chunks | 29 |
| boostp, boostn | M2, M3 (input pair) | ABBA | 1 in boostp, 4 in boostn |
| boostp, boostn | M4, M5 | ABBA | 2 then 1 in boostp, 6 then 5 in boostn |
| boostp | M8, M9 | ABBA | 1 |
| boostn | M8, M9 | AB | 1 |
| boostp, boostn | M6, M7 and M14, M15 | AB | 1 and 2 in boostp, 2 and 12 in boostn |
| boostp, boostn | M10 to M13 | one row as M10 M11 M13 M12, each pair mirrored about the group's centre | 1 in boostp, 4 in boostn |
| boostp, boostn | M1 (tail) | two chunks | 6 in boostp, 2 in boostn |

When a device's fingers do not divide equally, its earlier chunks in row order take one more. The ABBA rows of M4 and M5 in both boosters therefore hold the larger chunks on the left (2, 2, 1, 1 in boostp), so the centroids of the two devices are a fraction of a chunk apart.

## 2. Areas

The areas below are the figures of `signoff run signoff/ota_gb.toml -j 2` at commit d91abe8 (extracted layouts, capacitance only).

| Block | Area (um²) | Wiring capacitance (fF) |
|---|---|---|
| ota | 11154 | 1326 |
| boostp | 2411 | 335 |
| boostn | 3017 | 482 |

The channels take most of the area, since every track runs across the whole block.

## 3. Results

The same run passed DRC and LVS on all three blocks (13, 16 and 16 devices), and the planted fault below was caught. The core_gain row, the lowest DC gain of the extracted core over outputs of 0.60 to 1.10 V, gave the following figures.

| Corner | core_gain (dB) |
|---|---|
| tt | 90.50 |
| ss_n40 | 87.85 |
| ss_85 | 83.63 |
| ff_n40 | 93.09 |

The row's limit is 80 dB. The whole run took 74 s of wall time on this machine.

## 4. What the layout forced

No length, finger count or device was changed by the layout, and every device keeps the schematic's W, L and nf. The input pair at L = 0.15 um needs one finger per chunk, so its two rows hold eight chunks of each device (ABBAABBA over BAABBAAB). The generator alternates the gate contacts of neighbouring fingers between top and bottom when L is under 0.26 um, which the channels cannot reach, so such a device must have one chunk for every finger. The finger split in layout/draw.tcl refuses any other.

The gain bench can no longer probe devices by name, because extraction renumbers them. It prints the boosters' load headroom from node voltages instead (doc/failures/gain-bench-device-probes.md).

The bias generator in the gain bench is not drawn. signoff/ota_gb.toml includes it as a plain subcircuit (build/fixture/bias.spice, made by `make fixtures` from the xschem netlist), so that it stays a fixture of the bench rather than a block without a layout.

## 5. Resizing

The device table at the top of each script holds kind, W, L, nf and the three terminals, and the floorplan below it lists the chunks of each row. A new W, L or nf is an edit of that table and `make layout`, and the chunks, channels, spines and guard rings follow. The fingers are shared among the chunks that the floorplan gives a device, so a new nf that leaves fewer fingers than chunks, or a device under L = 0.26 um with more fingers than chunks, stops the script with an error and needs a floorplan edit. In ota this means that a new nf for the input pair needs new rows, and that the cascodes, sinks and folding sources can grow in W, nf or L as table edits as long as L stays at 0.26 um or above. Scratch copies of ota at commit d91abe8 passed DRC and LVS, with the LVS netlist edited to match, for M8 and M9 at 96/1 with 8 fingers and at 96/0.5 with 16, M10 to M13 at L = 2, M4 and M5 at L = 0.35 and 1, and the tail at 57 fingers. They were not simulated.

## 6. Planted fault

tests/faults/tail_contact.patch leaves the via off the tail's first source strip. Each source strip of the tail reaches the VSSA track through exactly one via of its own, so the finger's source is left open and LVS reports a mismatch. signoff/ota_gb.toml lists it as the fault tail_contact, aimed at lvs:ota.
