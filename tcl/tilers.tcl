# ------------------------------------------------------------------------------
# tilers.tcl    array, border, strap and guard ring tilers
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]
source [file join [file dirname [info script]] segment_map.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] straps.tcl]
source [file join [file dirname [info script]] finger.tcl]
source [file join [file dirname [info script]] pair_pattern.tcl]

namespace eval tiler {}

# ==============================================================================
# Cells and instances
# ==============================================================================

# Width and height (internal units) of a cell, from a trial instance that is
# deleted again. Magic only prints a message for a cell it cannot read, and
# refuses a copy laid exactly on an instance of the same cell, so the trial
# goes beyond the edit cell's bounding box.
proc tiler::site {cell} {
    set edit [cellname list self]
    set before [llength [cellname list childinst $edit]]
    select top cell
    lassign [box values] left bottom right top
    select clear
    set x [expr {$right + 1000}]
    set y [expr {$top + 1000}]
    box values ${x}i ${y}i ${x}i ${y}i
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

# ==============================================================================
# Straps
# ==============================================================================

# Checks a strap plan against the expected segments; returns the plan's
# lines. The plan is a dict of gates (segment to gate net), outputs (segment
# to the net of its OUT stripe, where that is not OUT), lines (the nets of a
# row's metal 3 lines from the bottom) and joins (site column to the net of
# its metal 4 join, VDD where none is given).
proc tiler::strap_plan {plan expected columns} {
    foreach key {gates outputs lines joins} {
        if {![dict exists $plan $key]} {
            error "tiler: the strap plan has no $key"
        }
    }
    set lines [dict get $plan lines]
    foreach segment [dict keys $expected] {
        if {![dict exists [dict get $plan gates] $segment]} {
            error "tiler: segment $segment has no gate line in the strap plan"
        }
    }
    foreach key {gates outputs} {
        dict for {segment net} [dict get $plan $key] {
            if {![dict exists $expected $segment]} {
                error "tiler: the strap plan's $key name an unknown segment '$segment'"
            }
            if {$net ni $lines} {
                error "tiler: segment $segment's $key net $net has no line"
            }
        }
    }
    foreach net {VBC VBP OUT VDD} {
        if {$net ni $lines} {
            error "tiler: the line order {$lines} has no $net line"
        }
    }
    set last [expr {[llength $lines] - 1}]
    lassign [straps::line $last] y1 y2
    if {$y2 > $unit_site::height} {
        error "tiler: [llength $lines] lines reach [format %.2f $y2] um, past the $unit_site::height um site"
    }

    # OUT must keep a shield line from both bias nets
    foreach index [lsearch -all -exact $lines OUT] {
        foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
            set net [lindex $lines $neighbour]
            if {$neighbour >= 0 && $net in {VBP VBC}} {
                error "tiler: the line order {$lines} puts OUT beside $net"
            }
        }
    }

    set joined [dict create]
    set listed {}
    foreach {column net} [dict get $plan joins] {
        if {![regexp {^(0|[1-9][0-9]*)$} $column]} {
            error "tiler: join column '$column' is not a plain column number"
        }
        if {$column >= $columns} {
            error "tiler: join column '$column' is outside the $columns site columns"
        }
        if {$column in $listed} {
            error "tiler: join column $column is given twice"
        }
        if {$net ni $lines} {
            error "tiler: join column $column carries $net, which has no line"
        }
        lappend listed $column
        dict set joined $net {}
    }
    if {[llength $listed] < $columns} {
        dict set joined VDD {}
    }
    foreach net [straps::nets $lines] {
        if {![dict exists $joined $net]} {
            error "tiler: no metal 4 join carries $net"
        }
    }
    return $lines
}

# The placed sites of the edit cell against the map: a dict of row,column
# (from the bottom left, border included) to the segment of that site, or
# the dummy name for a dummy. Fails unless every site holds the cell and the
# name that the map gives it.
proc tiler::strap_sites {grid unit dummy} {
    set rows    [dict get $grid rows]
    set columns [dict get $grid columns]
    lassign [site $unit] width height

    set placed [instances]
    set expected [expr {($rows + 2) * ($columns + 2)}]
    if {[llength $placed] != $expected} {
        error "tiler: the map does not match the placed array: [llength $placed] instances, $expected sites with the border"
    }
    set left   [lindex [lsort -integer -index 2 $placed] 0 2]
    set bottom [lindex [lsort -integer -index 3 $placed] 0 3]

    foreach instance $placed {
        lassign $instance name cell x1 y1 x2 y2
        if {($x1 - $left) % $width || ($y1 - $bottom) % $height
                || $x2 - $x1 != $width || $y2 - $y1 != $height} {
            error "tiler: the map does not match the placed array: $name is off the site grid"
        }
        set key [expr {($y1 - $bottom) / $height}],[expr {($x1 - $left) / $width}]
        if {[info exists at($key)]} {
            error "tiler: the map does not match the placed array: $at($key) and $name share a site"
        }
        set at($key) [list $name $cell]
    }

    set sites [dict create]
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            if {![info exists at($row,$column)]} {
                error "tiler: the map does not match the placed array: site row $row, column $column is empty"
            }
            lassign $at($row,$column) name cell
            set core [expr {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns}]
            set segment $segment_map::dummy
            if {$core} {
                set segment [lindex [dict get $grid sites] $row-1 $column-1]
            }
            set want [expr {$segment eq $segment_map::dummy ? $dummy : $unit}]
            if {$cell ne $want || ($core && $name ne "${segment}_r[expr {$row - 1}]_c[expr {$column - 1}]")} {
                error "tiler: the map does not match the placed array: $name, a $cell, sits where the map has $segment"
            }
            dict set sites $row,$column $segment
        }
    }
    return [list $sites $left $bottom $width $height]
}

