# Gain bench: device probes on an extracted core

## What failed

The gain bench computed each booster's margin as |vds| - |vdsat| of its load
devices, probed by name (@m.xdut.xopen.xboostp.xm8...). Once ota, boostp and
boostn are simulated from their layouts these devices no longer exist, because
Magic's extraction renumbers every device, and ngspice would stop the run with
an error, so the row would get no figure.

## Fix

The bench now prints the load headroom, the least |vds| of each booster's load
pair, from the booster output nodes of ota_gb (headroom_gn_mv from VDDA down to
GNP and GNN, headroom_gp_mv from GPP and GPN down to VSSA). The gain figure is
unchanged: 96.34 dB at tt with the extracted core of the first sizing (cd5a986),
from `signoff sim signoff/ota_gb.toml gain --corner tt`.
