* ==============================================================================
* startup.sp -- supplies ramped from zero with the clock running
* ==============================================================================

.include fixtures/keen_hold_env.spice

* ------------------------------------------------------------------------------
* Supplies and bias ramp together in 200 ns
* ------------------------------------------------------------------------------

vdda    vdda 0 pwl(0 0 200n {vdd})
vddd    vddd 0 pwl(0 0 200n {vddd})
ibias   vdda ibias pwl(0 0 200n 20u)
vclk    clks 0 pulse(0 {vddd} 5n 0.3n 0.3n 24.7n 50n)
rclk    clks clk 100
vtest   test 0 0
vrst    rst_n 0 pwl(0 0 300n 0 300.3n {vddd})

* constant +0.2 V differential input, held output +0.4 V
vinp    inps 0 0.95
vinn    inns 0 0.75
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn) v(vddd) v(xdut.xstage.ph2)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The sequencer's event bridges make ngspice cut trtol to 1, which nearly
* doubles the time points. With a constant input every period repeats the
* same switching, so the default of 7 moves the settled samples together, by
* under 0.1 LSB (a sine input needs trtol 1, see sine.sp). The run ends six
* samples after 2000 ns, so a start-up at the row's limit is still confirmed.
.option klu xtrtol=7

.control
tran 0.5n 2260n 0 1n uic
let vout = v(outp) - v(outn)
let ph2 = v(xdut.xstage.ph2)/vecmax(v(vddd))
set wr_singlescale
set wr_vecnames
wrdata startup.txt vout ph2
.endc

.end
