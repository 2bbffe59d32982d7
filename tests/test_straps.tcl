# ------------------------------------------------------------------------------
# test_straps.tcl    strap tiler and antenna tie-downs
# ------------------------------------------------------------------------------

source [file join $::root tcl array_checks.tcl]
source [file join $::root tcl tilers.tcl]

set ::straps_cases    [file join $::root tests cases]
set ::straps_cells    {tiars_unit_cs tiars_unit_dummy tiars_tiedown}
set ::straps_expected {P 3 Q 3}

# Q acts as a reference, with its OUT stripe on VBP. Column 5 takes VDD.
set ::straps_plan {
    gates   {P GP Q GQ}
    outputs {Q VBP}
    lines   {GP GQ VBC VDD OUT VDD VBP}
    joins   {0 GP 1 GQ 2 VBC 3 OUT 4 VBP}
}

# Hand figures in internal units (0.005 um): the site, the m2 stripes by
# left edge, and line i from 6.25 um at a 0.70 um pitch, 0.34 um wide. The
# metal 4 join of a column spans 330 to 398.
set ::straps_site    {520 4530}
set ::straps_stripes {24 VBC 128 G 232 OUT 336 VDD 440 VBP}

proc straps_line {index} {
    set y1 [expr {1250 + 140 * $index}]
    list $y1 [expr {$y1 + 68}]
}

# ==============================================================================
# Helpers
# ==============================================================================

proc straps_map {name} {
    file join $::straps_cases $name.map
}

proc straps_plan {changes} {
    set plan $::straps_plan
    foreach {key value} $changes {
        if {$value eq "-"} {
            set plan [dict remove $plan $key]
        } else {
            dict set plan $key $value
        }
    }
    return $plan
}

# A map and its border with the border's corner at the origin, as the
# DAC's array places them, then the given lines
proc straps_placed {map args} {
    set body [list \
        [list tiler::cc_array [straps_map $map] $::straps_expected tiars_unit_cs tiars_unit_dummy 2.60 22.65] \
        [list tiler::dummy_border tiars_unit_dummy]]
    join [concat $body $args] \n
}

proc straps_body {args} {
    straps_placed straps_small {*}$args
}

proc straps_call {map plan} {
    list tiler::straps [straps_map $map] $::straps_expected $plan tiars_unit_cs tiars_unit_dummy
}

# The strapped small array, built once; returns its layout path
proc straps_built {} {
    if {![info exists ::straps_layout]} {
        set body [straps_body "puts \"nets: \[[straps_call straps_small $::straps_plan]\]\""]
        lassign [tile straps_small $body $::straps_cells] code output layout
        if {$code != 0} {
            error "strapping the small array exited $code: $output"
        }
        set ::straps_output $output
        set ::straps_layout $layout
    }
    return $::straps_layout
}

# Rectangles of some layers in internal units
proc straps_shapes {layout layers} {
    set scale [dict get $layout scale]
    set rects {}
    foreach layer $layers {
        if {[dict exists $layout layers $layer]} {
            foreach rect [dict get $layout layers $layer] {
                lappend rects [lmap value $rect {expr {$value * $scale}}]
            }
        }
    }
    return $rects
}

# Instance name to {cell x1 y1 x2 y2}, internal units
proc straps_instances {layout} {
    set scale [dict get $layout scale]
    set found [dict create]
    foreach use [dict get $layout uses] {
        set box [lmap value [dict get $use box] {expr {$value * $scale}}]
        dict set found [dict get $use name] [list [dict get $use cell] \
            {*}[array_check::transform [array_check::matrix $use $scale] $box]]
    }
    return $found
}

