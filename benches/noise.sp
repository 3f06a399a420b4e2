* ==============================================================================
* noise.sp -- sampled noise estimate from the track and hold networks
* ==============================================================================

.include fixtures/stage_env.spice

* KLU gives wrong noise sums in this ngspice
.options sparse

.param track=1
vclk    clk 0 {track*vddd}

* Differential voltage across the sampling capacitors, an observer only
bsample sample 0 v = v(xstage.csbp) - v(sump) - v(xstage.csbn) + v(sumn)

* The probe positions of the loop benches are shorted here
vprbp   outp op 0
vprbn   outn on 0

* ------------------------------------------------------------------------------
* Track: charge left on Cs and Cf when the top plates open
* ------------------------------------------------------------------------------

.control
alter @vinp[acmag] = 1
noise v(sample) vinp dec 20 1k 10g
setplot noise2
let track_v = onoise_total
set track_v = "$&track_v"

* ------------------------------------------------------------------------------
* Hold: amplifier noise at the output, referred to the input by the gain of 2
* ------------------------------------------------------------------------------

alterparam track=0
reset
alter @vtapcm[acmag] = 1
noise v(outp, outn) vtapcm dec 20 1k 10g
setplot noise4
let hold_v = onoise_total/2
let track_v = $track_v

let track_uv = track_v*1e6
let hold_uv = hold_v*1e6
let noise_uv = sqrt(track_v^2 + hold_v^2)*1e6
print track_uv hold_uv noise_uv
.endc

.end
