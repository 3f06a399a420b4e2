noise_parts -- noise contributions of the track and hold networks
* ==============================================================================
* noise_parts.sp -- noise contributions of the track and hold networks
* ==============================================================================
* The deck repeats benches/noise.sp with one summary per frequency point, so
* that every device's spectral density can be written out and integrated.

.include ../../benches/fixtures/stage_env.spice

* KLU gives wrong noise sums in this ngspice
.options sparse

.param track=1
vclk    clk 0 {track*vddd}

bsample sample 0 v = v(xstage.csbp) - v(sump) - v(xstage.csbn) + v(sumn)

vprbp   outp op 0
vprbn   outn on 0

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Track
* ------------------------------------------------------------------------------

alter @vinp[acmag] = 1
noise v(sample) vinp dec 20 1k 10g 1
setplot noise1
wrdata track_parts.txt all
setplot noise2
print onoise_total

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

alterparam track=0
reset
alter @vtapcm[acmag] = 1
noise v(outp, outn) vtapcm dec 20 1k 10g 1
setplot noise3
wrdata hold_parts.txt all
setplot noise4
print onoise_total
.endc

.end
