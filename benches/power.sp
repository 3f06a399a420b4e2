* ==============================================================================
* power.sp -- average supply power at 20 MS/s, full-scale input
* ==============================================================================

.include fixtures/keen_hold_env.spice

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
ibias   vdda ibias 20u
vclk    clks 0 pulse(0 {vddd} 5n 0.3n 0.3n 24.7n 50n)
rclk    clks clk 100
vtest   test 0 0
vrst    rst_n 0 pwl(0 0 20n 0 20.3n {vddd})

* full-scale differential sine, 1.17 MHz
vinp    inps 0 sin(0.85 0.125 1.171875meg)
vinn    inns 0 sin(0.85 -0.125 1.171875meg)
rinp    inps inp 100
rinn    inns inn 100

.save v(vdda) v(vddd) i(vdda) i(vddd)

.control
tran 0.5n 2u
* IBIAS is drawn from vdda, so it is inside i(vdda)
let supply = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
meas tran average avg supply from=1u to=2u
let power_mw = average*1000
print power_mw
.endc

.end