# Union of rectangles as disjoint strips: the plane is cut at every y edge,
# each slab's x runs are merged where they overlap or touch, and neighbouring
# slabs with the same runs are joined. One area gives one list, however it
# was drawn.
proc straps_region {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set strips {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $low && $y2 >= $high} {
                lappend spans [list $x1 $x2]
            }
        }
        set runs {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {[llength $runs] > 0 && $x1 <= [lindex $runs end 1]} {
                lset runs end 1 [expr {max($x2, [lindex $runs end 1])}]
            } else {
                lappend runs $span
            }
        }
        if {[llength $strips] > 0 && [lindex $strips end 0] eq $runs} {
            lset strips end 2 $high
        } else {
            lappend strips [list $runs $low $high]
        }
    }
    set region {}
    foreach strip $strips {
        lassign $strip runs low high
        foreach run $runs {
            lappend region [list [lindex $run 0] $low [lindex $run 1] $high]
        }
    }
    return $region
}

# Region clipped to a box and moved to the box's origin
proc straps_clip {region box} {
    lassign $box left bottom right top
    set clipped {}
    foreach rect $region {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $left)}]
        set y1 [expr {max($y1, $bottom)}]
        set x2 [expr {min($x2, $right)}]
        set y2 [expr {min($y2, $top)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend clipped [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 - $left}] [expr {$y2 - $bottom}]]
        }
    }
    straps_region $clipped
}

# Via cuts as the bounding boxes of touching rectangles. Magic splits a via3
# into five pieces where a via2 is stacked under it, so a rectangle count
# would overstate the cuts.
proc straps_cuts {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] c1 d1 c2 d2
            if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                set parent([array_check::root parent $i]) [array_check::root parent $j]
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set group [array_check::root parent $i]
        lassign [lindex $rects $i] x1 y1 x2 y2
        if {[dict exists $boxes $group]} {
            lassign [dict get $boxes $group] u1 v1 u2 v2
            set x1 [expr {min($x1, $u1)}]
            set y1 [expr {min($y1, $v1)}]
            set x2 [expr {max($x2, $u2)}]
            set y2 [expr {max($y2, $v2)}]
        }
        dict set boxes $group [list $x1 $y1 $x2 $y2]
    }
    lsort -dictionary [dict values $boxes]
}

# Row, column and line index of a cut on the site grid; the cut must lie
# inside its line's span
proc straps_place {cut} {
    lassign $cut x1 y1 x2 y2
    lassign $::straps_site width height
    set row    [expr {$y1 / $height}]
    set column [expr {$x1 / $width}]
    set offset [expr {$y1 - $row * $height}]
    for {set index 0} {$index < 7} {incr index} {
        lassign [straps_line $index] low high
        if {$offset >= $low && $y2 - $row * $height <= $high} {
            return [list $row $column $index]
        }
    }
    error "cut {$cut} lies on no line"
}

# Port labels as {port name x1 y1 x2 y2} in internal units, by port
proc straps_labels {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set scale [dict get [array_check::read $path] scale]
    set labels {}
    foreach {match layer x1 y1 x2 y2 name port} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+) } $text] {
        lappend labels [list $port $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
    }
    lsort -integer -index 0 $labels
}

# ==============================================================================
# Strapped small array
# ==============================================================================

test straps_returns_port_order {
    straps_built
    expect {"nets: GP GQ VBC VDD OUT VBP" in [split $::straps_output \n]} $::straps_output
}

# Magic cuts the lines around every via, so each layer is read back with the
# via areas that carry it and merged before counting.
test straps_metal3_lines {
    set layout [array_check::read [straps_built]]
    set region [straps_region [straps_shapes $layout {metal3 via2 via3}]]
    set hand {}
    for {set row 0} {$row < 4} {incr row} {
        for {set index 0} {$index < 7} {incr index} {
            lassign [straps_line $index] y1 y2
            lappend hand [list 0 [expr {$row * 4530 + $y1}] 3120 [expr {$row * 4530 + $y2}]]
        }
    }
    expect {[llength $region] == 28} "[llength $region] line rectangles, 4 rows x 7 by hand"
    expect {$region eq $hand} "lines $region"
}

