* ==============================================================================
* selftest.sp -- self-test run with the sequencer, TEST raised at 100 ns
* ==============================================================================

.include fixtures/keen_hold_env.spice

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
ibias   vdda ibias 20u
vclk    clks 0 pulse(0 {vddd} 5n 0.3n 0.3n 24.7n 50n)
rclk    clks clk 100
vrst    rst_n 0 pwl(0 0 20n 0 20.3n {vddd})
vtests  tests 0 pwl(0 0 100n 0 100.3n {vddd})
rtest   tests test 100

* normal input left at a large level, so a selector fault shows
vinp    inps 0 0.95
vinn    inns 0 0.75
rinp    inps inp 100
rinn    inns inn 100

.save v(clk) v(test) v(xdut.holdx) v(sout) v(done) v(pass) v(outp) v(outn) v(vddd)

.option klu

.control
tran 0.5n 1000n
let supply = v(vddd)
let clk = v(clk)/supply
let test = v(test)/supply
let holdx = v(xdut.holdx)/supply
let sout = v(sout)/supply
let done = v(done)/supply
let pass = v(pass)/supply
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata selftest.txt clk test holdx sout done pass vout
.endc

.end
