cmp -- test comparator decision time and sign at 5 mV overdrive
* ==============================================================================
* cmp.sp -- comparator decision at 5 mV against the quarter-scale threshold
* ==============================================================================

.param vcm=0.85 vquarter=0.0625 vover=5m
.param dpos={2*vquarter + vover} dneg={2*vquarter - vover} dstart={2*vquarter - 20m}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* CMPCK comes from clkgen on VDDD. Rising edges at 20, 70, 120, 170 and 220 ns.
vck ck_s 0 pulse(0 {vddd} 20n 0.3n 0.3n 24.7n 50n)
rck ck_s ck 100

* ------------------------------------------------------------------------------
* Held stage output and quarter-scale references
* ------------------------------------------------------------------------------

* The first decision (-20 mV) sets a known state. The inputs then alternate
* +5 mV and -5 mV, changing while CK is low, so every decision toggles Q.
vinp inp_s 0 pwl(0 {vcm+dstart/2} 45n {vcm+dstart/2} 45.3n {vcm+dpos/2}
+                95n {vcm+dpos/2} 95.3n {vcm+dneg/2} 145n {vcm+dneg/2}
+                145.3n {vcm+dpos/2} 195n {vcm+dpos/2} 195.3n {vcm+dneg/2})
vinn inn_s 0 pwl(0 {vcm-dstart/2} 45n {vcm-dstart/2} 45.3n {vcm-dpos/2}
+                95n {vcm-dpos/2} 95.3n {vcm-dneg/2} 145n {vcm-dneg/2}
+                145.3n {vcm-dpos/2} 195n {vcm-dpos/2} 195.3n {vcm-dneg/2})
rinp inp_s inp 100
rinn inn_s inn 100
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* Taps as the stage sees them, a 1 kohm ladder and its own decoupling
vrefp refp_s 0 {vcm + vquarter}
vrefn refn_s 0 {vcm - vquarter}
rrefp refp_s refp 1k
rrefn refn_s refn 1k
xcrefp refp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcrefn refn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* ------------------------------------------------------------------------------
* Comparator and loads
* ------------------------------------------------------------------------------

* CMPCK crosses into VDDA through the kit level shifter
xshift ck vddd 0 vdda vdda cka sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4

xdut inp inn refp refn cka q qb vdda 0 cmp
xcq  q  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcqb qb 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* The second comparator shares the clock, inputs and taps with its references
* swapped, as in the stage, because its kick on the 1 kohm taps moves the
* first one's threshold. It has a supply of its own, so that the evaluation
* current stays one comparator's.
vvdda2  vdda2 0 {vdd}
xlo     inp inn refn refp cka qlo qblo vdda2 0 cmp
xcqlo   qlo  0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
xcqblo  qblo 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.save i(vvdda) v(vdda) v(vddd) v(ck) v(q) v(qb) v(inp) v(inn) v(refp) v(refn)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
tran 20p 240n

meas tran supply find v(vdda) at=1n
meas tran logic find v(vddd) at=1n
let half = 0.5*supply
let half_ck = 0.5*logic

* Q after each decision: low, high, low, high, low. A failed measure keeps
* its old value, so each one is preset to an impossible level first.
let ok = 1
let expected = 0
foreach read_time 40n 90n 140n 190n 240n
  let q_level = -100
  let qb_level = -100
  meas tran q_level find v(q) at=$read_time
  meas tran qb_level find v(qb) at=$read_time
  if (q_level lt -50) or (qb_level lt -50)
    let ok = 0
  end
  if ((q_level gt half) ne expected) or ((qb_level gt half) eq expected)
    let ok = 0
  end
  let expected = 1 - expected
end
echo "ok = $&ok"

* Later of Q and QB crossing half supply after each CK rise at 5 mV
let delays = vector(8)
let index = 0
foreach window 65n 115n 165n 215n
  let q_delay = -100
  let qb_delay = -100
  meas tran q_delay trig v(ck) val=$&half_ck rise=1 td=$window targ v(q) val=$&half cross=1 td=$window
  meas tran qb_delay trig v(ck) val=$&half_ck rise=1 td=$window targ v(qb) val=$&half cross=1 td=$window
  let delays[index] = q_delay
  let delays[index + 1] = qb_delay
  let index = index + 2
end
let tdec_ns = vecmax(delays)*1e9
if vecmin(delays) gt 0
  echo "tdec_ns = $&tdec_ns"
end

* VDDA current once the latch has decided, 5 to 20 ns after each CK rise
let currents = vector(4)
let index = 0
foreach start 75n 125n 175n 225n
  let window_current = 1
  meas tran window_current avg i(vvdda) from=$start to=$start+15n
  let currents[index] = -window_current
  let index = index + 1
end
let ieval_ua = vecmax(currents)*1e6
if vecmin(currents) gt -1e-6
  echo "ieval_ua = $&ieval_ua"
end
.endc

.end