test straps_metal4_joins {
    set layout [array_check::read [straps_built]]
    set region [straps_region [straps_shapes $layout {metal4 via3}]]
    set hand {}
    for {set column 0} {$column < 6} {incr column} {
        lappend hand [list [expr {520 * $column + 330}] 0 [expr {520 * $column + 398}] 18120]
    }
    expect {[lsort -dictionary $region] eq [lsort -dictionary $hand]} "joins $region"
}

# Per site: a unit takes VBC 1, G 1, OUT 1, VDD 2 and VBP 1, a dummy VDD 2
test straps_via2_per_site {
    set layout [array_check::read [straps_built]]
    set cuts [straps_cuts [straps_shapes $layout via2]]
    expect {[llength $cuts] == 72} "[llength $cuts] via2, 6 units x 6 + 18 dummies x 2 by hand"
    set units {1,1 1,3 1,4 2,1 2,2 2,4}
    set found [dict create]
    foreach cut $cuts {
        lassign [straps_place $cut] row column
        set stripe [dict get $::straps_stripes [expr {[lindex $cut 0] - 520 * $column}]]
        dict lappend found $row,$column $stripe
    }
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set hand {VDD VDD}
            if {"$row,$column" in $units} {
                set hand {G OUT VBC VBP VDD VDD}
            }
            set have [lsort [dict get $found $row,$column]]
            expect {$have eq $hand} "site row $row, column $column has via2 on $have"
        }
    }
}

# Per row and line. Row 1 holds Q D P P and row 2 P Q D Q; Q's OUT stripe
# lands on VBP.
test straps_via2_per_line {
    set layout [array_check::read [straps_built]]
    set found [dict create]
    foreach cut [straps_cuts [straps_shapes $layout via2]] {
        lassign [straps_place $cut] row column index
        dict incr found $row,$index
    }
    #       GP GQ VBC VDD OUT VDD VBP
    set hand {
        0 { 0  0  0   6   0   6   0}
        1 { 2  1  3   6   2   6   4}
        2 { 1  2  3   6   1   6   5}
        3 { 0  0  0   6   0   6   0}
    }
    dict for {row counts} $hand {
        set have [lmap index {0 1 2 3 4 5 6} {
            expr {[dict exists $found $row,$index] ? [dict get $found $row,$index] : 0}
        }]
        expect {$have eq [lrange $counts 0 end]} "row $row has via2 per line $have, [lrange $counts 0 end] by hand"
    }
}

# One via3 per row on each line, in its net's column: GP 0, GQ 1, VBC 2,
# OUT 3, VBP 4 and both VDD lines in column 5
test straps_via3 {
    set layout [array_check::read [straps_built]]
    set cuts [straps_cuts [straps_shapes $layout via3]]
    expect {[llength $cuts] == 28} "[llength $cuts] via3, 5 columns x 4 rows + 4 rows x 2 VDD lines by hand"
    set found [dict create]
    set per_column [dict create]
    foreach cut $cuts {
        lassign [straps_place $cut] row column index
        lassign $cut x1 y1 x2 y2
        expect {$x1 - 520 * $column == 332 && $x2 - 520 * $column == 396} "via3 {$cut} is off its join"
        dict lappend found $row $index:$column
        dict incr per_column $column
    }
    for {set row 0} {$row < 4} {incr row} {
        set have [lsort [dict get $found $row]]
        expect {$have eq {0:0 1:1 2:2 3:5 4:3 5:5 6:4}} "row $row has via3 at line:column $have"
    }
    expect {[dict get $per_column 5] == 8} "column 5 has [dict get $per_column 5] via3"
}

# At the foot of each net's first join, numbered in line order
test straps_labels {
    set labels [straps_labels [straps_built]]
    set hand {}
    foreach {port net column} {1 GP 0 2 GQ 1 3 VBC 2 4 VDD 5 5 OUT 3 6 VBP 4} {
        lappend hand [list $port $net metal4 [expr {520 * $column + 330}] 0 [expr {520 * $column + 398}] 68]
    }
    expect {$labels eq $hand} "labels $labels"
}

