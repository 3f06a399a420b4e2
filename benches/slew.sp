* ==============================================================================
* slew.sp -- differential slew of the amplifier in the hold network
* ==============================================================================

.include fixtures/stage_env.spice

* clock held low: hold phase, Cf around the amplifier, Cs on VCM
vclk    clk 0 0
vprbp   outp op 0
vprbn   outn on 0

* 75 fC into each summing node, the charge that a 0.5 V differential
* full-scale step leaves for Cf to take at the start of a hold
iinjp   0 sump pulse(0 1.5m 5n 10p 10p 40p 1)
iinjn   sumn 0 pulse(0 1.5m 5n 10p 10p 40p 1)

.save v(outp) v(outn)

* The 1 GH fixtures, the bootstrap capacitors' among them, stall a transient
* at its first step, and 10 kH still stalled one slow operating point. At
* 100 H they stay open over the run, where 1 H let the summing nodes drift
* 0.2 mV. The run is long enough for a step that slews at a quarter of the
* usual rate.
.control
alter lfixp = 100
alter lfixn = 100
alter lfixc = 100
alter lbtp = 100
alter lbtn = 100
tran 10p 60n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata slew.txt vout
.endc

.end
