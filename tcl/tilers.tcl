# ------------------------------------------------------------------------------
# tilers.tcl    common-centroid array, dummy border and guard ring tilers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] segment_map.tcl]
source [file join [file dirname [info script]] ring.tcl]

namespace eval tiler {}

# ==============================================================================
# Cells and instances
# ==============================================================================

# Width and height (internal units) of a cell, from a trial instance that is
# deleted again. Magic only prints a message for a cell it cannot read.
proc tiler::site {cell} {
    set edit [cellname list self]
    set before [llength [cellname list childinst $edit]]
    select clear
    box values 0 0 0 0
    getcell $cell
    if {[llength [cellname list childinst $edit]] != $before + 1} {
        error "tiler: cell $cell could not be read"
    }
    lassign [box values] x1 y1 x2 y2
    delete
    select clear
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tiler: cell $cell is empty"
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc tiler::place {cell name x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $cell
    identify $name
    select clear
}

# Instances of the edit cell, each as {name cell x1 y1 x2 y2} (internal units)
proc tiler::instances {} {
    set found {}
    foreach name [cellname list childinst [cellname list self]] {
        select cell $name
        lappend found [list $name [instance list celldef] {*}[box values]]
    }
    select clear
    return $found
}

# ==============================================================================
# Common-centroid array
# ==============================================================================

# Places the sites of a segment map with their lower left corner at x, y
# (um). Segment sites take the unit cell and D sites the dummy cell, and each
# instance is named SEGMENT_rROW_cCOLUMN, with row 0 at the bottom. Every
# input is checked before the first instance is placed.
proc tiler::cc_array {map expected unit dummy {x 0} {y 0}} {
    set grid [segment_map::parse $map $expected]
    set x0 [paint::units $x]
    set y0 [paint::units $y]

    set edit [cellname list self]
    if {[llength [cellname list childinst $edit]] > 0} {
        error "tiler: cell $edit already holds instances"
    }
    set size [site $unit]
    lassign $size width height
    set dummy_size [site $dummy]
    if {$dummy_size ne $size} {
        error "tiler: $dummy is [join $dummy_size x], $unit is [join $size x]; they must share one site"
    }

    set row 0
    foreach line [dict get $grid sites] {
        set column 0
        foreach name $line {
            set cell [expr {$name eq $segment_map::dummy ? $dummy : $unit}]
            place $cell ${name}_r${row}_c$column \
                [expr {$x0 + $column * $width}] [expr {$y0 + $row * $height}]
            incr column
        }
        incr row
    }
    return [list [dict get $grid rows] [dict get $grid columns]]
}

# ==============================================================================
# Dummy border
# ==============================================================================

# Rings the instances of the edit cell with one row and one column of dummy
# sites on every side. The array must fill a rectangle of whole dummy sites.
# Border instances are named B_S_i and B_N_i along the bottom and top (corners
# included) and B_W_j and B_E_j up the left and right sides.
proc tiler::dummy_border {dummy} {
    set placed [instances]
    if {[llength $placed] == 0} {
        error "tiler: cell [cellname list self] holds no array to border"
    }
    lassign [site $dummy] width height

    set left   [lindex [lsort -integer -index 2 $placed] 0 2]
    set bottom [lindex [lsort -integer -index 3 $placed] 0 3]
    set right  [lindex [lsort -integer -index 4 $placed] end 4]
    set top    [lindex [lsort -integer -index 5 $placed] end 5]
    foreach {low high pitch side} [list $left $right $width width $bottom $top $height height] {
        if {($high - $low) % $pitch} {
            error "tiler: the array's $side of [expr {$high - $low}] units is not a whole number of $pitch-unit dummy sites"
        }
    }
    foreach instance $placed {
        lassign $instance name cell x1 y1 x2 y2
        if {($x1 - $left) % $width || ($y1 - $bottom) % $height
                || $x2 - $x1 != $width || $y2 - $y1 != $height} {
            error "tiler: instance $name of $cell is off the dummy site grid"
        }
    }

    set columns [expr {($right - $left) / $width}]
    set rows    [expr {($top - $bottom) / $height}]
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$left + $column * $width}]
        place $dummy B_S_[expr {$column + 1}] $x [expr {$bottom - $height}]
        place $dummy B_N_[expr {$column + 1}] $x $top
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$bottom + $row * $height}]
        place $dummy B_W_$row [expr {$left - $width}] $y
        place $dummy B_E_$row $right $y
    }
    return [expr {2 * ($columns + 2) + 2 * $rows}]
}

