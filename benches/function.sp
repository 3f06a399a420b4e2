* ==============================================================================
* function.sp -- held output against twice the input at 20 MS/s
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
* Input: eleven zero samples, then twelve levels of alternating sign
* ------------------------------------------------------------------------------

* The zero samples let the output common mode settle from the operating point,
* where CMC has no DC path. Each level is applied 8 ns before its track phase.
.param l1=0.24 l2=-0.22 l3=0.20  l4=-0.16  l5=0.12  l6=-0.08
.param l7=0.04 l8=-0.02 l9=0.10 l10=-0.14 l11=0.18 l12=-0.245
.func lev(x) {0.85 + x/2}
vinp    inps 0 pwl(0 0.85 541n 0.85 542n {lev(l1)} 591n {lev(l1)} 592n {lev(l2)}
+ 641n {lev(l2)} 642n {lev(l3)} 691n {lev(l3)} 692n {lev(l4)} 741n {lev(l4)}
+ 742n {lev(l5)} 791n {lev(l5)} 792n {lev(l6)} 841n {lev(l6)} 842n {lev(l7)}
+ 891n {lev(l7)} 892n {lev(l8)} 941n {lev(l8)} 942n {lev(l9)} 991n {lev(l9)}
+ 992n {lev(l10)} 1041n {lev(l10)} 1042n {lev(l11)} 1091n {lev(l11)} 1092n {lev(l12)})
vinn    inns 0 pwl(0 0.85 541n 0.85 542n {lev(-l1)} 591n {lev(-l1)} 592n {lev(-l2)}
+ 641n {lev(-l2)} 642n {lev(-l3)} 691n {lev(-l3)} 692n {lev(-l4)} 741n {lev(-l4)}
+ 742n {lev(-l5)} 791n {lev(-l5)} 792n {lev(-l6)} 841n {lev(-l6)} 842n {lev(-l7)}
+ 891n {lev(-l7)} 892n {lev(-l8)} 941n {lev(-l8)} 942n {lev(-l9)} 991n {lev(-l9)}
+ 992n {lev(-l10)} 1041n {lev(-l10)} 1042n {lev(-l11)} 1091n {lev(-l11)} 1092n {lev(-l12)})
rinp    inps inp 100
rinn    inns inn 100

.save v(outp) v(outn)

* ------------------------------------------------------------------------------
* Held samples, taken 0.5 ns before each track phase
* ------------------------------------------------------------------------------

.option klu

.control
tran 0.5n 1156n
let lsb = 1/1024
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
* negative values in parentheses, or compose takes them as subtractions
compose level values 0 0.24 (-0.22) 0.20 (-0.16) 0.12 (-0.08) 0.04 (-0.02) 0.10 (-0.14) 0.18 (-0.245)
meas tran zero find vout at=554.5n
let worst = 0
let cmworst = 0
let k = 0
while k lt 13
  let when = 554.5e-9 + 50e-9*k
  meas tran held find vout at=$&when
  meas tran common find vocm at=$&when
  let cm = abs(common - 0.85)
  if cm gt cmworst
    let cmworst = cm
  end
  let error = abs(held - zero - 2*level[k])
  if error gt worst
    let worst = error
  end
  let k = k + 1
end
let err_lsb = worst/lsb
let cm_err_mv = cmworst*1000
print err_lsb cm_err_mv
.endc

.end
