# clkgen: long gap before the track phase

## What failed

The gap from the fall of PH2 to the rise of PH1 was 1.81 ns at ss_85, against at most 1.5 ns. The gap at the other edge (PH1 fall to PH2 rise) was 1.12 ns, so only the rising edge of PH1 missed.

## Cause

PH1E had to fall before PH1, so the first cut stretched the fall of PH1 with an OR gate of the early phase and its delayed copy. That OR gate and its weak output sat in the path from PH2 off to PH1 on as well, and added about 0.45 ns at tt and 0.7 ns at ss_85 to the rising gap only.

## Fix

The delay now stretches the track request itself. PH1E and PH1 are each the AND of a track request with the delayed PH2-off signal, PH1E with the plain request and PH1 with the stretched one. Both rise together on PH2-off, and only the falling edge of PH1 waits for the delay line.

## Run

Bench clkgen at ss_85, schematic. After the fix the gaps are 1.12 ns and 1.15 ns at ss_85, 0.54 ns and 0.57 ns at ff_n40.
