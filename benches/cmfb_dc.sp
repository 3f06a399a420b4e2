cmfb settled control level with held outputs
* ==============================================================================
* cmfb_dc.sp -- switched-capacitor CMFB charge bookkeeping
* ==============================================================================

.param vocm = 0.90
.param vdiff = 0.20
.param vcm_level = 0.85
.param vbcm_level = 0.70

* ------------------------------------------------------------------------------
* Supplies, references and held outputs
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vcm   vcm_src  0 {vcm_level}
rvcm  vcm_src  vcm 100
vbcm  vbcm_src 0 {vbcm_level}
rvbcm vbcm_src vbcm 100
voutp outp_src 0 {vocm + vdiff/2}
routp outp_src outp 1k
voutn outn_src 0 {vocm - vdiff/2}
routn outn_src outn 1k

* ------------------------------------------------------------------------------
* Two phases at 20 MHz with 1 ns of non-overlap
* ------------------------------------------------------------------------------
vph1  ph1_src  0 pulse(0 {vddd} 1n 0.3n 0.3n 23.4n 50n)
vph1b ph1b_src 0 pulse({vddd} 0 1n 0.3n 0.3n 23.4n 50n)
vph2  ph2_src  0 pulse(0 {vddd} 26n 0.3n 0.3n 23.4n 50n)
vph2b ph2b_src 0 pulse({vddd} 0 26n 0.3n 0.3n 23.4n 50n)
rph1  ph1_src  ph1  100
rph1b ph1b_src ph1b 100
rph2  ph2_src  ph2  100
rph2b ph2b_src ph2b 100

* ------------------------------------------------------------------------------
* Block and its load
* ------------------------------------------------------------------------------
xdut outp outn vcm vbcm cmc ph1 ph1b ph2 ph2b vdda 0 cmfb

* gates of the CMC-steered sinks, about 200 fF
xsink1 0 cmc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xsink2 0 cmc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1

.save v(cmc)
.tran 0.1n 4u

* ------------------------------------------------------------------------------
* Settled level, last two periods
* ------------------------------------------------------------------------------
.meas tran cmc_last avg v(cmc) from=3.95u to=4.00u
.meas tran cmc_prev avg v(cmc) from=3.90u to=3.95u
.meas tran cmc_hi   max v(cmc) from=3.95u to=4.00u
.meas tran cmc_lo   min v(cmc) from=3.95u to=4.00u
.meas tran cmc_err_mv    param='(cmc_last - (vbcm_level + vocm - vcm_level)) * 1e3'
.meas tran cmc_drift_mv  param='(cmc_last - cmc_prev) * 1e3'
.meas tran cmc_ripple_mv param='(cmc_hi - cmc_lo) * 1e3'

.end
