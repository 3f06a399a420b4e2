boostloop -- booster loop margins in the biased core
* ==============================================================================
* boostloop.sp -- booster loop margins in the biased core
* ==============================================================================
.include ../spice/ota_gb.spice

.param vcm = 0.85

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
ibias vdda ibias dc 20u
xbias vdda 0 ibias vbt vbn vbp vcn vcp vbcm vcmi bias

* ------------------------------------------------------------------------------
* Core in its hold-phase network
* ------------------------------------------------------------------------------
* Cs from the input to VCM, Cf from the input to the opposite output, the next
* stage's 0.5 pF and CMFB sense capacitors on each output, and the stage's
* 0.45 pF noise capacitor across the outputs
xdut vdda 0 inp inn outp outn cmc vbt vbn vbp vcn vcp
+ gnpo gnno gnpi gnni gppo gpno gppi gpni bpcmo bpcmi bncmo bncmi ota_gb_open
vvcm vcm 0 {vcm}
xcsp inp vcm sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcsn inn vcm sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcfp inp outn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xcfn inn outp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xcmp outp cmc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcmn outn cmc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcno outp outn sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1 m=1

* ------------------------------------------------------------------------------
* DC fixtures
* ------------------------------------------------------------------------------
* The inputs reach VCMI and CMC reaches VBCM only through 1 GH inductors, which
* hold the outputs at VCM and are open over the swept range.
eerr err 0 vol='v(outp) - v(outn)'
edcp dcp 0 vol='v(vcmi) - 0.5*v(err)'
edcn dcn 0 vol='v(vcmi) + 0.5*v(err)'
lfp dcp inp 1G
lfn dcn inn 1G
ecmc cmcdc 0 vol='min(max(v(vbcm) + 30*(0.5*(v(outp) + v(outn)) - vcm), 0), vdd)'
lcmc cmcdc cmc 1G

* Each booster's outputs are tied together for DC only, so the operating point
* is the balanced one. A wiring slip that turns a booster loop into positive
* feedback then shows as a loop of the wrong sign instead of a latch.
lbalp gnpo gnno 1G
lbaln gppo gpno 1G

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Middlebrook double injection at every break: a voltage source from the
* driver side to the load side and a current source into the load side. Both
* booster outputs are driven in antiphase, a common-mode port on its own.
vpnp gnpi gnpo dc 0 ac 0
vpnn gnni gnno dc 0 ac 0
ipnp 0 gnpi dc 0 ac 0
ipnn 0 gnni dc 0 ac 0
vppp gppi gppo dc 0 ac 0
vppn gpni gpno dc 0 ac 0
ippp 0 gppi dc 0 ac 0
ippn 0 gpni dc 0 ac 0
vpbc bpcmi bpcmo dc 0 ac 0
ipbc 0 bpcmi dc 0 ac 0
vpnc bncmi bncmo dc 0 ac 0
ipnc 0 bncmi dc 0 ac 0

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
* Tv is -v(driver)/v(load) and Ti is -i(driver to load)/i(into load). The
* probe source's own current runs from load to driver.
.control
set noaskquit
save gnpo gnno gnpi gnni gppo gpno gppi gpni bpcmo bpcmi bncmo bncmi
save i(vpnp) i(vpnn) i(vppp) i(vppn) i(vpbc) i(vpnc)

* boostp, differential
alter @vpnp[acmag] = 0.5
alter @vpnn[acmag] = 0.5
alter @vpnn[acphase] = 180
ac dec 20 100 10G
let tv = -(v(gnpo) - v(gnno))/(v(gnpi) - v(gnni))
wrdata boostp_tv.txt tv
alter @vpnp[acmag] = 0
alter @vpnn[acmag] = 0
alter @ipnp[acmag] = 0.5
alter @ipnn[acmag] = 0.5
alter @ipnn[acphase] = 180
ac dec 20 100 10G
let ti = (i(vpnp) - i(vpnn))/(1 - (i(vpnp) - i(vpnn)))
wrdata boostp_ti.txt ti
alter @ipnp[acmag] = 0
alter @ipnn[acmag] = 0

* boostn, differential
alter @vppp[acmag] = 0.5
alter @vppn[acmag] = 0.5
alter @vppn[acphase] = 180
ac dec 20 100 10G
let tv = -(v(gppo) - v(gpno))/(v(gppi) - v(gpni))
wrdata boostn_tv.txt tv
alter @vppp[acmag] = 0
alter @vppn[acmag] = 0
alter @ippp[acmag] = 0.5
alter @ippn[acmag] = 0.5
alter @ippn[acphase] = 180
ac dec 20 100 10G
let ti = (i(vppp) - i(vppn))/(1 - (i(vppp) - i(vppn)))
wrdata boostn_ti.txt ti
alter @ippp[acmag] = 0
alter @ippn[acmag] = 0

* boostp, common mode
alter @vpbc[acmag] = 1
ac dec 20 100 10G
let tv = -v(bpcmo)/v(bpcmi)
wrdata boostp_cm_tv.txt tv
alter @vpbc[acmag] = 0
alter @ipbc[acmag] = 1
ac dec 20 100 10G
let ti = i(vpbc)/(1 - i(vpbc))
wrdata boostp_cm_ti.txt ti
alter @ipbc[acmag] = 0

* boostn, common mode
alter @vpnc[acmag] = 1
ac dec 20 100 10G
let tv = -v(bncmo)/v(bncmi)
wrdata boostn_cm_tv.txt tv
alter @vpnc[acmag] = 0
alter @ipnc[acmag] = 1
ac dec 20 100 10G
let ti = i(vpnc)/(1 - i(vpnc))
wrdata boostn_cm_ti.txt ti
.endc
.end
