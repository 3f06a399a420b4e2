* ==============================================================================
* loop.sp -- main differential loop margin in the hold network
* ==============================================================================

.include fixtures/stage_env.spice

* clock held low: hold phase, Cf around the amplifier, Cs on VCM
vclk    clk 0 0

* ------------------------------------------------------------------------------
* Middlebrook probe at the amplifier outputs, both halves in antiphase
* ------------------------------------------------------------------------------

vprbp   outp op dc 0 ac 0
vprbn   outn on dc 0 ac 0
iprbp   0 outp dc 0 ac 0
iprbn   0 outn dc 0 ac 0

* Tv = -v(driver)/v(load); Ti = -i(driver to load)/i(into load), where each
* probe source carries the driver current with the opposite sign.
.control
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac dec 20 1k 10G
let tv = -(v(op) - v(on))/(v(outp) - v(outn))
wrdata main_tv.txt tv
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0

alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac dec 20 1k 10G
let ti = (i(vprbp) - i(vprbn))/(1 - (i(vprbp) - i(vprbn)))
wrdata main_ti.txt ti
.endc

.end
