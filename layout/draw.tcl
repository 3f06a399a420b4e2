# ==============================================================================
# draw.tcl -- drawing procedures shared by the layout scripts
# ==============================================================================
# Sourcing this file defines procedures and draws nothing. Lengths are in um.

# ------------------------------------------------------------------------------
# Shapes and vias
# ------------------------------------------------------------------------------

proc i {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    paint $layer
}

proc via1 {x y} {
    box values [i [expr {$x - 0.13}]] [i [expr {$y - 0.13}]] \
        [i [expr {$x + 0.13}]] [i [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [i [expr {$x - 0.14}]] [i [expr {$y - 0.14}]] \
        [i [expr {$x + 0.14}]] [i [expr {$y + 0.14}]]
    sky130::via2_draw
}

# Vertical first-metal wire of strip width
proc stub {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] \
        [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

proc generator {kind} {
    set kit {
        nfet  sky130_fd_pr__nfet_01v8
        nlvt  sky130_fd_pr__nfet_01v8_lvt
        pfet  sky130_fd_pr__pfet_01v8
        plvt  sky130_fd_pr__pfet_01v8_lvt
    }
    if {![dict exists $kit $kind]} {
        error "no device kind $kind"
    }
    return [dict get $kit $kind]
}

# Generator offsets: the nwell of a PMOS widens the cell by 0.18 a side, the
# gate contact sits higher on a PMOS, and the fingers repeat at L + 0.29.
proc shape {kind w l nf} {
    set p [string match p* $kind]
    set side [expr {$p ? 0.18 : 0.0}]
    set pitch [expr {$l + 0.29}]
    dict create side $side pitch $pitch \
        span [expr {$nf * $pitch + 0.29 + 2 * $side}] \
        foot [expr {$p ? 0.31 : 0.13}] \
        contact [expr {$w + ($p ? 0.32 : 0.275)}]
}

proc place {name kind w l nf x y} {
    set device [generator $kind]
    set params [sky130::${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params botc 0
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$device $name {*}$params
}

# ------------------------------------------------------------------------------
# Fingers and chunks
# ------------------------------------------------------------------------------
# A device table holds name, kind, W, L, nf, drain, gate and source, with W
# the schematic's total width. A row is a list of chunk names. A name after a
# minus sign is a one-finger dummy, and a name with a colon and a count (M4:2)
# is a chunk of exactly that many fingers.

# Name, dummy flag and fixed finger count (0 when free) of a row token
proc token {text} {
    set dummy [string match -* $text]
    set name [string trimleft $text -]
    set fingers 0
    if {[regexp {^(.+):([0-9]+)$} $name -> name fingers]} {
        if {$dummy || $fingers < 1} {
            error "$text: only a device chunk takes a finger count"
        }
    }
    return [list $name $dummy $fingers]
}

proc device {devices name} {
    foreach {entry kind w l nf drain gate source} $devices {
        if {$entry eq $name} {
            return [list $kind $w $l $nf $drain $gate $source]
        }
    }
    error "$name is in the rows but not in the device table"
}

# Fingers of every chunk, device by device in row order. Fixed counts are
# kept, and the fingers left are shared by the free chunks, the earlier ones
# taking the odd fingers. Under L = 0.26 the generator alternates the gate
# contacts of neighbouring fingers between top and bottom, which the channels
# cannot reach, so such a device needs one chunk for every finger.
proc split_fingers {devices rows} {
    foreach {name kind w l nf drain gate source} $devices {
        set fixed($name) {}
    }
    foreach {region tokens} $rows {
        foreach text $tokens {
            lassign [token $text] name dummy fingers
            device $devices $name
            if {!$dummy} {lappend fixed($name) $fingers}
        }
    }

    set split {}
    foreach {name kind w l nf drain gate source} $devices {
        set chunks [llength $fixed($name)]
        set left $nf
        set free 0
        foreach n $fixed($name) {
            if {$n == 0} {incr free} else {incr left -$n}
        }
        if {$chunks == 0 || $left < $free || ($free == 0 && $left != 0)} {
            error "$name: chunks $fixed($name) do not share $nf fingers"
        }
        if {$l < 0.26 && $chunks != $nf} {
            error "$name at L = $l needs $nf chunks, one for each finger"
        }
        set fingers {}
        foreach n $fixed($name) {
            if {$n == 0} {
                set n [expr {int(ceil(double($left) / $free))}]
                incr left -$n
                incr free -1
            }
            lappend fingers $n
        }
        dict set split $name $fingers
    }
    return $split
}

# Chunks of one row, each taking its fingers off the front of the split
proc row_chunks {devices tokens rail split_name} {
    upvar $split_name split
    set row {}
    foreach text $tokens {
        lassign [token $text] name dummy
        lassign [device $devices $name] kind w l nf drain gate source
        if {$dummy} {
            set n 1
            set drain $rail
            set gate $rail
            set source $rail
        } else {
            set fingers [dict get $split $name]
            set n [lindex $fingers 0]
            dict set split $name [lrange $fingers 1 end]
        }
        set w [expr {double($w) / $nf}]
        lappend row [dict merge \
            [dict create name $name dummy $dummy kind $kind w $w l $l n $n \
                drain $drain gate $gate source $source] \
            [shape $kind $w $l $n]]
    }
    return $row
}

# Gate nets and strip nets of a row, in order of first use
proc row_nets {row} {
    set gate_nets {}
    set strip_nets {}
    foreach item $row {
        dict with item {}
        if {!$dummy && $gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $source $drain] {
            if {$net ni $strip_nets} {lappend strip_nets $net}
        }
    }
    return [list $gate_nets $strip_nets]
}

# Width of a row with gap between chunks, and height of its tallest chunk
proc row_extent {row gap} {
    set width [expr {-$gap}]
    set height 0.0
    foreach item $row {
        set width [expr {$width + $gap + [dict get $item span]}]
        set height [expr {max($height, [dict get $item contact] + 0.115)}]
    }
    return [list $width $height]
}

# A chunk right of centre counts its strips from the right, so the two halves
# mirror. With strapped set, the source strips are left undrawn and returned
# as {x y0 y1} for the caller's own strap.
proc chunk {cell item x base gate_track strip_track strapped} {
    dict with item {}
    place $cell $kind $w $l $n $x [expr {$base - $foot}]
    set first [expr {$x + $side + 0.145}]
    set last [expr {$first + $n * $pitch}]
    set flip [expr {($first + $last) > 0.0}]
    set pad_y [expr {$base + $contact}]

    if {$dummy} {
        set ty [dict get $strip_track $source]
        rect metal1 [expr {$first - 0.115}] $base [expr {$last + 0.115}] [expr {$pad_y + 0.115}]
        stub $first $base $ty
        land $first $ty
        return {}
    }

    rect metal1 [expr {$first + 0.165}] [expr {$pad_y - 0.115}] \
        [expr {$last - 0.165}] [expr {$pad_y + 0.115}]
    set gx [expr {$first + (int($n / 2) + 0.5) * $pitch}]
    set ty [dict get $gate_track $gate]
    stub $gx $pad_y $ty
    land $gx $ty

    set skipped {}
    for {set k 0} {$k <= $n} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        set net [expr {(($flip ? $n - $k : $k) % 2) ? $drain : $source}]
        set ty [dict get $strip_track $net]
        if {$strapped && $net eq $source} {
            lappend skipped $sx [expr {$base + 0.1}] $ty
            continue
        }
        stub $sx [expr {$base + 0.1}] $ty
        land $sx $ty
    }
    return $skipped
}

# Strips tied by a strap of their own: all stubs first, then one via each
proc strap {strips} {
    foreach {x y0 y1} $strips {
        stub $x $y0 $y1
    }
    foreach {x y0 y1} $strips {
        land $x $y1
    }
}

# ------------------------------------------------------------------------------
# Rings and taps
# ------------------------------------------------------------------------------

# Guard ring of a region (p: n-tap ring in an n-well, n: p-tap ring)
proc ring {region left right top bottom} {
    set params [dict merge $sky130::ruleset {viagb 90 viagt 90 viagl 90 viagr 90}]
    if {$region eq "p"} {
        dict set params plus_diff_type nsd
        dict set params plus_contact_type nsc
        dict set params sub_type nwell
        rect nwell [expr {$left - 0.5}] [expr {$bottom - 0.5}] \
            [expr {$right + 0.5}] [expr {$top + 0.5}]
    } else {
        dict set params plus_diff_type psd
        dict set params plus_contact_type psc
        dict set params sub_type psub
    }
    set cy [expr {($top + $bottom) / 2.0}]
    box values 0 [i $cy] 0 [i $cy]
    sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] $params

    # The generator leaves the corners of its metal1 open.
    foreach {x0 y0 x1 y1} [list $left $bottom $right $bottom $left $top $right $top \
            $left $bottom $left $top $right $bottom $right $top] {
        rect metal1 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    }
}

# Tap strip across a region. It carries local interconnect only, so the
# stubs above it cross freely.
proc tap_strip {region left right y} {
    if {$region eq "p"} {
        lassign {nsd nsc} diffusion contact
    } else {
        lassign {psd psc} diffusion contact
    }
    rect $diffusion $left [expr {$y - 0.205}] $right [expr {$y + 0.205}]
    rect $contact [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    rect li $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
}

# ------------------------------------------------------------------------------
# Tracks, spines and pins
# ------------------------------------------------------------------------------

# Via from a stub up to the track at y. The track is drawn later, only as far
# as its vias reach, so every via is noted here.
proc land {x y} {
    via1 $x $y
    lappend ::landings([format %.3f $y]) $x
}

# Ends of the track at y, past its outermost via or the extra points xs
proc reach {y xs} {
    set key [format %.3f $y]
    if {[info exists ::landings($key)]} {
        lappend xs {*}$::landings($key)
    }
    if {![llength $xs]} {
        error "no via lands on the track at $y"
    }
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}

# Second-metal track, tied down to the guard ring at both ends when tie is set
proc track {left right y width tie} {
    rect metal2 $left [expr {$y - $width / 2}] $right [expr {$y + $width / 2}]
    if {$tie} {
        via1 $left $y
        via1 $right $y
    }
}

# Third-metal spine at x over the tracks at ys, one via on each
proc spine {x ys width} {
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - $width / 2}] [expr {$y0 - 0.3}] \
        [expr {$x + $width / 2}] [expr {$y1 + 0.3}]
    foreach y $ys {via2 $x $y}
}

proc pin {net index layer x y} {
    box values [i [expr {$x - 0.2}]] [i [expr {$y - 0.2}]] [i [expr {$x + 0.2}]] [i [expr {$y + 0.2}]]
    label $net c $layer
    port make $index
}