# Wires a placed array (cc_array and dummy_border) from its segment map.
# Every row of sites carries the plan's metal 3 lines along its length, and
# each unit joins its metal 2 stripes to the lines of its own nets, one via2
# to each line of the net. Dummy sites join only their VDD stripe. Every site
# column carries one metal 4 join at the same offset, with a via3 onto each
# line of its net in every row, and each net takes a port label at the foot
# of its first join. Every input is checked before the first shape is
# painted. Returns the nets in port order.
proc tiler::straps {map expected plan unit dummy} {
    set grid [segment_map::parse $map $expected]
    set rows    [expr {[dict get $grid rows] + 2}]
    set columns [expr {[dict get $grid columns] + 2}]
    lassign [strap_sites $grid $unit $dummy] sites left bottom width height
    set lines [strap_plan $plan $expected $columns]
    set gates   [dict get $plan gates]
    set outputs [dict get $plan outputs]

    # um from here
    set left   [expr {$left / 200.0}]
    set bottom [expr {$bottom / 200.0}]
    set width  [expr {$width / 200.0}]
    set height [expr {$height / 200.0}]
    set right  [expr {$left + $columns * $width}]
    set top    [expr {$bottom + $rows * $height}]

    # row lines
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$bottom + $row * $height}]
        for {set index 0} {$index < [llength $lines]} {incr index} {
            lassign [straps::line $index] y1 y2
            paint::rect metal3 $left [expr {$base + $y1}] $right [expr {$base + $y2}]
        }
    }

    # via2 joins
    dict for {key segment} $sites {
        lassign [split $key ,] row column
        set nets [dict create VDD VDD]
        if {$segment ne $segment_map::dummy} {
            set output OUT
            if {[dict exists $outputs $segment]} {
                set output [dict get $outputs $segment]
            }
            dict set nets VBC VBC
            dict set nets VBP VBP
            dict set nets G   [dict get $gates $segment]
            dict set nets OUT $output
        }
        set x [expr {$left + $column * $width}]
        set y [expr {$bottom + $row * $height}]
        dict for {stripe net} $nets {
            lassign [straps::stripe $stripe] x1 x2
            foreach index [lsearch -all -exact $lines $net] {
                lassign [straps::line $index] y1 y2
                straps::via2 [expr {$x + $x1}] [expr {$x + $x2}] [expr {$y + $y1}] [expr {$y + $y2}]
            }
        }
    }

    # metal 4 joins, one per column
    set joins [dict get $plan joins]
    set labelled {}
    for {set column 0} {$column < $columns} {incr column} {
        set net VDD
        if {[dict exists $joins $column]} {
            set net [dict get $joins $column]
        }
        lassign [straps::join_span $left $column] x1 x2
        paint::rect metal4 $x1 $bottom $x2 $top
        for {set row 0} {$row < $rows} {incr row} {
            set base [expr {$bottom + $row * $height}]
            foreach index [lsearch -all -exact $lines $net] {
                lassign [straps::line $index] y1 y2
                straps::via3 $x1 $x2 [expr {$base + $y1}] [expr {$base + $y2}]
            }
        }
        if {$net ni $labelled} {
            lappend labelled $net
            set port [expr {[lsearch -exact [straps::nets $lines] $net] + 1}]
            paint::pin $net metal4 $x1 $bottom $x2 [expr {$bottom + $straps::width}] $port
        }
    }
    return [straps::nets $lines]
}

# ==============================================================================
# Antenna tie-downs
# ==============================================================================

