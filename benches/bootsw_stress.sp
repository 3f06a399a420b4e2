bootsw stress -- device voltages of both bootstrapped switches, full-scale sine
* ==============================================================================
* bootsw_stress.sp -- terminal voltages through a full-scale sine
* ==============================================================================

.include fixtures/bootsw_env.spice

* ------------------------------------------------------------------------------
* Input: 0.25 V peak differential at 8.125 MHz through 100 ohm
* ------------------------------------------------------------------------------

vinp    inps 0 sin(0.85 0.125 8.125meg)
vinn    inns 0 sin(0.85 -0.125 8.125meg)
rinp    inps inp 100
rinn    inns inn 100

.save v(vdda) v(ck) v(ckb) v(inp) v(inn) v(bsp) v(bfp) v(bsn) v(bfn)
.save v(xbp.gate) v(xbp.top) v(xbp.bot) v(xbp.pg) v(xbp.cas) v(xbp.dbl1) v(xbp.dbl2)
.save v(xbn.gate) v(xbn.top) v(xbn.bot) v(xbn.pg) v(xbn.cas) v(xbn.dbl1) v(xbn.dbl2)

.option klu

.control
tran 0.02n 1860n 0 0.05n

* ------------------------------------------------------------------------------
* Largest voltage across any two terminals of any device, after 250 ns
* ------------------------------------------------------------------------------

