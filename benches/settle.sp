* ==============================================================================
* settle.sp -- full-scale steps into two extended holds
* ==============================================================================

.include fixtures/keen_hold_env.spice

* ------------------------------------------------------------------------------
* Supplies, bias and clock
* ------------------------------------------------------------------------------

vdda    vdda 0 {vdd}
vddd    vddd 0 {vddd}
ibias   vdda ibias 20u
vtest   test 0 0
vrst    rst_n 0 pwl(0 0 20n 0 20.3n {vddd})

* One normal sample, then two samples whose holds last 200 ns
vclk    clks 0 pwl(0 0 5n 0 5.3n {vddd} 30n {vddd} 30.3n 0 55n 0 55.3n {vddd}
+ 80n {vddd} 80.3n 0 280n 0 280.3n {vddd} 305n {vddd} 305.3n 0 505n 0)
rclk    clks clk 100

* ------------------------------------------------------------------------------
* Input: +FS, then -FS and +FS into the extended holds
* ------------------------------------------------------------------------------

vinp    inps 0 pwl(0 0.975 45n 0.975 46n 0.725 200n 0.725 201n 0.975)
vinn    inns 0 pwl(0 0.725 45n 0.725 46n 0.975 200n 0.975 201n 0.725)
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn) v(vddd) v(xdut.ph2) v(xdut.xota.gnp) v(xdut.xota.gnn)
+ v(xdut.xota.gpp) v(xdut.xota.gpn)

.control
tran 0.05n 505n
let vout = v(outp) - v(outn)
let ph2 = v(xdut.ph2)/v(vddd)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout ph2

* booster outputs during the steps
meas tran gn_max_v max v(xdut.xota.gnp) from=80n to=505n
meas tran gn_min_v min v(xdut.xota.gnn) from=80n to=505n
meas tran gp_max_v max v(xdut.xota.gpp) from=80n to=505n
meas tran gp_min_v min v(xdut.xota.gpn) from=80n to=505n
.endc

.end