# ==============================================================================
# Wiring read back
# ==============================================================================

proc straps_extracted {} {
    set folder [file dirname [straps_built]]
    set output [file join $folder extract]
    file delete -force $output
    lassign [run_magic $output [file join $::root tcl extract.tcl] \
        TIARS_LAYOUT=[file join $folder tile] TIARS_PATH=$folder TIARS_NETLIST=tile.spice] code text
    if {$code != 0} {
        error "extraction exited $code: $text"
    }
    array_check::netlist [file join $output tile.spice]
}

test straps_extracted_wiring {
    set netlist [straps_extracted]
    set top [dict get $netlist tile]
    expect {[dict get $top ports] eq {GP GQ VBC VDD OUT VBP}} "ports [dict get $top ports]"
    set pins [dict get $netlist tiars_unit_cs ports]
    set units 0
    set dummies 0
    dict for {name entry} [dict get $top instances] {
        lassign $entry cell nets
        if {$cell eq "tiars_unit_dummy"} {
            incr dummies
            expect {$nets eq "VDD"} "$name is on $nets"
            continue
        }
        expect {$cell eq "tiars_unit_cs"} "$name is a $cell"
        incr units
        set want [dict create VBC VBC VBP VBP VDD VDD G GP OUT OUT]
        if {[string match Q_* $name]} {
            dict set want G GQ
            dict set want OUT VBP
        }
        foreach pin $pins net $nets {
            expect {[dict get $want $pin] eq $net} "$name has $pin on $net, [dict get $want $pin] planned"
        }
    }
    expect {$units == 6 && $dummies == 18} "$units units and $dummies dummies"
}

# ==============================================================================
# Same metal over every site
# ==============================================================================

# Each layer is merged over the whole array first, with the via areas that
# carry it, then clipped to each site, so that Magic's cuts around the vias
# and at the site edges drop out.
test straps_every_site_alike {
    set layout [array_check::read [straps_built]]
    set regions [dict create \
        metal3 [straps_region [straps_shapes $layout {metal3 via2 via3}]] \
        metal4 [straps_region [straps_shapes $layout {metal4 via3}]]]
    set hand [dict create metal3 {} metal4 {{330 0 398 4530}}]
    for {set index 0} {$index < 7} {incr index} {
        lassign [straps_line $index] y1 y2
        dict lappend hand metal3 [list 0 $y1 520 $y2]
    }
    set sites [straps_instances $layout]
    expect {[dict size $sites] == 24}
    dict for {name site} $sites {
        set box [lrange $site 1 end]
        dict for {layer region} $regions {
            set seen [straps_clip $region $box]
            expect {$seen eq [dict get $hand $layer]} "$name sees $layer $seen"
        }
    }
}

# ==============================================================================
# Refusals
# ==============================================================================

# The refused call's cell is saved as refused.mag before the error goes on,
# so that it shows nothing was painted; tile.mag must not be written.
proc straps_refuses {case map changes pattern {edits {}} {placed straps_small}} {
    test straps_refuses_$case [list apply {{case map changes pattern edits placed} {
        set body [straps_placed $placed {*}$edits \
            "set code \[catch {[straps_call $map [straps_plan $changes]]} message\]" \
            "save refused" \
            "if {\$code} {error \$message}"]
        lassign [tile straps_refuses_$case $body $::straps_cells] code output layout
        expect {$code != 0} "the straps were painted"
        expect {[string match "*tiler error: tiler: $pattern*" $output]} \
            "no clear message: [lsearch -inline -glob [split $output \n] {tiler error:*}]"
        expect {![file exists $layout]} "a layout was written"
        set refused [array_check::read [file join [file dirname $layout] refused.mag]]
        foreach layer {metal3 metal4 via2 via3} {
            expect {![dict exists $refused layers $layer]} "$layer was painted before the refusal"
        }
        expect {[llength [dict get $refused uses]] == 24}
    }} $case $map $changes $pattern $edits $placed]
}

