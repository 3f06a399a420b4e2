* ==============================================================================
* settle_quarter.sp -- quarter-scale steps into two extended holds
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

* Four normal samples, then the holds of samples 5 and 6 last 45 ns each,
* which is long enough because a quarter-scale step settles within 20 ns
vclk    clks 0 pwl(0 0 5n 0 5.3n {vddd} 30n {vddd} 30.3n 0 55n 0 55.3n {vddd}
+ 80n {vddd} 80.3n 0 105n 0 105.3n {vddd} 130n {vddd} 130.3n 0 155n 0 155.3n {vddd}
+ 180n {vddd} 180.3n 0 205n 0 205.3n {vddd} 230n {vddd} 230.3n 0 275n 0 275.3n {vddd}
+ 300n {vddd} 300.3n 0 345n 0 345.3n {vddd})
rclk    clks clk 100

* ------------------------------------------------------------------------------
* Input: zero, then +FS/4, -FS/4 into the first long hold and +FS/4 into the second
* ------------------------------------------------------------------------------

* each change falls in a track phase, 2 ns after the clock rises
vinp    inps 0 pwl(0 0.85 157n 0.85 158n 0.88125 207n 0.88125 208n 0.81875 277n 0.81875 278n 0.88125)
vinn    inns 0 pwl(0 0.85 157n 0.85 158n 0.81875 207n 0.81875 208n 0.88125 277n 0.88125 278n 0.81875)
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn) v(vddd) v(xdut.xstage.ph2)

.option klu

.control
tran 0.25n 347n
let vout = v(outp) - v(outn)
let ph2 = v(xdut.xstage.ph2)/v(vddd)
set wr_singlescale
set wr_vecnames
wrdata settle_quarter.txt vout ph2
.endc

.end
