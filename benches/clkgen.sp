clkgen phases, gap, lead, skipped track and power
* ==============================================================================
* clkgen.sp -- clock generator with its switch loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vddd  vddd 0 {vddd}
vdda  vdda 0 {vdd}
vmid  mid  0 0.85

* 20 MHz, 50% duty at the 50% points, first rise at 10 ns
vclk  clk_src 0 pulse(0 {vddd} 10n 0.3n 0.3n 24.7n 50n)
rclk  clk_src clk 100

* HOLDX high from the fall at 235 ns to the fall at 285 ns, so the rise at
* 260 ns is skipped. SEL steps through 01, 10, 11 in the hold phases after.
vholdx holdx_src 0 pwl(0 0 240n 0 240.3n {vddd} 290n {vddd} 290.3n 0)
rholdx holdx_src holdx 100
vsel0 sel0_src 0 pwl(0 0 340n 0 340.3n {vddd} 390n {vddd} 390.3n 0 440n 0 440.3n {vddd})
rsel0 sel0_src sel0 100
vsel1 sel1_src 0 pwl(0 0 390n 0 390.3n {vddd})
rsel1 sel1_src sel1 100

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
xdut vddd 0 clk sel0 sel1 holdx ph1 ph1b ph1e ph1eb ph2 ph2b cmpck
+    seli selib selz selzb selp selpb selm selmb clkgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* eight switches on each main phase pair
xs1a mid mid ph1 ph1b vdda 0 tgsw
xs1b mid mid ph1 ph1b vdda 0 tgsw
xs1c mid mid ph1 ph1b vdda 0 tgsw
xs1d mid mid ph1 ph1b vdda 0 tgsw
xs1e mid mid ph1 ph1b vdda 0 tgsw
xs1f mid mid ph1 ph1b vdda 0 tgsw
xs1g mid mid ph1 ph1b vdda 0 tgsw
xs1h mid mid ph1 ph1b vdda 0 tgsw
xs2a mid mid ph2 ph2b vdda 0 tgsw
xs2b mid mid ph2 ph2b vdda 0 tgsw
xs2c mid mid ph2 ph2b vdda 0 tgsw
xs2d mid mid ph2 ph2b vdda 0 tgsw
xs2e mid mid ph2 ph2b vdda 0 tgsw
xs2f mid mid ph2 ph2b vdda 0 tgsw
xs2g mid mid ph2 ph2b vdda 0 tgsw
xs2h mid mid ph2 ph2b vdda 0 tgsw

* top-plate switches
xs1ea mid mid ph1e ph1eb vdda 0 tgsw
xs1eb mid mid ph1e ph1eb vdda 0 tgsw

* selector, one switch per side for each input choice
xsia mid mid seli selib vdda 0 tgsw
xsib mid mid seli selib vdda 0 tgsw
xsza mid mid selz selzb vdda 0 tgsw
xszb mid mid selz selzb vdda 0 tgsw
xspa mid mid selp selpb vdda 0 tgsw
xspb mid mid selp selpb vdda 0 tgsw
xsma mid mid selm selmb vdda 0 tgsw
xsmb mid mid selm selmb vdda 0 tgsw

* two comparator clock inputs, 25 fF each
xcc1 cmpck 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcc2 cmpck 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1

.save v(clk) v(holdx) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(cmpck) i(vddd)
.save v(seli) v(selib) v(selz) v(selzb) v(selp) v(selpb) v(selm) v(selmb)

.tran 50p 500n

* ------------------------------------------------------------------------------
* Gaps and lead, third period
* ------------------------------------------------------------------------------
.meas tran ph1e_fall when v(ph1e)='vddd/2' fall=1 td=120n
.meas tran ph1_fall  when v(ph1)='vddd/2'  fall=1 td=120n
.meas tran ph2_rise  when v(ph2)='vddd/2'  rise=1 td=120n
.meas tran ph2_fall  when v(ph2)='vddd/2'  fall=1 td=150n
.meas tran ph1_rise  when v(ph1)='vddd/2'  rise=1 td=150n
.meas tran gap_fall_ns param='(ph2_rise - ph1_fall) * 1e9'
.meas tran gap_rise_ns param='(ph1_rise - ph2_fall) * 1e9'
.meas tran gap_ns      param='min(gap_fall_ns, gap_rise_ns)'
.meas tran gap_max_ns  param='max(gap_fall_ns, gap_rise_ns)'
.meas tran lead_ns     param='(ph1_fall - ph1e_fall) * 1e9'

* ------------------------------------------------------------------------------
* Skipped track phase
* ------------------------------------------------------------------------------
* The rise at 260 ns must clock the comparators and leave PH2 high.
.meas tran ph1_skip  max v(ph1)   from=258n to=290n
.meas tran ph1e_skip max v(ph1e)  from=258n to=290n
.meas tran ph2_skip  min v(ph2)   from=250n to=290n
.meas tran cmp_skip  max v(cmpck) from=262n to=284n
.meas tran cmp_idle  max v(cmpck) from=50n  to=240n
.meas tran ph1_after max v(ph1)   from=312n to=334n
.meas tran skip_ok param='(ph1_skip < 0.1*vddd) * (ph1e_skip < 0.1*vddd) * (ph2_skip > 0.9*vddd)
+ * (cmp_skip > 0.9*vddd) * (cmp_idle < 0.1*vddd) * (ph1_after > 0.9*vddd)'

* ------------------------------------------------------------------------------
* Selector decode, one sample per code
* ------------------------------------------------------------------------------
.meas tran i_00  find v(seli)  at=330n
.meas tran ib_00 find v(selib) at=330n
.meas tran z_01  find v(selz)  at=380n
.meas tran zb_01 find v(selzb) at=380n
.meas tran p_10  find v(selp)  at=430n
.meas tran pb_10 find v(selpb) at=430n
.meas tran m_11  find v(selm)  at=480n
.meas tran mb_11 find v(selmb) at=480n
.meas tran i_11  find v(seli)  at=480n
.meas tran z_11  find v(selz)  at=480n
.meas tran p_11  find v(selp)  at=480n
.meas tran z_00  find v(selz)  at=330n
.meas tran p_00  find v(selp)  at=330n
.meas tran m_00  find v(selm)  at=330n
.meas tran sel_ok param='(i_00 > 0.9*vddd) * (ib_00 < 0.1*vddd) * (z_01 > 0.9*vddd) * (zb_01 < 0.1*vddd)
+ * (p_10 > 0.9*vddd) * (pb_10 < 0.1*vddd) * (m_11 > 0.9*vddd) * (mb_11 < 0.1*vddd)
+ * (i_11 < 0.1*vddd) * (z_11 < 0.1*vddd) * (p_11 < 0.1*vddd)
+ * (z_00 < 0.1*vddd) * (p_00 < 0.1*vddd) * (m_00 < 0.1*vddd)'

* ------------------------------------------------------------------------------
* Power from VDDD, three normal periods
* ------------------------------------------------------------------------------
.meas tran iddd avg i(vddd) from=60n to=210n
.meas tran power_uw param='-iddd * vddd * 1e6'

.end
