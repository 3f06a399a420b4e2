# Core layout: devices too far from a tap

## What failed

The first OTA layout passed LVS but failed Magic's latch-up rules: 68 NMOS
diffusions lay more than 15 um from a p-tap (LU.2) and 20 PMOS diffusions more
than 15 um from an n-tap (LU.3). Each region had a guard ring only, and the
middle rows of a region with three to six device rows and their channels were
too far from it. The two boosters passed, being smaller.

## Cause

The rows are separated by their metal2 channels, so a region is 40 to 55 um
tall and a ring alone cannot reach its centre.

## Fix

Every script draws a tap strip (diffusion, contacts and local interconnect)
between neighbouring rows of a region, joined to the ring at both ends. The
strip carries no metal1, so the first-metal stubs cross it freely. All three
blocks are now clean in Magic's full rules and the kit's KLayout deck.

The figures come from `signoff run signoff/ota_gb.toml --only drc,lvs` on
the layouts as first drawn.
