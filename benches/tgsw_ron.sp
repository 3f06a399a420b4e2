tgsw on-resistance across the signal range
* ==============================================================================
* tgsw_ron.sp -- transmission gate on-resistance sweep
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and gate drive
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
rck   vddd ck  100
rckb  0    ckb 100

* ------------------------------------------------------------------------------
* Switch under test
* ------------------------------------------------------------------------------
* A sits at the swept level and 10 uA is drawn out of B, so both terminals
* stay within 15 mV of the level.
vlevel a 0 0.85
xdut   a b ck ckb vdda 0 tgsw
iprobe b 0 10u

* reference-level bottom-plate gate
xlev   a blev ck ckb vdda 0 tgsw_level
iprlev blev 0 10u

.save v(a) v(b) v(blev)

.control
dc vlevel 0.6 1.1 0.05
let ron = (v(a) - v(b)) / 10u
let ron_0p60 = ron[0]
let ron_0p65 = ron[1]
let ron_0p70 = ron[2]
let ron_0p75 = ron[3]
let ron_0p80 = ron[4]
let ron_0p85 = ron[5]
let ron_0p90 = ron[6]
let ron_0p95 = ron[7]
let ron_1p00 = ron[8]
let ron_1p05 = ron[9]
let ron_1p10 = ron[10]
let ron_max = vecmax(ron)
print ron_0p60 ron_0p65 ron_0p70 ron_0p75 ron_0p80 ron_0p85
print ron_0p90 ron_0p95 ron_1p00 ron_1p05 ron_1p10 ron_max

* reference-level gate across the input range
dc vlevel 0.725 0.975 0.025
let ron_level_max = vecmax((v(a) - v(blev)) / 10u)
print ron_level_max
.endc

.end
