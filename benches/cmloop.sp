* ==============================================================================
* cmloop.sp -- common-mode loop margin in the hold and track networks
* ==============================================================================

.include fixtures/stage_env.spice

* The clock level selects the network: low for hold, high for track
.param track=0
vclk    clk 0 {track*vddd}

* ------------------------------------------------------------------------------
* Middlebrook probe at the amplifier outputs, both halves in phase
* ------------------------------------------------------------------------------

vprbp   outp op dc 0 ac 0
vprbn   outn on dc 0 ac 0
iprbp   0 outp dc 0 ac 0
iprbn   0 outn dc 0 ac 0

.control
* pass 0 is the hold network, pass 1 the track network
foreach phase 0 1
  if $phase = 1
    alterparam track=1
    reset
  end
  alter @vprbp[acmag] = 0.5
  alter @vprbn[acmag] = 0.5
  ac dec 20 1k 10G
  let tv = -(v(op) + v(on))/(v(outp) + v(outn))
  wrdata cm{$phase}_tv.txt tv
  alter @vprbp[acmag] = 0
  alter @vprbn[acmag] = 0

  alter @iprbp[acmag] = 0.5
  alter @iprbn[acmag] = 0.5
  ac dec 20 1k 10G
  let ti = (i(vprbp) + i(vprbn))/(1 - (i(vprbp) + i(vprbn)))
  wrdata cm{$phase}_ti.txt ti
  alter @iprbp[acmag] = 0
  alter @iprbn[acmag] = 0
end
.endc

.end