# Places a tie-down at the end of every gate line of every row, in a strip
# of well that starts at x (um) beside an array whose sites are height um
# high from y, and joins each to its line with a metal 2 stub and a via2.
# The lower half of the gate lines take cells below the lines, the upper
# half flipped cells above them, so that the strip is half as wide as one
# row of cells. The cells' VDD rails run on to rail_end. Cells are named
# T_rROW_NET. Returns the strip's width (um).
proc tiler::tiedowns {cell plan x y rows height rail_end} {
    foreach value [list $x $y $height $rail_end] {
        if {![ring::number $value]} {
            error "tiler: tie-down position '$value' is not a number"
        }
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "tiler: tie-downs need a whole number of rows, not '$rows'"
    }
    set size [site $cell]
    set want [list [paint::units $tiedown::width] [paint::units $tiedown::height]]
    if {$size ne $want} {
        error "tiler: tie-down cell $cell is [join $size x], not the [join $want x] that tcl/tiedown.tcl describes"
    }
    set edit [cellname list self]
    if {[lsearch -glob [cellname list childinst $edit] T_r*] >= 0} {
        error "tiler: cell $edit already holds tie-downs"
    }
    set lines [dict get $plan lines]
    set indices [straps::gate_lines $plan]
    if {[llength $indices] == 0} {
        error "tiler: the strap plan has no gate line"
    }
    set lower [expr {([llength $indices] + 1) / 2}]
    set strip [straps::strip $plan]
    if {$rail_end < $x + $strip} {
        error "tiler: the tie-down rails end at $rail_end um, inside the $strip um strip"
    }

    lassign $tiedown::pad pad_x1 pad_y1 pad_x2 pad_y2
    lassign $tiedown::rail rail_y1 rail_y2
    set cell_height $tiedown::height
    paint::rect nwell $x $y [expr {$x + $strip}] [expr {$y + $rows * $height}]
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$y + $row * $height}]
        set below [expr {$base + $straps::inset}]
        set above [expr {$base + $height - $straps::inset - $cell_height}]

        # rails
        paint::rect metal1 $x [expr {$below + $rail_y1}] $rail_end [expr {$below + $rail_y2}]
        paint::rect metal1 $x [expr {$above + $cell_height - $rail_y2}] $rail_end [expr {$above + $cell_height - $rail_y1}]

        set position 0
        foreach index $indices {
            set net [lindex $lines $index]
            set slot [expr {$position < $lower ? $position : $position - $lower}]
            set cell_x [expr {$x + $slot * $tiedown::width}]
            lassign [straps::line $index] line_y1 line_y2
            set line_y1 [expr {$base + $line_y1}]
            set line_y2 [expr {$base + $line_y2}]
            set stub_x1 [expr {$cell_x + $pad_x1 - 0.01}]
            set stub_x2 [expr {$cell_x + $pad_x2 + 0.01}]
            if {$position < $lower} {
                ring::place $cell 0 $tiedown::width $cell_height $cell_x $below
                set stub [list [expr {$below + $pad_y1}] [expr {$line_y2 + 0.02}]]
            } else {
                ring::place $cell v $tiedown::width $cell_height $cell_x $above
                set stub [list [expr {$line_y1 - 0.02}] [expr {$above + $cell_height - $pad_y1}]]
            }
            identify T_r${row}_$net
            select clear
            lassign $stub stub_y1 stub_y2
            paint::rect metal2 $stub_x1 $stub_y1 $stub_x2 $stub_y2
            paint::rect metal3 $x $line_y1 [expr {$stub_x2 + 0.05}] $line_y2
            straps::via2 $stub_x1 $stub_x2 $line_y1 $line_y2
            incr position
        }
    }
    return $strip
}

# ==============================================================================
# Matched pair
# ==============================================================================

# Checks a pair's nets, a dict of A and B (each a dict of the finger's D, G
# and S nets) and bulk. Returns the nets in line order, which is the pair's
# port order.
proc tiler::pair_nets {nets} {
    foreach key {A B bulk} {
        if {[catch {dict exists $nets $key} found] || !$found} {
            error "tiler: the pair's nets '$nets' name no $key"
        }
    }
    set names {}
    foreach device {A B} {
        set terminals [dict get $nets $device]
        foreach terminal {D G S} {
            if {[catch {dict exists $terminals $terminal} found] || !$found} {
                error "tiler: device $device's nets '$terminals' give no $terminal"
            }
        }
    }
    foreach terminal {G D S} {
        foreach device {A B} {
            lappend names [dict get $nets $device $terminal]
        }
    }
    lappend names [dict get $nets bulk]
    foreach name $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "tiler: pair net '$name' is not a plain name"
        }
    }

    # The centroid check finds each device by its gate net.
    set gate_a [dict get $nets A G]
    set gate_b [dict get $nets B G]
    if {$gate_a eq $gate_b} {
        error "tiler: A and B share the gate net $gate_a, so the pair is one device"
    }
    if {[dict get $nets bulk] in [list $gate_a $gate_b]} {
        error "tiler: a gate of the pair is on the bulk net [dict get $nets bulk]"
    }
    return [straps::nets $names]
}