straps_refuses narrow straps_narrow {} \
    "the map does not match the placed array: 24 instances, 20 sites with the border"
straps_refuses tall straps_small {} \
    "the map does not match the placed array: site row 0, column 4 is empty" {} straps_tall
straps_refuses swapped straps_swapped {} \
    "the map does not match the placed array: P_r1_c0, a tiars_unit_cs, sits where the map has Q"
straps_refuses dummy_for_unit straps_small {} \
    "the map does not match the placed array: P_r0_c2, a tiars_unit_dummy, sits where the map has P" \
    {{select cell P_r0_c2} delete {tiler::place tiars_unit_dummy P_r0_c2 1560 4530}}

# segments
straps_refuses no_gate straps_small {gates {P GP}} \
    "segment Q has no gate line in the strap plan"
straps_refuses unknown_gate straps_small {gates {P GP Q GQ Z GQ}} \
    "the strap plan's gates name an unknown segment 'Z'"
straps_refuses unknown_output straps_small {outputs {Z VBP}} \
    "the strap plan's outputs name an unknown segment 'Z'"
straps_refuses gate_net straps_small {gates {P GX Q GQ}} \
    "segment P's gates net GX has no line"
straps_refuses output_net straps_small {outputs {Q VBX}} \
    "segment Q's outputs net VBX has no line"

# line order
foreach {case lines net} {
    out_under_vbp {GP GQ VBC VDD OUT VBP VDD} VBP
    out_over_vbp  {GP GQ VBC VDD VBP OUT VDD} VBP
    out_under_vbc {GP GQ VDD OUT VBC VDD VBP} VBC
    out_over_vbc  {GP GQ VDD VBC OUT VDD VBP} VBC
} {
    straps_refuses $case straps_small [list lines $lines] "the line order {$lines} puts OUT beside $net"
}
straps_refuses no_vdd straps_small {lines {VBC GP OUT GQ VBP}} \
    "the line order {VBC GP OUT GQ VBP} has no VDD line"

# 23 lines reach 21.99 um and fit; the 24th ends at 22.69 um
straps_refuses crowded straps_small [list lines [concat {GP GQ VBC VDD OUT VDD VBP} [lrepeat 17 VDD]]] \
    "24 lines reach 22.69 um, past the 22.65 um site"

test straps_plan_fullest {
    set lines [concat {GP GQ VBC VDD OUT VDD VBP} [lrepeat 16 VDD]]
    expect {[tiler::strap_plan [straps_plan [list lines $lines]] $::straps_expected 6] eq $lines}
}

# joins
straps_refuses join_past straps_small {joins {0 GP 1 GQ 2 VBC 3 OUT 6 VBP}} \
    "join column '6' is outside the 6 site columns"
straps_refuses join_negative straps_small {joins {-1 GP 1 GQ 2 VBC 3 OUT 4 VBP}} \
    "join column '-1' is not a plain column number"
straps_refuses join_word straps_small {joins {left GP 1 GQ 2 VBC 3 OUT 4 VBP}} \
    "join column 'left' is not a plain column number"
straps_refuses join_no_line straps_small {joins {0 GP 1 GQ 2 VBC 3 OUT 4 VBP 5 VSS}} \
    "join column 5 carries VSS, which has no line"
straps_refuses no_join straps_small {joins {0 GP 1 GQ 2 VBC 3 OUT}} \
    "no metal 4 join carries VBP"

# keys
foreach key {gates outputs lines joins} {
    straps_refuses no_$key straps_small [list $key -] "the strap plan has no $key"
}

# VDD is joined only by the columns that no join names
test straps_refuses_no_vdd_join {
    expect_error "*no metal 4 join carries VDD*" {
        tiler::strap_plan [straps_plan {joins {0 GP 1 GQ 2 VBC 3 OUT 4 VBP 5 GP}}] $::straps_expected 6
    }
}

