# ==============================================================================
# ota.tcl -- layout of the folded-cascode OTA core
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

set cell ota

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# W is the schematic's total width, shared equally by the fingers of every
# chunk that the rows below give the device. A new size is an edit of this
# table alone unless split_fingers refuses the rows.

#         kind  W     L     nf    drain  gate  source
set devices {
    M1    nlvt  48    0.15  8     SPN    INP   TAIL
    M2    nlvt  48    0.15  8     SPP    INN   TAIL
    M3    nfet  116   0.5   29    TAIL   VBT   VSSA
    M4    pfet  480   0.5   120   SPN    VBP   VDDA
    M5    pfet  480   0.5   120   SPP    VBP   VDDA
    M6    plvt  360   0.5   36    OUTP   GPP   SPP
    M7    plvt  360   0.5   36    OUTN   GPN   SPN
    M8    nlvt  60    0.5   10    OUTP   GNP   SNP
    M9    nlvt  60    0.5   10    OUTN   GNN   SNN
    M10   nfet  42    1     14    SNP    VBN   VSSA
    M11   nfet  42    1     14    SNN    VBN   VSSA
    M12   nfet  36    1     12    SNP    CMC   VSSA
    M13   nfet  36    1     12    SNN    CMC   VSSA
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows run from the top down, PMOS (p) above NMOS (n). A name is one chunk of
# that device, and a name after a minus sign is a one-finger dummy of its shape
# with every terminal on the rail. The input pair is a common centroid over
# two rows (ABBA over BAAB). The folding sources repeat that pair of rows
# twice, and the sinks are interdigitated over two rows the same way. The
# tail's 29 fingers are split 10, 9, 10 so that the row mirrors about the
# centre.

set rows {
    p {-M4 M4 M5 M5 M4 -M4}
    p {-M4 M5 M4 M4 M5 -M4}
    p {-M4 M4 M5 M5 M4 -M4}
    p {-M4 M5 M4 M4 M5 -M4}
    p {-M6 M6 M7 M7 M6 -M6}
    n {-M8 M8 M9 M9 M8 -M8}
    n {-M10 M10 M11 M12 M13 -M10}
    n {-M10 M13 M12 M11 M10 -M10}
    n {-M1 M1 M2 M2 M1 M1 M2 M2 M1 -M1}
    n {-M1 M2 M1 M1 M2 M2 M1 M1 M2 -M1}
    n {-M3 M3:10 M3:9 M3:10 -M3}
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
set strapped_sources {}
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
        lappend strapped_sources {*}[chunk ${name}_[incr serial] $item $x $base \
            $gate_track $strip_track [expr {$name in $strapped}]]
        set x [expr {$x + [dict get $item span] + $gap}]
    }
}
set bottom($last_region) [expr {$y + 0.3}]

# ------------------------------------------------------------------------------
# Tail source strap
# ------------------------------------------------------------------------------
# Every source strip of the tail reaches the VSSA track through one via of
# its own, and the strips are joined nowhere else.

strap $strapped_sources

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