# Places a matched pair from a pattern (see pair_pattern::parse) with its
# lower left corner at x, y (um): each row of fingers between two dummy
# fingers, row 0 at the bottom. Fingers are named A_rROW_cCOLUMN and
# B_rROW_cCOLUMN and dummies D_rROW_cCOLUMN, column 0 being the left dummy.
# Each row carries one metal 3 line for each net, each finger stripe takes
# a via2 onto the line of its net, and a dummy only its bulk stripe. Two
# rows are joined by one metal 4 line for each net. Each net is a port,
# labelled on its bottom-row line. Every input is checked before the first
# instance is placed. Returns the nets in port order.
proc tiler::matched_pair {pattern finger dummy nets {x 0} {y 0}} {
    set grid [pair_pattern::parse $pattern]
    set lines [pair_nets $nets]
    set x0 [paint::units $x]
    set y0 [paint::units $y]

    set edit [cellname list self]
    if {[llength [cellname list childinst $edit]] > 0} {
        error "tiler: cell $edit already holds instances"
    }
    set want [list [paint::units $finger::width] [paint::units $finger::height]]
    foreach cell [list $finger $dummy] {
        set size [site $cell]
        if {$size ne $want} {
            error "tiler: $cell is [join $size x], not the [join $want x] finger site of tcl/finger.tcl"
        }
    }
    lassign [finger::line [expr {[llength $lines] - 1}]] -> top_line
    if {$top_line > $finger::height} {
        error "tiler: [llength $lines] lines reach $top_line um, past the $finger::height um site"
    }

    set rows    [llength [dict get $grid rows]]
    set columns [expr {[dict get $grid columns] + 2}]
    set width   [expr {$columns * $finger::width}]
    if {$rows > 1} {
        lassign [finger::join_span [expr {[llength $lines] - 1}]] -> last_join
        if {$last_join > $width} {
            error "tiler: [llength $lines] joins reach $last_join um, past the pair's $width um"
        }
    }

    # fingers
    set site_x [paint::units $finger::width]
    set site_y [paint::units $finger::height]
    set row 0
    foreach line [dict get $grid rows] {
        set letters [list D {*}$line D]
        set column 0
        foreach letter $letters {
            set cell [expr {$letter eq "D" ? $dummy : $finger}]
            place $cell ${letter}_r${row}_c$column \
                [expr {$x0 + $column * $site_x}] [expr {$y0 + $row * $site_y}]
            incr column
        }
        set placed($row) $letters
        incr row
    }

    # um from here
    set left   [expr {$x0 / 200.0}]
    set bottom [expr {$y0 / 200.0}]
    set right  [expr {$left + $width}]

    # row lines and via2 joins
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$bottom + $row * $finger::height}]
        for {set index 0} {$index < [llength $lines]} {incr index} {
            lassign [finger::line $index] y1 y2
            paint::rect metal3 $left [expr {$base + $y1}] $right [expr {$base + $y2}]
        }
        set column 0
        foreach letter $placed($row) {
            set terminals [list B [dict get $nets bulk]]
            if {$letter ne "D"} {
                dict for {terminal net} [dict get $nets $letter] {
                    dict set terminals $terminal $net
                }
            }
            set site [expr {$left + $column * $finger::width}]
            dict for {terminal net} $terminals {
                lassign [finger::stripe $terminal] x1 x2
                lassign [finger::line [lsearch -exact $lines $net]] y1 y2
                straps::via2 [expr {$site + $x1}] [expr {$site + $x2}] [expr {$base + $y1}] [expr {$base + $y2}]
            }
            incr column
        }
    }

    # metal 4 joins between the rows
    if {$rows > 1} {
        set top [expr {$bottom + $rows * $finger::height}]
        for {set index 0} {$index < [llength $lines]} {incr index} {
            lassign [finger::join_span $index] x1 x2
            set x1 [expr {$left + $x1}]
            set x2 [expr {$left + $x2}]
            lassign [finger::line $index] y1 y2
            paint::rect metal4 $x1 [expr {$bottom + $y1}] $x2 [expr {$top - $finger::height + $y2}]
            for {set row 0} {$row < $rows} {incr row} {
                set base [expr {$bottom + $row * $finger::height}]
                straps::via3 $x1 $x2 [expr {$base + $y1}] [expr {$base + $y2}]
            }
        }
    }

    # ports
    set index 0
    foreach net $lines {
        lassign [finger::line $index] y1 y2
        paint::pin $net metal3 $left [expr {$bottom + $y1}] $right [expr {$bottom + $y2}] [expr {$index + 1}]
        incr index
    }
    return $lines
}
