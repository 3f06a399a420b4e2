* ==============================================================================
* power.sp -- average supply power and currents at 20 MS/s
* ==============================================================================

.include fixtures/keen_hold_env.spice

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
vibias  vdda ibsup 0
ibias   ibsup ibias 20u
vclk    clks 0 pulse(0 {vddd} 5n 0.3n 0.3n 24.7n 50n)
rclk    clks clk 100
vtest   test 0 0
vrst    rst_n 0 pwl(0 0 20n 0 20.3n {vddd})

* full-scale differential sine, 1.17 MHz
vinp    inps 0 sin(0.85 0.125 1.171875meg)
vinn    inns 0 sin(0.85 -0.125 1.171875meg)
rinp    inps inp 100
rinn    inns inn 100

.save v(vdda) v(vddd) i(vdda) i(vddd) i(vibias) v(ibias)

.option klu

.control
tran 0.5n 2u
* IBIAS is drawn from vdda, so it is inside i(vdda)
let supply = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
meas tran average avg supply from=1u to=2u
let power_mw = average*1000
print power_mw

* supply currents, with the bias current taken out of VDDA through vibias
let analog = -i(vdda) - i(vibias)
let digital = -i(vddd)
meas tran analog_avg avg analog from=1u to=2u
meas tran digital_avg avg digital from=1u to=2u
meas tran bias_avg avg i(vibias) from=1u to=2u
meas tran pin_avg avg v(ibias) from=1u to=2u
let ivdda_ua = analog_avg*1e6
let ivddd_ua = digital_avg*1e6
let ibias_ua = bias_avg*1e6
let vibias_v = pin_avg
print ivdda_ua
print ivddd_ua
print ibias_ua
print vibias_v
.endc

.end
