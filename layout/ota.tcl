# ==============================================================================
# ota.tcl -- layout of the folded-cascode OTA core
# ==============================================================================

set cell ota

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# W is the schematic's total width, shared equally by the fingers of every
# chunk that the rows below give the device.

#         kind  W     L     nf    drain  gate  source
set devices {
    M1    nlvt  48    0.15  8     SPN    INP   TAIL
    M2    nlvt  48    0.15  8     SPP    INN   TAIL
    M3    nfet  116   0.5   58    TAIL   VBT   VSSA
    M4    pfet  240   0.5   120   SPN    VBP   VDDA
    M5    pfet  240   0.5   120   SPP    VBP   VDDA
    M6    plvt  240   0.5   24    OUTP   GPP   SPP
    M7    plvt  240   0.5   24    OUTN   GPN   SPN
    M8    nlvt  48    0.5   8     OUTP   GNP   SNP
    M9    nlvt  48    0.5   8     OUTN   GNN   SNN
    M10   nfet  14    1     14    SNP    VBN   VSSA
    M11   nfet  14    1     14    SNN    VBN   VSSA
    M12   nfet  12    1     12    SNP    CMC   VSSA
    M13   nfet  12    1     12    SNN    CMC   VSSA
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows run from the top down, PMOS (p) above NMOS (n). A name is one chunk of
# that device, and a name after a minus sign is a one-finger dummy of its shape
# with every terminal on the rail. The input pair is a common centroid over
# two rows (ABBA over BAAB), and the folding sources and sinks are
# interdigitated over two rows the same way.

set rows {
    p {-M4 M4 M5 M5 M4 -M4}
    p {-M4 M5 M4 M4 M5 -M4}
    p {-M6 M6 M7 M7 M6 -M6}
    n {-M8 M8 M9 M9 M8 -M8}
    n {-M10 M10 M11 M12 M13 -M10}
    n {-M10 M13 M12 M11 M10 -M10}
    n {-M1 M1 M2 M2 M1 M1 M2 M2 M1 -M1}
    n {-M1 M2 M1 M1 M2 M2 M1 M1 M2 -M1}
    n {-M3 M3 M3 -M3}
}

# Vertical metal3 spines, left to right, each pair mirrored about the centre
set spines {VBP SPN OUTN SNN INN VBN TAIL CMC INP SNP OUTP SPP {}}

# Devices whose source strips are tied by their own strap further down
set strapped {M3}

set ports {VDDA VSSA INP INN OUTP OUTN CMC VBT VBN VBP SNP SNN GNP GNN SPP SPN GPP GPN}

# ------------------------------------------------------------------------------
# Rules of the drawing, um
# ------------------------------------------------------------------------------

set gap          0.6
set track_width  0.4
set track_pitch  0.8
set spine_width  0.4
set spine_pitch  1.0
set margin       0.6
set ring_margin  1.2
set region_gap   3.0

array set kit {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}
array set rail {p VDDA n VSSA}

# ------------------------------------------------------------------------------
# Drawing helpers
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
    global kit
    set params [sky130::$kit($kind)_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params botc 0
    box values [i $x] [i $y] [i $x] [i $y]
    magic::gencell sky130::$kit($kind) $name {*}$params
}

# ------------------------------------------------------------------------------
# Chunks
# ------------------------------------------------------------------------------

drc off
snap internal
load $cell
box values 0 0 0 0

foreach {name kind w l nf drain gate source} $devices {
    set dev($name) [list $kind $w $l $nf $drain $gate $source]
    set chunks($name) 0
}
foreach {region tokens} $rows {
    foreach token $tokens {
        if {[string index $token 0] ne "-"} {incr chunks($token)}
    }
}
# Under L = 0.26 the generator alternates the gate contacts of neighbouring
# fingers between top and bottom, which the channels below cannot reach, so
# such a device needs one chunk for every finger.
foreach name [array names dev] {
    lassign $dev($name) kind w l nf
    if {$chunks($name) == 0 || $chunks($name) > $nf} {
        error "$name has $chunks($name) chunks for $nf fingers"
    }
    if {$l < 0.26 && $chunks($name) != $nf} {
        error "$name at L = $l needs $nf chunks, one for each finger"
    }
    set fingers_left($name) $nf
}

# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
# Gate nets run in a channel of metal2 tracks above each row and drain and
# source nets in one below it, each strip reaching its track by a first-metal
# stub and one via.

set y 0.0
set serial 0
set xmin 0.0
set xmax 0.0
set tracks {}
set taps {}
set strap {}
set last_region ""

foreach {region tokens} $rows {
    if {$region ne $last_region} {
        if {$last_region ne ""} {
            set bottom($last_region) $y
            set y [expr {$y - $region_gap - 2 * $ring_margin}]
        }
        set top($region) $y
        set last_region $region
    } else {
        lappend taps $region [expr {$y - 0.4}]
        set y [expr {$y - 0.8}]
    }

    # chunk list and the nets of both channels
    set row {}
    set width [expr {-$gap}]
    set height 0.0
    set gate_nets {}
    set strip_nets {}
    foreach token $tokens {
        set dummy [expr {[string index $token 0] eq "-"}]
        set name [string trimleft $token -]
        lassign $dev($name) kind w l nf drain gate source
        if {$dummy} {
            set n 1
            set drain $rail($region)
            set gate $rail($region)
            set source $rail($region)
        } else {
            set n [expr {int(ceil(double($fingers_left($name)) / $chunks($name)))}]
            incr fingers_left($name) -$n
            incr chunks($name) -1
            if {$gate ni $gate_nets} {lappend gate_nets $gate}
        }
        foreach net [list $source $drain] {
            if {$net ni $strip_nets} {lappend strip_nets $net}
        }
        set s [shape $kind [expr {double($w) / $nf}] $l $n]
        lappend row [list $name $dummy $kind [expr {double($w) / $nf}] $l $n \
            $drain $gate $source $s]
        set width [expr {$width + $gap + [dict get $s span]}]
        set height [expr {max($height, [dict get $s contact] + 0.115)}]
    }

    # gate channel
    set count [llength $gate_nets]
    foreach net $gate_nets {
        set gate_track($net) [expr {$y - ($count - 0.5 - [lsearch $gate_nets $net]) * $track_pitch}]
        lappend tracks [list $net $gate_track($net) $region]
    }
    set y [expr {$y - $count * $track_pitch - $margin}]
    set base [expr {$y - $height}]

    # strip channel
    set strip_top [expr {$base - $margin}]
    foreach net $strip_nets {
        set strip_track($net) [expr {$strip_top - ([lsearch $strip_nets $net] + 0.5) * $track_pitch}]
        lappend tracks [list $net $strip_track($net) $region]
    }
    set y [expr {$strip_top - [llength $strip_nets] * $track_pitch - 0.3}]

    # chunks, centred, mirrored on the right half
    set x [expr {-$width / 2.0}]
    set xmin [expr {min($xmin, $x)}]
    set xmax [expr {max($xmax, -$x)}]
    foreach chunk $row {
        lassign $chunk name dummy kind w l n drain gate source s
        dict with s {}
        place ${name}_[incr serial] $kind $w $l $n $x [expr {$base - $foot}]
        set first [expr {$x + $side + 0.145}]
        set last [expr {$first + $n * $pitch}]
        set flip [expr {($first + $last) > 0.0}]
        set pad_y [expr {$base + $contact}]

        if {$dummy} {
            rect metal1 [expr {$first - 0.115}] $base [expr {$last + 0.115}] [expr {$pad_y + 0.115}]
            stub $first $base $strip_track($source)
            via1 $first $strip_track($source)
        } else {
            rect metal1 [expr {$first + 0.165}] [expr {$pad_y - 0.115}] \
                [expr {$last - 0.165}] [expr {$pad_y + 0.115}]
            set gx [expr {$first + (int($n / 2) + 0.5) * $pitch}]
            stub $gx $pad_y $gate_track($gate)
            via1 $gx $gate_track($gate)
            for {set k 0} {$k <= $n} {incr k} {
                set sx [expr {$first + $k * $pitch}]
                set net [expr {(($flip ? $n - $k : $k) % 2) ? $drain : $source}]
                if {$name in $strapped && $net eq $source} {
                    lappend strap $sx [expr {$base + 0.1}] $strip_track($net)
                    continue
                }
                stub $sx [expr {$base + 0.1}] $strip_track($net)
                via1 $sx $strip_track($net)
            }
        }
        set x [expr {$x + [dict get $s span] + $gap}]
    }
}
set bottom($last_region) [expr {$y + 0.3}]

# ------------------------------------------------------------------------------
# Tail source strap
# ------------------------------------------------------------------------------
# Every source strip of the tail reaches the VSSA track through one via of
# its own, and the strips are joined nowhere else.

foreach {sx y0 y1} $strap {
    stub $sx $y0 $y1
}
foreach {sx y0 y1} $strap {
    via1 $sx $y1
}

# ------------------------------------------------------------------------------
# Guard rings, wells and tracks
# ------------------------------------------------------------------------------

set half_spines [expr {([llength $spines] - 1) * $spine_pitch / 2.0 + $spine_width}]
set left  [expr {min($xmin, -$half_spines) - $ring_margin}]
set right [expr {max($xmax, $half_spines) + $ring_margin}]

foreach region {p n} {
    set ring_top [expr {$top($region) + $ring_margin}]
    set ring_bottom [expr {$bottom($region) - $ring_margin}]
    set params [dict merge $sky130::ruleset {viagb 90 viagt 90 viagl 90 viagr 90}]
    if {$region eq "p"} {
        dict set params plus_diff_type nsd
        dict set params plus_contact_type nsc
        dict set params sub_type nwell
        rect nwell [expr {$left - 0.5}] [expr {$ring_bottom - 0.5}] \
            [expr {$right + 0.5}] [expr {$ring_top + 0.5}]
    } else {
        dict set params plus_diff_type psd
        dict set params plus_contact_type psc
        dict set params sub_type psub
    }
    set cy [expr {($ring_top + $ring_bottom) / 2.0}]
    box values 0 [i $cy] 0 [i $cy]
    sky130::guard_ring [expr {$right - $left}] [expr {$ring_top - $ring_bottom}] $params

    # The generator leaves the corners of its metal1 open.
    foreach {x0 y0 x1 y1} [list $left $ring_bottom $right $ring_bottom $left $ring_top $right $ring_top \
            $left $ring_bottom $left $ring_top $right $ring_bottom $right $ring_top] {
        rect metal1 [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
    }
}

# Tap strips between the rows of a region keep every device near a tap.
# They carry local interconnect only, so the stubs above them cross freely.
array set tap_layers {p {nsd nsc} n {psd psc}}
foreach {region ty} $taps {
    lassign $tap_layers($region) diffusion contact
    rect $diffusion $left [expr {$ty - 0.205}] $right [expr {$ty + 0.205}]
    rect $contact [expr {$left + 0.3}] [expr {$ty - 0.085}] [expr {$right - 0.3}] [expr {$ty + 0.085}]
    rect li $left [expr {$ty - 0.085}] $right [expr {$ty + 0.085}]
}

foreach track $tracks {
    lassign $track net ty region
    rect metal2 $left [expr {$ty - $track_width / 2}] $right [expr {$ty + $track_width / 2}]
    if {$net eq $rail($region)} {
        via1 $left $ty
        via1 $right $ty
    }
    lappend track_y($net) $ty
    lappend track_region($net) $region
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

foreach net [array names track_y] {
    set regions [lsort -unique $track_region($net)]
    set own_rail [expr {[llength $regions] == 1 && $net eq $rail($regions)}]
    if {[llength $track_y($net)] > 1 && !$own_rail && $net ni $spines} {
        error "$net runs in several channels and has no spine"
    }
}
set sx [expr {-([llength $spines] - 1) * $spine_pitch / 2.0}]
foreach net $spines {
    if {$net ne "" && [llength $track_y($net)] > 1} {
        set y0 [tcl::mathfunc::min {*}$track_y($net)]
        set y1 [tcl::mathfunc::max {*}$track_y($net)]
        rect metal3 [expr {$sx - $spine_width / 2}] [expr {$y0 - 0.3}] \
            [expr {$sx + $spine_width / 2}] [expr {$y1 + 0.3}]
        foreach ty $track_y($net) {via2 $sx $ty}
        set spine_x($net) $sx
    }
    set sx [expr {$sx + $spine_pitch}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 0
foreach net $ports {
    set ty [lindex $track_y($net) 0]
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        box values [i [expr {$x - 0.2}]] [i [expr {$ty - 0.2}]] [i [expr {$x + 0.2}]] [i [expr {$ty + 0.2}]]
        label $net c metal3
    } else {
        box values [i -0.2] [i [expr {$ty - 0.2}]] [i 0.2] [i [expr {$ty + 0.2}]]
        label $net c metal2
    }
    port make [incr index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "$cell: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
