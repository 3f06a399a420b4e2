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
+    ph1i ph1ib ph1z ph1zb ph1p ph1pb ph1m ph1mb clkgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* CMFB switches on both main phases
xcmfb mid mid mid mid mid ph1 ph1b ph2 ph2b vdda 0 cmfb

* output reset, on while PH2 is low
xs1 mid mid ph2b ph2 vdda 0 tgsw

* four hold switches
xs2a mid mid ph2 ph2b vdda 0 tgsw
xs2b mid mid ph2 ph2b vdda 0 tgsw
xs2c mid mid ph2 ph2b vdda 0 tgsw
xs2d mid mid ph2 ph2b vdda 0 tgsw

* top-plate switches
xs1ea mid mid ph1e ph1eb vdda 0 tgsw
xs1eb mid mid ph1e ph1eb vdda 0 tgsw

.include ../spice/bootck.spice

* the signal phase drives the bootstrapped switches' clock driver, the others
* four bottom-plate gates each
xbck vddd vdda 0 ph1i bck bckb bootck
xbsa mid mid mid bck bckb vdda 0 bootsw
xbsb mid mid mid bck bckb vdda 0 bootsw
xsza mid mid ph1z ph1zb vdda 0 tgsw_level
xszb mid mid ph1z ph1zb vdda 0 tgsw_level
xszc mid mid ph1z ph1zb vdda 0 tgsw_level
xszd mid mid ph1z ph1zb vdda 0 tgsw_level
xspa mid mid ph1p ph1pb vdda 0 tgsw_level
xspb mid mid ph1p ph1pb vdda 0 tgsw_level
xspc mid mid ph1p ph1pb vdda 0 tgsw_level
xspd mid mid ph1p ph1pb vdda 0 tgsw_level
xsma mid mid ph1m ph1mb vdda 0 tgsw_level
xsmb mid mid ph1m ph1mb vdda 0 tgsw_level
xsmc mid mid ph1m ph1mb vdda 0 tgsw_level
xsmd mid mid ph1m ph1mb vdda 0 tgsw_level

* level shifter into VDDA and two comparator clock inputs, 25 fF each
xshift cmpck vddd 0 vdda vdda cmpcka sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4
xcc1 cmpcka 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcc2 cmpcka 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1

.save v(clk) v(holdx) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(cmpck) v(cmpcka) i(vddd)
.save v(xbsa.gate)
.save v(ph1i) v(ph1ib) v(ph1z) v(ph1zb) v(ph1p) v(ph1pb) v(ph1m) v(ph1mb)

.tran 50p 500n

* ------------------------------------------------------------------------------
* Gaps and lead, third period, SEL = 00
* ------------------------------------------------------------------------------
* The track side of each gap is the later (or earlier) of PH1, PH1I and PH1IB.
.meas tran ph1e_fall when v(ph1e)='vddd/2'  fall=1 td=120n
.meas tran ph1_fall  when v(ph1)='vddd/2'   fall=1 td=120n
.meas tran ph1i_fall when v(ph1i)='vddd/2'  fall=1 td=120n
.meas tran ph1ib_up  when v(ph1ib)='vddd/2' rise=1 td=120n
.meas tran ph2_rise  when v(ph2)='vddd/2'   rise=1 td=120n
.meas tran ph2_fall  when v(ph2)='vddd/2'   fall=1 td=150n
.meas tran ph1_rise  when v(ph1)='vddd/2'   rise=1 td=150n
.meas tran ph1i_rise when v(ph1i)='vddd/2'  rise=1 td=150n
.meas tran ph1ib_dn  when v(ph1ib)='vddd/2' fall=1 td=150n
.meas tran gap_fall_ns param='(ph2_rise - max(ph1_fall, max(ph1i_fall, ph1ib_up))) * 1e9'
.meas tran gap_rise_ns param='(min(ph1_rise, min(ph1i_rise, ph1ib_dn)) - ph2_fall) * 1e9'
.meas tran gap_ns      param='min(gap_fall_ns, gap_rise_ns)'
.meas tran gap_max_ns  param='max(gap_fall_ns, gap_rise_ns)'

* The bootstrapped switch is off once its gate is within a threshold of the
* input; PH2 must not connect the bottom plates to VCM before that.
.meas tran boot_off  when v(xbsa.gate)=1.35 fall=1 td=120n
.meas tran boot_lead_ns param='(ph2_rise - boot_off) * 1e9'
.meas tran lead_ns      param='(min(ph1_fall, boot_off) - ph1e_fall) * 1e9'

