gain_edge -- open-loop DC gain of the gain-boosted OTA at the range edges
* ==============================================================================
* gain_edge.sp -- open-loop DC gain at the output range edges
* ==============================================================================
.include fixtures/gain_env.spice

* ------------------------------------------------------------------------------
* Both range edges at three common modes
* ------------------------------------------------------------------------------
* The lowest gain of the range lies at one of its edges, so the mismatch rows
* take only the two edge levels of the gain bench, at about half its run time.
.control
set noaskquit
save outp outn inp inn
set gain_min = 1000
set ok = 1
foreach cm 0.83 0.85 0.87
alterparam vcm = $cm
reset

* offset of the sample, as in the gain bench
alter vlevel dc = 0
op
let vos = v(outp) - v(outn)
set offset = "$&vos"
echo cm $cm offset $offset

foreach lev -0.5 0.5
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
  echo cm $cm level $lev outp $&vop outn $&von
  ac lin 1 1 1
  let g = real(db(v(outp) - v(outn)) - db(v(inp) - v(inn)))
  echo cm $cm level $lev gain_db $&g
  if g < $gain_min
    set gain_min = "$&g"
  end
end
end
if $ok > 0
  echo "gain_db = $gain_min"
else
  echo "gain_edge: output levels not reached, no figure"
end
.endc
.end
