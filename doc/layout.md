# Drawn gain-boosted core

The three leaves of the gain-boosted core (ota, boostp and boostn) are drawn by one short Magic Tcl script each in layout/, with the kit's device generators. `make layout` writes build/layout/ota.gds, boostp.gds and boostn.gds, and signoff/ota_gb.toml signs them off: DRC in Magic's full rules and the kit's KLayout deck, LVS against build/lvs/{cell}.spice, capacitance extraction and the locked row core_gain on the extracted core. signoff/keen-hold.toml simulates the same extracted leaves in every bench. `make layout-png` draws doc/plots/core_layout.png, a generated picture of the three blocks.

## 1. Floorplan

Every block has PMOS rows in one n-well with an n-tap guard ring, above NMOS rows in a p-tap guard ring. A tap strip lies between neighbouring rows of a region. Each device is drawn as chunks, parallel generator instances with one diffusion each, which share the device's fingers. A row of chunks has a channel of metal2 gate tracks above it and a channel of source and drain tracks below it. Each diffusion strip and each gate bar reaches its track by a metal1 stub and one via. Nets that run in more than one channel are joined by vertical metal3 spines, placed so that the two nets of every differential pair lie mirrored about the block's centre. Dummies are one-finger chunks of their neighbour's shape with every terminal on the rail, which LVS drops. Ports are labelled on their spine, or on their track where a net has no spine.

The matched groups are arranged as follows.

| Block | Devices | Arrangement |
|---|---|---|
| ota | M1, M2 (input pair) | two-dimensional common centroid, ABBA over BAAB, one finger per chunk, a dummy at each row end |
| ota | M4, M5 (folding sources) | ABBA over BAAB in two rows, four chunks per device, dummies at the row ends |
| ota | M10 to M13 (sinks, VBN and CMC) | ABCD over DCBA in two rows, two chunks per device, dummies at the row ends |
| ota | M3 (tail) | two chunks of 17 fingers, dummies at the row ends |
| ota | M6, M7 and M8, M9 (cascodes) | ABBA, two chunks per device, dummies at the row ends |
| boostp, boostn | input pair, tail, sinks, loads | ABBA or AB pairs with dummies at both ends |

## 2. Areas

The areas below are the figures of `signoff run signoff/ota_gb.toml` on the resized core (commit baadea3; extracted layouts, capacitance only).

| Block | Area (um²) | Wiring capacitance (fF) |
|---|---|---|
| ota | 11154 | 1325 |
| boostp | 2411 | 335 |
| boostn | 3017 | 482 |

The channels take most of the area, since every track runs across the whole block.

## 3. Results

The same run passed DRC and LVS on all three blocks (13, 16 and 16 devices), and the planted fault below was caught. The core_gain row, the lowest DC gain of the extracted core over outputs of 0.60 to 1.10 V, gave the following figures.

| Corner | core_gain (dB) |
|---|---|
| tt | 90.49 |
| ss_n40 | 87.81 |
| ss_85 | 83.58 |
| ff_n40 | 93.08 |

The row's limit is 80 dB. The whole run took 44 s of wall time on this machine.

## 4. What the layout forced

No length, finger count or device was changed by the layout, and every device keeps the schematic's W, L and nf. The input pair at L = 0.15 um needs one finger per chunk, so its two rows hold eight chunks of each device (ABBAABBA over BAABBAAB). The generator alternates the gate contacts of neighbouring fingers between top and bottom when L is under 0.26 um, which the channels cannot reach, so such a device must have one chunk for every finger. The scripts refuse any other split.

The gain bench can no longer probe devices by name, because extraction renumbers them. It prints the boosters' load headroom from node voltages instead (doc/failures/gain-bench-device-probes.md).

The bias generator in the gain bench is not drawn. signoff/ota_gb.toml includes it as a plain subcircuit (build/fixture/bias.spice, made by `make fixtures` from the xschem netlist), so that it stays a fixture of the bench rather than a block without a layout.

## 5. Resizing

The device table at the top of each script holds kind, W, L, nf and the three terminals, and the floorplan below it lists the chunks of each row. A new W, L or nf is a table edit and `make layout`. The fingers are shared among the chunks that the floorplan gives a device, so a new nf that leaves fewer fingers than chunks, or a device under L = 0.26 um with more fingers than chunks, stops the script with an error and needs a floorplan edit.

## 6. Planted fault

tests/faults/tail_contact.patch removes the via of the tail's first source strip. Each source strip of the tail reaches the VSSA track through exactly one via of its own, so the finger's source is left open and LVS reports a mismatch. signoff/ota_gb.toml lists it as the fault tail_contact, aimed at lvs:ota.
