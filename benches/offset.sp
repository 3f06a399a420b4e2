* ==============================================================================
* offset.sp -- untrimmed input-referred offset at zero input
* ==============================================================================

.include fixtures/keen_hold_env.spice

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
ibias   vdda ibias 20u
vclk    clks 0 pulse(0 {vddd} 5n 0.3n 0.3n 24.7n 50n)
rclk    clks clk 100
vtest   test 0 0
vrst    rst_n 0 pwl(0 0 20n 0 20.3n {vddd})

* both inputs at the common mode through the source resistance; the sixth
* sample is read, once the output common mode has settled
vinp    inps 0 0.85
vinn    inns 0 0.85
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn)

.option klu

.control
tran 0.5n 305n
let vout = v(outp) - v(outn)
meas tran held find vout at=304.5n
let offset_mv = held/2*1000
print offset_mv
.endc

.end