# tiler::straps finds a join by its column number, so only the plain form
# is taken
test straps_join_column_text {
    expect_error "*join column '00' is not a plain column number*" {
        tiler::strap_plan [straps_plan {joins {00 GP 1 GQ 2 VBC 3 OUT 4 VBP}}] $::straps_expected 6
    }
    expect_error "*join column 1 is given twice*" {
        tiler::strap_plan [straps_plan {joins {0 GP 1 GQ 1 VBC 3 OUT 4 VBP}}] $::straps_expected 6
    }
}

# tiler::site probes a cell with a trial instance, which Magic refuses on a
# copy of the same cell at the same place, such as a unit at the origin
test straps_unit_at_origin {
    set body [join [list \
        [list tiler::cc_array [straps_map straps_small] $::straps_expected tiars_unit_cs tiars_unit_dummy] \
        [list tiler::dummy_border tiars_unit_dummy] \
        [straps_call straps_small $::straps_plan]] \n]
    lassign [tile straps_origin $body $::straps_cells] code output layout
    expect {$code == 0} [lsearch -inline -glob [split $output \n] "tiler error:*"]
}

# ==============================================================================
# Tie-downs
# ==============================================================================

# One run: refusals on the strapped array, one good call at its right edge
# (x 15.60 um, rails ending exactly at the strip's edge), a second call, then
# three gate lines on a cell of their own
proc straps_tied {} {
    if {[info exists ::straps_tied]} {
        return $::straps_tied
    }
    set plan $::straps_plan
    set three [straps_plan {gates {P GP Q GQ R GR} lines {GP GQ GR VBC VDD OUT VDD VBP}}]
    set calls [list \
        x_word     [list tiler::tiedowns tiars_tiedown $plan 15.6um 0 4 22.65 16.85] \
        rail_word  [list tiler::tiedowns tiars_tiedown $plan 15.60 0 4 22.65 end] \
        rows_zero  [list tiler::tiedowns tiars_tiedown $plan 15.60 0 0 22.65 16.85] \
        rows_word  [list tiler::tiedowns tiars_tiedown $plan 15.60 0 four 22.65 16.85] \
        rows_half  [list tiler::tiedowns tiars_tiedown $plan 15.60 0 2.5 22.65 16.85] \
        unit       [list tiler::tiedowns tiars_unit_cs $plan 15.60 0 4 22.65 16.85] \
        no_gates   [list tiler::tiedowns tiars_tiedown [straps_plan {gates {}}] 15.60 0 4 22.65 16.85] \
        short      [list tiler::tiedowns tiars_tiedown $plan 15.60 0 4 22.65 16.845] \
        good       [list tiler::tiedowns tiars_tiedown $plan 15.60 0 4 22.65 16.85] \
        again      [list tiler::tiedowns tiars_tiedown $plan 15.60 0 4 22.65 16.85]]
    set lines [list [straps_call straps_small $plan]]
    foreach {label call} $calls {
        lappend lines "if {\[catch {$call} message\]} {puts \"refused $label: \$message\"} else {puts \"placed $label: \$message\"}"
    }
    lappend lines "load straps_three -silent" \
        "puts \"placed three: \[[list tiler::tiedowns tiars_tiedown $three 0 0 1 22.65 2.50]\]\"" \
        "save straps_three" "load tile"
    lassign [tile straps_tiedowns [straps_body {*}$lines] $::straps_cells] code output layout
    if {$code != 0} {
        error "the tie-down run exited $code: $output"
    }
    set ::straps_tied [list $output $layout]
}

# Tie-down names to their boxes, internal units
proc straps_tiedown_boxes {layout} {
    set boxes [dict create]
    dict for {name site} [straps_instances [array_check::read $layout]] {
        if {[string match T_r* $name]} {
            expect {[lindex $site 0] eq "tiars_tiedown"} "$name is a [lindex $site 0]"
            dict set boxes $name [lrange $site 1 end]
        }
    }
    return $boxes
}

