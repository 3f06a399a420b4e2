# ==============================================================================
# boostn.tcl -- layout of the NMOS-input booster
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell boostn

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# W is the schematic's total width, shared equally by the fingers of every
# chunk that the rows below give the device. A new size is an edit of this
# table alone unless split_fingers refuses the rows.

#         kind  W     L     nf    drain  gate  source
set devices {
    M1    nfet  12    1     4     TAIL   VBN   VSSA
    M2    nfet  16    0.5   8     FP     SPP   TAIL
    M3    nfet  16    0.5   8     FN     SPN   TAIL
    M4    pfet  44    0.5   11    FP     VBP   VDDA
    M5    pfet  44    0.5   11    FN     VBP   VDDA
    M6    plvt  16    0.5   4     GPP    VCP   FP
    M7    plvt  16    0.5   4     GPN    VCP   FN
    M8    nfet  4     2     2     GPP    CMI   VSSA
    M9    nfet  4     2     2     GPN    CMI   VSSA
    M10   plvt  16    0.5   4     VSSA   GPP   CA
    M11   plvt  16    0.5   4     CMO    VCP   CA
    M12   plvt  16    0.5   4     VSSA   GPN   CB
    M13   plvt  16    0.5   4     CMO    VCP   CB
    M14   pfet  40    0.5   10    CA     VBP   VDDA
    M15   pfet  40    0.5   10    CB     VBP   VDDA
    M16   nfet  8     2     4     CMO    CMO   VSSA
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows run from the top down, PMOS (p) above NMOS (n). A name is one chunk of
# that device, and a name after a minus sign is a one-finger dummy of its shape
# with every terminal on the rail. The tail is split about the input pair. M4
# and M5 have eleven fingers each, so they are a common centroid over two
# rows whose chunks mirror about the centre (ABABA over BABAB, 2, 3, 1, 3, 2
# fingers). M14 and M15 flank them, crossed between the two rows.

set rows {
    p {-M14 M14 -M14 -M4 M4:2 M5:3 M4:1 M5:3 M4:2 -M4 -M14 M15 -M14}
    p {-M14 M15 -M14 -M4 M5:2 M4:3 M5:1 M4:3 M5:2 -M4 -M14 M14 -M14}
    p {-M6 M6 M7 M7 M6 -M6 -M10 M10 M11 M13 M12 -M10}
    n {-M8 M8 M9 M9 M8 -M8 -M16 M16 M16 -M16}
    n {-M1 M1 -M1 -M2 M2 M3 M3 M2 -M2 -M1 M1 -M1}
}

# Vertical metal3 spines, left to right, each pair mirrored about the centre
set spines {VDDA VBP SPP FP CA GPP TAIL VCP GPN CB FN SPN CMO VSSA}

set ports {VDDA VSSA SPP SPN GPP GPN VCP CMO CMI VBP VBN}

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

array set rail {p VDDA n VSSA}

# ------------------------------------------------------------------------------
# Chunks
# ------------------------------------------------------------------------------

drc off
snap internal
load $cell
box values 0 0 0 0

set split [split_fingers $devices $rows]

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

    set row [row_chunks $devices $tokens $rail($region) split]
    lassign [row_nets $row] gate_nets strip_nets
    lassign [row_extent $row $gap] width height

    # gate channel
    set gate_track {}
    set count [llength $gate_nets]
    foreach net $gate_nets {
        set ty [expr {$y - ($count - 0.5 - [lsearch $gate_nets $net]) * $track_pitch}]
        dict set gate_track $net $ty
        lappend tracks [list $net $ty $region]
    }
    set y [expr {$y - $count * $track_pitch - $margin}]
    set base [expr {$y - $height}]

    # strip channel
    set strip_track {}
    set strip_top [expr {$base - $margin}]
    foreach net $strip_nets {
        set ty [expr {$strip_top - ([lsearch $strip_nets $net] + 0.5) * $track_pitch}]
        dict set strip_track $net $ty
        lappend tracks [list $net $ty $region]
    }
    set y [expr {$strip_top - [llength $strip_nets] * $track_pitch - 0.3}]

    # chunks, centred, mirrored on the right half
    set x [expr {-$width / 2.0}]
    set xmin [expr {min($xmin, $x)}]
    set xmax [expr {max($xmax, -$x)}]
    foreach item $row {
        set name [dict get $item name]
        chunk ${name}_[incr serial] $item $x $base $gate_track $strip_track 0
        set x [expr {$x + [dict get $item span] + $gap}]
    }
}
set bottom($last_region) [expr {$y + 0.3}]

# ------------------------------------------------------------------------------
# Guard rings, wells and taps
# ------------------------------------------------------------------------------

set half_spines [expr {([llength $spines] - 1) * $spine_pitch / 2.0 + $spine_width}]
set left  [expr {min($xmin, -$half_spines) - $ring_margin}]
set right [expr {max($xmax, $half_spines) + $ring_margin}]

foreach region {p n} {
    ring $region $left $right [expr {$top($region) + $ring_margin}] \
        [expr {$bottom($region) - $ring_margin}]
}

# Tap strips between the rows of a region keep every device near a tap.
foreach {region ty} $taps {
    tap_strip $region $left $right $ty
}

# ------------------------------------------------------------------------------
# Tracks and spines
# ------------------------------------------------------------------------------
# A rail track in its own region crosses the block and is tied to the ring at
# both ends. Every other track ends just past its outermost via or its spine,
# to keep the metal2 of each signal net short.

foreach item $tracks {
    lassign $item net ty region
    lappend track_y($net) $ty
    lappend track_region($net) $region
}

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
        set spine_x($net) $sx
    }
    set sx [expr {$sx + $spine_pitch}]
}

foreach item $tracks {
    lassign $item net ty region
    if {$net eq $rail($region)} {
        set ends [list $left $right]
        track $left $right $ty $track_width 1
    } else {
        set extra {}
        if {[info exists spine_x($net)]} {lappend extra $spine_x($net)}
        set ends [reach $ty $extra]
        track {*}$ends $ty $track_width 0
    }
    if {$ty == [lindex $track_y($net) 0]} {
        set track_x($net) [expr {([lindex $ends 0] + [lindex $ends 1]) / 2.0}]
    }
}

foreach net [array names spine_x] {
    spine $spine_x($net) $track_y($net) $spine_width
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 0
foreach net $ports {
    set ty [lindex $track_y($net) 0]
    if {[info exists spine_x($net)]} {
        pin $net [incr index] metal3 $spine_x($net) $ty
    } else {
        pin $net [incr index] metal2 $track_x($net) $ty
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "$cell: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