# ==============================================================================
# Guard ring
# ==============================================================================

# Rings the box x1 y1 x2 y2 (um) with tap corners and segments, the box being
# the ring's outer edge. Each side between two corners takes the segments of
# ring::offsets, which close it exactly. Corners are named PREFIX_SW,
# PREFIX_SE, PREFIX_NE and PREFIX_NW, segments PREFIX_S_i and PREFIX_N_i along
# the bottom and top from the left and PREFIX_W_j and PREFIX_E_j up the sides.
# Every input is checked before the first instance is placed. Returns the
# number of instances.
proc tiler::guard_ring {x1 y1 x2 y2 segment corner prefix} {
    set box [list $x1 $y1 $x2 $y2]
    set units {}
    foreach value $box {
        if {![ring::number $value]} {
            error "tiler: guard ring box {$box} holds '$value', which is not a number"
        }
        if {[catch {paint::units $value} unit]} {
            error "tiler: guard ring box {$box} is off the 0.005 um grid at $value"
        }
        lappend units $unit
    }
    lassign $units left bottom right top
    set band [paint::units $ring::band]
    if {$right < $left || $top < $bottom} {
        error "tiler: guard ring box {$box} is negative, its upper right corner lies below or left of its lower left"
    }
    set width  [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    if {$width < 2 * $band || $height < 2 * $band} {
        error [format "tiler: guard ring box {%s} is %.3f x %.3f um, too small to hold two %.2f um corners a side" \
            $box [expr {$width / 200.0}] [expr {$height / 200.0}] $ring::band]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $prefix]} {
        error "tiler: guard ring prefix '$prefix' is not a plain name"
    }
    set edit [cellname list self]
    if {[lsearch -glob [cellname list childinst $edit] ${prefix}_*] >= 0} {
        error "tiler: cell $edit already holds instances named ${prefix}_*"
    }
    set across [lindex [site $segment] 1]
    if {$across > $band} {
        error [format "tiler: tap segment %s is %.3f um across, wider than the %.2f um band" $segment [expr {$across / 200.0}] $ring::band]
    }
    site $corner
    set bottom_offsets [ring::offsets [format %.3f [expr {($width - 2 * $band) / 200.0}]]]
    set side_offsets   [ring::offsets [format %.3f [expr {($height - 2 * $band) / 200.0}]]]

    # um from here, for ring::place
    set band  $ring::band
    set pitch $ring::segment
    set far_x [expr {$x2 - $band}]
    set far_y [expr {$y2 - $band}]
    set placed {}
    foreach {name orientation x y} [list SW 0 $x1 $y1 SE h $far_x $y1 NE 180 $far_x $far_y NW v $x1 $far_y] {
        lappend placed ${prefix}_$name [list $corner $orientation $band $band $x $y]
    }
    set index 0
    foreach offset $bottom_offsets {
        set x [expr {$x1 + $band + $offset}]
        lappend placed ${prefix}_S_$index [list $segment 0 $pitch $band $x $y1]
        lappend placed ${prefix}_N_$index [list $segment v $pitch $band $x $far_y]
        incr index
    }
    set index 0
    foreach offset $side_offsets {
        set y [expr {$y1 + $band + $offset}]
        lappend placed ${prefix}_W_$index [list $segment 90 $pitch $band $x1 $y]
        lappend placed ${prefix}_E_$index [list $segment 270 $pitch $band $far_x $y]
        incr index
    }

    select clear
    foreach {name placement} $placed {
        ring::place {*}$placement
        identify $name
        select clear
    }
    return [expr {[llength $placed] / 2}]
}
