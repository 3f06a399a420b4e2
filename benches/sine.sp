* ==============================================================================
* sine.sp -- coherent full-scale sine near Nyquist at 20 MS/s
* ==============================================================================

.include fixtures/keen_hold_env.spice

* ------------------------------------------------------------------------------
* Supplies, bias and clock
* ------------------------------------------------------------------------------

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
ibias   vdda ibias 20u
vclk    clks 0 pulse(0 {vddd} 5n 0.3n 0.3n 24.7n 50n)
rclk    clks clk 100
vtest   test 0 0
vrst    rst_n 0 pwl(0 0 20n 0 20.3n {vddd})

* ------------------------------------------------------------------------------
* Input: 13 cycles in 32 periods, 0.25 V peak differential
* ------------------------------------------------------------------------------

* 8.125 MHz, so the held output is 0.5 V peak. The sine starts at its zero
* crossing from the operating point, and the first six held samples, in which
* the output common mode settles, are not recorded.
vinp    inps 0 sin(0.85 0.125 8.125meg)
vinn    inns 0 sin(0.85 -0.125 8.125meg)
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn) v(inps) v(inns) v(vddd) v(xdut.xstage.ph1e) v(xdut.xstage.ph2)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* KLU halves the run time. The trtol of 1 that the sequencer's event bridges
* impose must stay, since 7 leaves a floor of about 63 dB of numerical noise
* in the held samples. A 1 ns step limit costs under 1 dB against 0.5 ns.
.option klu

.control
tran 0.5n 1906n 0 1n
let vout = v(outp) - v(outn)
let vin = v(inps) - v(inns)
let ph1e = v(xdut.xstage.ph1e)/vecmax(v(vddd))
let ph2 = v(xdut.xstage.ph2)/vecmax(v(vddd))
set wr_singlescale
set wr_vecnames
wrdata sine.txt vout vin ph1e ph2
.endc

.end