# Half the gate lines rounded up, times 1.25 um: two lines take 1.25 um and
# three take 2.50 um
test straps_tiedown_strip_width {
    lassign [straps_tied] output layout
    set lines [split $output \n]
    set placed [lsearch -all -inline -glob $lines "placed *"]
    expect {"placed good: 1.25" in $lines} $placed
    expect {"placed three: 2.5" in $lines} $placed
    set well [straps_region [straps_shapes [array_check::read $layout] nwell]]
    expect {$well eq {{3120 0 3370 18120}}} "strip well $well"
}

# GP's cell sits 0.10 um above each row's foot, GQ's flipped one 0.10 um
# below its top, and each ties to its line with one via2
test straps_tiedown_names {
    lassign [straps_tied] output layout
    set boxes [straps_tiedown_boxes $layout]
    set hand [dict create]
    for {set row 0} {$row < 4} {incr row} {
        set base [expr {4530 * $row}]
        dict set hand T_r${row}_GP [list 3120 [expr {$base + 20}] 3370 [expr {$base + 450}]]
        dict set hand T_r${row}_GQ [list 3120 [expr {$base + 4080}] 3370 [expr {$base + 4510}]]
    }
    expect {[dict size $boxes] == 8} "[dict size $boxes] tie-downs, 4 rows x 2 gate lines by hand: [dict keys $boxes]"
    dict for {name box} $hand {
        expect {[dict exists $boxes $name] && [dict get $boxes $name] eq $box} \
            "$name at [expr {[dict exists $boxes $name] ? [dict get $boxes $name] : {nowhere}}], $box by hand"
    }
    set strip 0
    foreach cut [straps_cuts [straps_shapes [array_check::read $layout] via2]] {
        incr strip [expr {[lindex $cut 0] >= 3120}]
    }
    expect {$strip == 8} "$strip via2 in the strip"

    set three [straps_tiedown_boxes [file join [file dirname $layout] straps_three.mag]]
    expect {[lsort [dict keys $three]] eq {T_r0_GP T_r0_GQ T_r0_GR}} [dict keys $three]
    expect {[dict get $three T_r0_GQ] eq {250 20 500 450}} "T_r0_GQ at [dict get $three T_r0_GQ]"
    expect {[dict get $three T_r0_GR] eq {0 4080 250 4510}} "T_r0_GR at [dict get $three T_r0_GR]"
}

test straps_tiedown_refusals {
    lassign [straps_tied] output layout
    set lines [split $output \n]
    foreach {label pattern} {
        x_word    "tie-down position '15.6um' is not a number"
        rail_word "tie-down position 'end' is not a number"
        rows_zero "tie-downs need a whole number of rows, not '0'"
        rows_word "tie-downs need a whole number of rows, not 'four'"
        rows_half "tie-downs need a whole number of rows, not '2.5'"
        unit      "tie-down cell tiars_unit_cs is 520x4530, not the 250x430 that tcl/tiedown.tcl describes"
        no_gates  "the strap plan has no gate line"
        short     "the tie-down rails end at 16.845 um, inside the 1.25 um strip"
        again     "cell tile already holds tie-downs"
    } {
        expect {"refused $label: tiler: $pattern" in $lines} [lsearch -inline -glob $lines "* $label: *"]
    }
}

# The dummy is the wrong size too, and an instance of it, B_S_0, sits at the
# origin where the trial copy used to land
test straps_tiedown_refuses_dummy {
    set body [straps_body [list tiler::tiedowns tiars_unit_dummy $::straps_plan 15.60 0 4 22.65 16.85]]
    lassign [tile straps_tiedown_dummy $body $::straps_cells] code output layout
    expect {[string match "*tiler error: tiler: tie-down cell tiars_unit_dummy is 520x4530, not the 250x430 that tcl/tiedown.tcl describes*" $output]} \
        [lsearch -inline -glob [split $output \n] "tiler error:*"]
}
