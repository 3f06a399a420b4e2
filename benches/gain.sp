gain -- open-loop DC gain of the gain-boosted OTA across the output range
* ==============================================================================
* gain.sp -- open-loop DC gain of the gain-boosted OTA
* ==============================================================================
.include fixtures/gain_env.spice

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

* The fixture leaves the sample's input-referred offset on the output
* difference, so the difference at a target of zero is taken first and every
* target is corrected by it.
alter vlevel dc = 0
op
let vos = v(outp) - v(outn)
set offset = "$&vos"
echo cm $cm offset $offset

foreach lev -0.5 -0.25 0 0.25 0.5
  let target = $lev - ($offset)
  alter vlevel dc = $&target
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
