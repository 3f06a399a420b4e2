gain -- open-loop DC gain of the gain-boosted OTA across the output range
* ==============================================================================
* gain.sp -- open-loop DC gain of the gain-boosted OTA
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
* Core, loads and CMFB sense capacitors
* ------------------------------------------------------------------------------
xdut vdda 0 inp inn outp outn cmc vbt vbn vbp vcn vcp ota_gb
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xcsp outp cmc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcsn outn cmc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* ------------------------------------------------------------------------------
* DC fixtures
* ------------------------------------------------------------------------------
* The differential fixture moves the input until the output difference equals
* vlevel, and the common-mode fixture drives CMC from VBCM plus the output
* common-mode error, as the switched-capacitor CMFB does, within the supplies
* so that a solution with the outputs at a rail stays in the models' range.
* Both act through 1 GH inductors, so at 1 Hz the core runs open loop with the
* AC input applied through the 1 F capacitors.
vlevel level 0 dc 0
eerr err 0 vol='v(outp) - v(outn) - v(level)'
edcp dcp 0 vol='v(vcmi) - 0.5*v(err)'
edcn dcn 0 vol='v(vcmi) + 0.5*v(err)'
lfp dcp inp 1G
lfn dcn inn 1G
cacp inp acp 1
cacn inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
ecmc cmcdc 0 vol='min(max(v(vbcm) + 100*(0.5*(v(outp) + v(outn)) - vcm), 0), vdd)'
lcmc cmcdc cmc 1G

* ------------------------------------------------------------------------------
* Five output levels at three common modes
* ------------------------------------------------------------------------------
* A booster's headroom is the least |vds| of its two load devices, the ones on
* the rail side of its output: boostp's PMOS loads below VDDA and boostn's NMOS
* loads above VSSA. It is taken from the cascode gate nodes, because an
* extracted leaf has its devices renumbered and cannot be probed by name.
.control
set noaskquit
save outp outn inp inn vdda xdut.gnp xdut.gnn xdut.gpp xdut.gpn
set gain_min = 1000
set ok = 1
* Output common mode within the function bench's bound of 20 mV around VCM
foreach cm 0.83 0.85 0.87
alterparam vcm = $cm
reset
foreach lev -0.5 -0.25 0 0.25 0.5
  alter vlevel dc = $lev
  op
  let vop = v(outp)
  let von = v(outn)
  if abs(vop - von - $lev) > 1e-3
    set ok = 0
  end
  if vop < 0.579 | vop > 1.121 | von < 0.579 | von > 1.121
    set ok = 0
  end
  let mbp = 1000*(v(vdda) - max(v(xdut.gnp), v(xdut.gnn)))
  let mbn = 1000*min(v(xdut.gpp), v(xdut.gpn))
  let gnp = v(xdut.gnp)
  let gnn = v(xdut.gnn)
  let gpp = v(xdut.gpp)
  let gpn = v(xdut.gpn)
  set s_gnp = "$&gnp"
  set s_gnn = "$&gnn"
  set s_gpp = "$&gpp"
  set s_gpn = "$&gpn"
  set s_mbp = "$&mbp"
  set s_mbn = "$&mbn"
  echo cm $cm level $lev outp $&vop outn $&von gnp $&gnp gnn $&gnn gpp $&gpp gpn $&gpn headroom $&mbp $&mbn
  ac lin 1 1 1
  let g = real(db(v(outp) - v(outn)) - db(v(inp) - v(inn)))
  echo cm $cm level $lev gain_db $&g
  if g < $gain_min
    set gain_min = "$&g"
    set w_gnp = "$s_gnp"
    set w_gnn = "$s_gnn"
    set w_gpp = "$s_gpp"
    set w_gpn = "$s_gpn"
    set w_mbp = "$s_mbp"
    set w_mbn = "$s_mbn"
  end
end
end
if $ok > 0
  echo "gain_db = $gain_min"
  echo "vgnp = $w_gnp"
  echo "vgnn = $w_gnn"
  echo "vgpp = $w_gpp"
  echo "vgpn = $w_gpn"
  echo "headroom_gn_mv = $w_mbp"
  echo "headroom_gp_mv = $w_mbn"
else
  echo "gain: output levels not reached, no figure"
end
.endc
.end