* ------------------------------------------------------------------------------
* Skipped track phase
* ------------------------------------------------------------------------------
* The rise at 260 ns must clock the comparators and leave PH2 high.
.meas tran ph1_skip  max v(ph1)   from=258n to=290n
.meas tran ph1e_skip max v(ph1e)  from=258n to=290n
.meas tran ph1i_skip max v(ph1i)  from=258n to=290n
.meas tran ph2_skip  min v(ph2)   from=250n to=290n
.meas tran cmp_skip  max v(cmpck) from=262n to=284n
.meas tran cmp_idle  max v(cmpck) from=50n  to=240n
.meas tran ph1_after max v(ph1)   from=312n to=334n
.meas tran skip_ok param='(ph1_skip < 0.1*vddd) * (ph1e_skip < 0.1*vddd) * (ph1i_skip < 0.1*vddd) * (ph2_skip > 0.9*vddd)
+ * (cmp_skip > 0.9*vddd) * (cmp_idle < 0.1*vddd) * (ph1_after > 0.9*vddd)'

* ------------------------------------------------------------------------------
* Sampling phase decode, one track phase per code and one hold phase
* ------------------------------------------------------------------------------
* In each track phase the selected pair is on and the other three are off.
.meas tran i_00  find v(ph1i)  at=330n
.meas tran ib_00 find v(ph1ib) at=330n
.meas tran z_00  find v(ph1z)  at=330n
.meas tran zb_00 find v(ph1zb) at=330n
.meas tran p_00  find v(ph1p)  at=330n
.meas tran pb_00 find v(ph1pb) at=330n
.meas tran m_00  find v(ph1m)  at=330n
.meas tran mb_00 find v(ph1mb) at=330n
.meas tran i_01  find v(ph1i)  at=380n
.meas tran ib_01 find v(ph1ib) at=380n
.meas tran z_01  find v(ph1z)  at=380n
.meas tran zb_01 find v(ph1zb) at=380n
.meas tran p_01  find v(ph1p)  at=380n
.meas tran pb_01 find v(ph1pb) at=380n
.meas tran m_01  find v(ph1m)  at=380n
.meas tran mb_01 find v(ph1mb) at=380n
.meas tran i_10  find v(ph1i)  at=430n
.meas tran ib_10 find v(ph1ib) at=430n
.meas tran z_10  find v(ph1z)  at=430n
.meas tran zb_10 find v(ph1zb) at=430n
.meas tran p_10  find v(ph1p)  at=430n
.meas tran pb_10 find v(ph1pb) at=430n
.meas tran m_10  find v(ph1m)  at=430n
.meas tran mb_10 find v(ph1mb) at=430n
.meas tran i_11  find v(ph1i)  at=480n
.meas tran ib_11 find v(ph1ib) at=480n
.meas tran z_11  find v(ph1z)  at=480n
.meas tran zb_11 find v(ph1zb) at=480n
.meas tran p_11  find v(ph1p)  at=480n
.meas tran pb_11 find v(ph1pb) at=480n
.meas tran m_11  find v(ph1m)  at=480n
.meas tran mb_11 find v(ph1mb) at=480n
* hold phase with SEL = 01
.meas tran i_hold find v(ph1i) at=355n
.meas tran z_hold find v(ph1z) at=355n
.meas tran p_hold find v(ph1p) at=355n
.meas tran m_hold find v(ph1m) at=355n
.meas tran sel_ok param='(i_00 > 0.9*vddd) * (ib_00 < 0.1*vddd) * (z_00 < 0.1*vddd) * (zb_00 > 0.9*vddd) * (p_00 < 0.1*vddd) * (pb_00 > 0.9*vddd)
+ * (m_00 < 0.1*vddd) * (mb_00 > 0.9*vddd) * (i_01 < 0.1*vddd) * (ib_01 > 0.9*vddd) * (z_01 > 0.9*vddd) * (zb_01 < 0.1*vddd)
+ * (p_01 < 0.1*vddd) * (pb_01 > 0.9*vddd) * (m_01 < 0.1*vddd) * (mb_01 > 0.9*vddd) * (i_10 < 0.1*vddd) * (ib_10 > 0.9*vddd)
+ * (z_10 < 0.1*vddd) * (zb_10 > 0.9*vddd) * (p_10 > 0.9*vddd) * (pb_10 < 0.1*vddd) * (m_10 < 0.1*vddd) * (mb_10 > 0.9*vddd)
+ * (i_11 < 0.1*vddd) * (ib_11 > 0.9*vddd) * (z_11 < 0.1*vddd) * (zb_11 > 0.9*vddd) * (p_11 < 0.1*vddd) * (pb_11 > 0.9*vddd)
+ * (m_11 > 0.9*vddd) * (mb_11 < 0.1*vddd) * (i_hold < 0.1*vddd) * (z_hold < 0.1*vddd)
+ * (p_hold < 0.1*vddd) * (m_hold < 0.1*vddd)'

* ------------------------------------------------------------------------------
* Power from VDDD, three normal periods
* ------------------------------------------------------------------------------
.meas tran iddd avg i(vddd) from=60n to=210n
.meas tran power_uw param='-iddd * vddd * 1e6'

.end
