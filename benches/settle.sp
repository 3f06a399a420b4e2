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

* Ten normal samples let the output common mode settle from the operating
* point, then the holds of samples 10 and 11 last 200 ns each.
vclk    clks 0 pwl(0 0 5n 0 5.3n {vddd} 30n {vddd} 30.3n 0 55n 0 55.3n {vddd}
+ 80n {vddd} 80.3n 0 105n 0 105.3n {vddd} 130n {vddd} 130.3n 0 155n 0 155.3n {vddd}
+ 180n {vddd} 180.3n 0 205n 0 205.3n {vddd} 230n {vddd} 230.3n 0 255n 0
+ 255.3n {vddd} 280n {vddd} 280.3n 0 305n 0 305.3n {vddd} 330n {vddd} 330.3n 0
+ 355n 0 355.3n {vddd} 380n {vddd} 380.3n 0 405n 0 405.3n {vddd} 430n {vddd}
+ 430.3n 0 455n 0 455.3n {vddd} 480n {vddd} 480.3n 0 505n 0 505.3n {vddd}
+ 530n {vddd} 530.3n 0 730n 0 730.3n {vddd} 755n {vddd} 755.3n 0 955n 0 955.3n {vddd})
rclk    clks clk 100

* ------------------------------------------------------------------------------
* Input: zero, then +FS, -FS into the first long hold and +FS into the second
* ------------------------------------------------------------------------------

vinp    inps 0 pwl(0 0.85 441n 0.85 442n 0.975 491n 0.975 492n 0.725 630n 0.725 631n 0.975)
vinn    inns 0 pwl(0 0.85 441n 0.85 442n 0.725 491n 0.725 492n 0.975 630n 0.975 631n 0.725)
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn) v(vddd) v(xdut.xstage.ph2) v(xdut.xota.gnp) v(xdut.xota.gnn)
+ v(xdut.xota.gpp) v(xdut.xota.gpn)

.option klu

.control
tran 0.25n 960n
let vout = v(outp) - v(outn)
let ph2 = v(xdut.xstage.ph2)/v(vddd)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vout ph2

* booster outputs through both steps
meas tran gnp_hi max v(xdut.xota.gnp) from=505n to=955n
meas tran gnn_hi max v(xdut.xota.gnn) from=505n to=955n
meas tran gnp_lo min v(xdut.xota.gnp) from=505n to=955n
meas tran gnn_lo min v(xdut.xota.gnn) from=505n to=955n
meas tran gpp_hi max v(xdut.xota.gpp) from=505n to=955n
meas tran gpn_hi max v(xdut.xota.gpn) from=505n to=955n
meas tran gpp_lo min v(xdut.xota.gpp) from=505n to=955n
meas tran gpn_lo min v(xdut.xota.gpn) from=505n to=955n
let gn_max_v = (gnp_hi gt gnn_hi)*gnp_hi + (gnp_hi le gnn_hi)*gnn_hi
let gn_min_v = (gnp_lo lt gnn_lo)*gnp_lo + (gnp_lo ge gnn_lo)*gnn_lo
let gp_max_v = (gpp_hi gt gpn_hi)*gpp_hi + (gpp_hi le gpn_hi)*gpn_hi
let gp_min_v = (gpp_lo lt gpn_lo)*gpp_lo + (gpp_lo ge gpn_lo)*gpn_lo
print gn_max_v gn_min_v gp_max_v gp_min_v
.endc

.end
