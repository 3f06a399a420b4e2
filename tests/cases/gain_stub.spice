* ==============================================================================
* gain_stub.spice -- behavioural stand-ins for the gain bench's cells
* ==============================================================================

.param vdd           = 1.8
.param stub_gain     = 1e4
.param stub_offset   = 0
.param stub_curve    = 0
.param stub_cm_slope = 0
.param stub_limit    = 100
.param stub_cm_shift = 0

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* vod = u + stub_curve*u^2, with u the gain times the input plus offset, so
* the small-signal gain rises toward one end of the range and falls toward the
* other. stub_cm_slope tilts the gain with vcm, and vod saturates softly at
* stub_limit. The output common mode follows the bench's own vcm, moved by
* stub_cm_shift, under a weak CMC control that takes out half the shift. A
* strong control would drive the fixture's clamps from rail to rail on every
* Newton step.
.subckt ota_gb VDDA VSSA INP INN OUTP OUTN CMC VBT VBN VBP VCN VCP
bu   u    0 v = 'stub_gain*(1 + stub_cm_slope*(vcm - 0.85))*(v(inp) - v(inn) + stub_offset)'
bd   d    0 v = 'stub_limit*tanh((v(u) + stub_curve*v(u)*v(u))/stub_limit)'
bc   c    0 v = 'vcm + stub_cm_shift - 0.01*(v(cmc) - 0.5)'
bp   outp 0 v = 'v(c) + 0.5*v(d)'
bn   outn 0 v = 'v(c) - 0.5*v(d)'

* booster outputs that the gain bench probes
vgnp gnp  0 1.1
vgnn gnn  0 1.1
vgpp gpp  0 0.7
vgpn gpn  0 0.7
.ends ota_gb

* ------------------------------------------------------------------------------
* Bias and capacitors
* ------------------------------------------------------------------------------

.subckt bias VDDA VSSA IBIAS VBT VBN VBP VCN VCP VBCM VCMI
rin  IBIAS VSSA 10k
vbt  VBT   VSSA 0.5
vbn  VBN   VSSA 0.6
vbp  VBP   VSSA 1.2
vcn  VCN   VSSA 0.9
vcp  VCP   VSSA 0.8
vbcm VBCM  VSSA 0.5
vcmi VCMI  VSSA 0.6
.ends bias

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
c0 c0 c1 {2f*W*L*MF}
.ends sky130_fd_pr__cap_mim_m3_1
