bootsw on-resistance -- bootstrapped switch from 0.6 to 1.1 V
* ==============================================================================
* bootsw_ron.sp -- on-resistance of the bootstrapped switch across levels
* ==============================================================================

.include fixtures/bootsw_env.spice

* ------------------------------------------------------------------------------
* Levels and probe currents
* ------------------------------------------------------------------------------

* The bootstrap capacitors need up to six periods to charge from the operating
* point at ss_n40. INP then steps by 50 mV in each hold phase from 396 ns, so
* the track phases from 355 ns on see 0.60 to 1.10 V. 100 uA leaves each
* bottom plate, about 10 mV across the switch, and the VCM gates carry it in
* hold.
vlevel  inp 0 pwl(0 0.6 395n 0.60 396n 0.65 445n 0.65 446n 0.70
+ 495n 0.70 496n 0.75 545n 0.75 546n 0.80 595n 0.80 596n 0.85
+ 645n 0.85 646n 0.90 695n 0.90 696n 0.95 745n 0.95 746n 1.00
+ 795n 1.00 796n 1.05 845n 1.05 846n 1.10)
vinn    inn 0 0.85
iprs    bsp 0 100u
iprf    bfp 0 100u

.save v(inp) v(bsp) v(bfp) v(xbp.gate)

.option klu

.control
tran 0.05n 920n 0 0.1n

* ------------------------------------------------------------------------------
* Resistance and gate drive at the end of each track phase
* ------------------------------------------------------------------------------

let ron = vector(22)
let drive = vector(11)
let k = 0
while k lt 11
  let at = 378e-9 + k*50e-9
  meas tran lev find v(inp) at=$&at
  meas tran vs find v(bsp) at=$&at
  meas tran vf find v(bfp) at=$&at
  meas tran vg find v(xbp.gate) at=$&at
  let ron[k] = (lev - vs)/100u
  let ron[k + 11] = (lev - vf)/100u
  let drive[k] = vg - lev
  let rs = ron[k]
  let rf = ron[k + 11]
  echo level $&lev ron_s $&rs ron_f $&rf
  let k = k + 1
end

let ron_mean = mean(ron)
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_flat_pct = 100*max(ron_max - ron_mean, ron_mean - ron_min)/ron_mean
print ron_mean ron_min ron_max ron_flat_pct

* The boosted gate starts each track phase from VSSA, so its drive is
* (Cb VDDA - Cp VIN)/(Cb + Cp), and its slope against the level is
* -Cp/(Cb + Cp).
let slope = (drive[10] - drive[0])/0.5
let cb_cp_ratio = -(1 + slope)/slope
let drive_min_v = vecmin(drive)
print drive_min_v cb_cp_ratio
.endc

.end
