* ==============================================================================
* gain_error.sp -- held gain of two levels near full scale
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
* Input: eight zero samples, then +0.24 V and -0.24 V differential
* ------------------------------------------------------------------------------

* The zero samples let the output common mode settle from the operating point.
.param high=0.24 low=-0.24
.func lev(x) {0.85 + x/2}
vinp    inps 0 pwl(0 0.85 391n 0.85 392n {lev(high)} 441n {lev(high)} 442n {lev(low)})
vinn    inns 0 pwl(0 0.85 391n 0.85 392n {lev(-high)} 441n {lev(-high)} 442n {lev(-low)})
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn)

* ------------------------------------------------------------------------------
* Held samples, 0.5 ns before each track phase
* ------------------------------------------------------------------------------

.control
tran 0.5n 506n
let vout = v(outp) - v(outn)
meas tran zero find vout at=404.5n
meas tran held_high find vout at=454.5n
meas tran held_low find vout at=504.5n
let gain = (held_high - held_low)/(0.24 - (-0.24))
let gain_err_pct = (gain/2 - 1)*100
let gain_err_lsb = (gain/2 - 1)*512
let zero_mv = zero*1000
print gain gain_err_pct gain_err_lsb zero_mv
.endc

.end