* The doubler and the bootstrap capacitors need four periods to pump up from
* the operating point, so the first five are left out. The running peak is an
* element-wise maximum over every gate-source, gate-drain and drain-source
* pair of every transistor.
let peak = 0*time
* side P
let peak = 0.5*(peak + abs(v(xbp.gate) - v(inp)) + abs(peak - abs(v(xbp.gate) - v(inp))))
let peak = 0.5*(peak + abs(v(xbp.gate) - v(bsp)) + abs(peak - abs(v(xbp.gate) - v(bsp))))
let peak = 0.5*(peak + abs(v(inp) - v(bsp)) + abs(peak - abs(v(inp) - v(bsp))))
let peak = 0.5*(peak + abs(v(xbp.gate) - v(bfp)) + abs(peak - abs(v(xbp.gate) - v(bfp))))
let peak = 0.5*(peak + abs(v(inp) - v(bfp)) + abs(peak - abs(v(inp) - v(bfp))))
let peak = 0.5*(peak + abs(v(xbp.bot) - v(xbp.gate)) + abs(peak - abs(v(xbp.bot) - v(xbp.gate))))
let peak = 0.5*(peak + abs(v(xbp.bot) - v(inp)) + abs(peak - abs(v(xbp.bot) - v(inp))))
let peak = 0.5*(peak + abs(v(ck) - v(xbp.bot)) + abs(peak - abs(v(ck) - v(xbp.bot))))
let peak = 0.5*(peak + abs(v(ck) - v(inp)) + abs(peak - abs(v(ck) - v(inp))))
let peak = 0.5*(peak + abs(v(ckb) - v(xbp.bot)) + abs(peak - abs(v(ckb) - v(xbp.bot))))
let peak = 0.5*(peak + abs(v(ckb) - 0) + abs(peak - abs(v(ckb) - 0)))
let peak = 0.5*(peak + abs(v(xbp.bot) - 0) + abs(peak - abs(v(xbp.bot) - 0)))
let peak = 0.5*(peak + abs(v(xbp.pg) - v(xbp.gate)) + abs(peak - abs(v(xbp.pg) - v(xbp.gate))))
let peak = 0.5*(peak + abs(v(xbp.pg) - v(xbp.top)) + abs(peak - abs(v(xbp.pg) - v(xbp.top))))
let peak = 0.5*(peak + abs(v(xbp.gate) - v(xbp.top)) + abs(peak - abs(v(xbp.gate) - v(xbp.top))))
let peak = 0.5*(peak + abs(v(ck) - v(xbp.pg)) + abs(peak - abs(v(ck) - v(xbp.pg))))
let peak = 0.5*(peak + abs(v(ck) - v(vdda)) + abs(peak - abs(v(ck) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbp.pg) - v(vdda)) + abs(peak - abs(v(xbp.pg) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbp.pg) - v(xbp.bot)) + abs(peak - abs(v(xbp.pg) - v(xbp.bot))))
let peak = 0.5*(peak + abs(v(vdda) - v(xbp.gate)) + abs(peak - abs(v(vdda) - v(xbp.gate))))
let peak = 0.5*(peak + abs(v(vdda) - v(xbp.cas)) + abs(peak - abs(v(vdda) - v(xbp.cas))))
let peak = 0.5*(peak + abs(v(xbp.gate) - v(xbp.cas)) + abs(peak - abs(v(xbp.gate) - v(xbp.cas))))
let peak = 0.5*(peak + abs(v(ckb) - v(xbp.cas)) + abs(peak - abs(v(ckb) - v(xbp.cas))))
let peak = 0.5*(peak + abs(v(xbp.cas) - 0) + abs(peak - abs(v(xbp.cas) - 0)))
let peak = 0.5*(peak + abs(v(ckb) - v(vdda)) + abs(peak - abs(v(ckb) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbp.cas) - v(vdda)) + abs(peak - abs(v(xbp.cas) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbp.dbl1) - v(vdda)) + abs(peak - abs(v(xbp.dbl1) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbp.dbl1) - v(xbp.top)) + abs(peak - abs(v(xbp.dbl1) - v(xbp.top))))
let peak = 0.5*(peak + abs(v(vdda) - v(xbp.top)) + abs(peak - abs(v(vdda) - v(xbp.top))))
let peak = 0.5*(peak + abs(v(xbp.dbl2) - v(vdda)) + abs(peak - abs(v(xbp.dbl2) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbp.dbl2) - v(xbp.dbl1)) + abs(peak - abs(v(xbp.dbl2) - v(xbp.dbl1))))
* side N
let peak = 0.5*(peak + abs(v(xbn.gate) - v(inn)) + abs(peak - abs(v(xbn.gate) - v(inn))))
let peak = 0.5*(peak + abs(v(xbn.gate) - v(bsn)) + abs(peak - abs(v(xbn.gate) - v(bsn))))
let peak = 0.5*(peak + abs(v(inn) - v(bsn)) + abs(peak - abs(v(inn) - v(bsn))))
let peak = 0.5*(peak + abs(v(xbn.gate) - v(bfn)) + abs(peak - abs(v(xbn.gate) - v(bfn))))
let peak = 0.5*(peak + abs(v(inn) - v(bfn)) + abs(peak - abs(v(inn) - v(bfn))))
let peak = 0.5*(peak + abs(v(xbn.bot) - v(xbn.gate)) + abs(peak - abs(v(xbn.bot) - v(xbn.gate))))
let peak = 0.5*(peak + abs(v(xbn.bot) - v(inn)) + abs(peak - abs(v(xbn.bot) - v(inn))))
let peak = 0.5*(peak + abs(v(ck) - v(xbn.bot)) + abs(peak - abs(v(ck) - v(xbn.bot))))
let peak = 0.5*(peak + abs(v(ck) - v(inn)) + abs(peak - abs(v(ck) - v(inn))))
let peak = 0.5*(peak + abs(v(ckb) - v(xbn.bot)) + abs(peak - abs(v(ckb) - v(xbn.bot))))
let peak = 0.5*(peak + abs(v(ckb) - 0) + abs(peak - abs(v(ckb) - 0)))
let peak = 0.5*(peak + abs(v(xbn.bot) - 0) + abs(peak - abs(v(xbn.bot) - 0)))
let peak = 0.5*(peak + abs(v(xbn.pg) - v(xbn.gate)) + abs(peak - abs(v(xbn.pg) - v(xbn.gate))))
let peak = 0.5*(peak + abs(v(xbn.pg) - v(xbn.top)) + abs(peak - abs(v(xbn.pg) - v(xbn.top))))
let peak = 0.5*(peak + abs(v(xbn.gate) - v(xbn.top)) + abs(peak - abs(v(xbn.gate) - v(xbn.top))))
let peak = 0.5*(peak + abs(v(ck) - v(xbn.pg)) + abs(peak - abs(v(ck) - v(xbn.pg))))
let peak = 0.5*(peak + abs(v(ck) - v(vdda)) + abs(peak - abs(v(ck) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbn.pg) - v(vdda)) + abs(peak - abs(v(xbn.pg) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbn.pg) - v(xbn.bot)) + abs(peak - abs(v(xbn.pg) - v(xbn.bot))))
let peak = 0.5*(peak + abs(v(vdda) - v(xbn.gate)) + abs(peak - abs(v(vdda) - v(xbn.gate))))
let peak = 0.5*(peak + abs(v(vdda) - v(xbn.cas)) + abs(peak - abs(v(vdda) - v(xbn.cas))))
let peak = 0.5*(peak + abs(v(xbn.gate) - v(xbn.cas)) + abs(peak - abs(v(xbn.gate) - v(xbn.cas))))
let peak = 0.5*(peak + abs(v(ckb) - v(xbn.cas)) + abs(peak - abs(v(ckb) - v(xbn.cas))))
let peak = 0.5*(peak + abs(v(xbn.cas) - 0) + abs(peak - abs(v(xbn.cas) - 0)))
let peak = 0.5*(peak + abs(v(ckb) - v(vdda)) + abs(peak - abs(v(ckb) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbn.cas) - v(vdda)) + abs(peak - abs(v(xbn.cas) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbn.dbl1) - v(vdda)) + abs(peak - abs(v(xbn.dbl1) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbn.dbl1) - v(xbn.top)) + abs(peak - abs(v(xbn.dbl1) - v(xbn.top))))
let peak = 0.5*(peak + abs(v(vdda) - v(xbn.top)) + abs(peak - abs(v(vdda) - v(xbn.top))))
let peak = 0.5*(peak + abs(v(xbn.dbl2) - v(vdda)) + abs(peak - abs(v(xbn.dbl2) - v(vdda))))
let peak = 0.5*(peak + abs(v(xbn.dbl2) - v(xbn.dbl1)) + abs(peak - abs(v(xbn.dbl2) - v(xbn.dbl1))))
let window = time gt 250n
let stress_mv = (vecmax(peak*window) - vecmax(v(vdda)))*1000
print stress_mv

* ------------------------------------------------------------------------------
* Switch gate to body, and the n-well on the top plate
* ------------------------------------------------------------------------------

* The switches' gates reach VIN + VDDA against their grounded bodies while
* their channels are on, so the oxide sees the gate drive, which is under
* VDDA.
let gate_body_v = max(vecmax(v(xbp.gate)*window), vecmax(v(xbn.gate)*window))
print gate_body_v

* MC is the p-type device on the boosted node, with its n-well on the top
* plate. The figure is the most that its drain, the gate, rises above that
* well while the two are parted at the edges of the phases.
let fwd = v(xbp.gate) - v(xbp.top)
let fwd = 0.5*(fwd + v(xbn.gate) - v(xbn.top) + abs(fwd - v(xbn.gate) + v(xbn.top)))
let well_fwd_mv = vecmax(fwd*window - 9*(1 - window))*1000
print well_fwd_mv
.endc

.end
