# ------------------------------------------------------------------------------
# test_array.tcl    segment map, array tilers and array checks
# ------------------------------------------------------------------------------

source [file join $::root tcl segment_map.tcl]
source [file join $::root tcl array_checks.tcl]
source [file join $::root blocks idac segments.tcl]

set ::array_cases [file join $::root tests cases]
set ::array_built [file join $::root build idac tiars_idac_array.mag]

# Runs tiler calls on an empty cell beside the two site cells; returns
# {exit_code output layout}
proc array_tile {name body {cells {tiars_unit_cs tiars_unit_dummy}}} {
    tile array_$name $body $cells
}

# The DAC's own array script on a map; returns {exit_code output layout}
proc array_build {name map} {
    set folder [tile_folder array_$name {tiars_unit_cs tiars_unit_dummy}]
    lassign [generate $::root tiars_idac_array $folder \
        TIARS_SCRIPT=blocks/idac/tiars_idac_array.tcl TIARS_MAP=$map] code output
    return [list $code $output [file join $folder tiars_idac_array.mag]]
}

proc array_tiled {name map expected {border 0}} {
    set body "tiler::cc_array [file join $::array_cases $map] {$expected} tiars_unit_cs tiars_unit_dummy"
    if {$border} {
        append body "\ntiler::dummy_border tiars_unit_dummy"
    }
    lassign [array_tile $name $body] code output layout
    if {$code != 0} {
        error "tiling $map exited $code: $output"
    }
    return $layout
}

proc array_command {args} {
    run tclsh [file join $::root tcl array_checks.tcl] {*}$args
}

# ==============================================================================
# Segment map
# ==============================================================================

test array_map_dac {
    set grid [segment_map::parse [file join $::root blocks idac segments.map] $idac::segments]
    expect {[dict get $grid rows] == 8 && [dict get $grid columns] == 34}
    set count 0
    foreach line [dict get $grid sites] {
        foreach name $line {
            incr count [expr {$name eq "D"}]
        }
    }
    expect {$count == 7} "$count in-array dummies, 7 expected"
}

test array_map_bottom_row_first {
    set grid [segment_map::parse [file join $::array_cases small.map] {P 3 Q 3}]
    expect {[dict get $grid sites] eq {{Q D P P} {P Q D Q}}}
}

test array_map_bad_inputs {
    set map [file join $::root blocks idac segments.map]
    expect_error "*does not exist" {segment_map::parse [file join $::array_cases nokit.map] $idac::segments}
    expect_error "*holds no rows" {segment_map::parse [file join $::array_cases map_empty.map] $idac::segments}
    expect_error "*line 3 has 3 sites, the first row has 4" {segment_map::parse [file join $::array_cases map_ragged.map] $idac::segments}
    expect_error "*unknown segment 'S9'" {segment_map::parse [file join $::array_cases map_unknown.map] $idac::segments}
    expect_error "*S2 has 3 units, 2 expected; S4 has 0 units, 8 expected*" {segment_map::parse [file join $::array_cases map_counts.map] $idac::segments}
    expect_error "*D names the in-array dummy*" {segment_map::parse $map {D 7}}
    expect_error "*expects '0' units" {segment_map::parse $map {S0 0}}
    expect_error "*no segments are expected" {segment_map::parse $map {}}
}

test array_map_gates_in_make {
    set file [open [file join $::root Makefile] r]
    set text [read $file]
    close $file
    expect {[regexp {\nGATES\s*:=\s*([^\n]*)} $text -> pairs]}
    set want [lmap {segment net} $idac::gates {string cat $segment = $net}]
    expect {$pairs eq [join $want]} "Makefile lists '$pairs'"
    expect {[lsort [dict keys $idac::gates]] eq [lsort [dict keys $idac::segments]]}
}

# ==============================================================================
# Tilers
# ==============================================================================

test array_tiler_names_and_sites {
    set layout [array_tiled names small.map {P 3 Q 3}]
    set found {}
    foreach instance [array_check::instances $layout] {
        lassign $instance name cell x1 y1 x2 y2
        dict set found $name [list $cell $x1 $y1 $x2 $y2]
    }
    expect {[dict size $found] == 8}
    expect {[dict get $found P_r1_c0] eq "tiars_unit_cs 0 2265 260 4530"}
    expect {[dict get $found D_r0_c1] eq "tiars_unit_dummy 260 0 520 2265"}
    expect {[dict get $found Q_r1_c3] eq "tiars_unit_cs 780 2265 1040 4530"}
}

test array_tiler_border {
    set layout [array_tiled border small.map {P 3 Q 3} 1]
    set instances [array_check::instances $layout]
    expect {[llength $instances] == 24} "[llength $instances] instances, 8 + 16 expected"
    set border 0
    foreach instance $instances {
        lassign $instance name cell x1 y1
        if {[string match B_* $name]} {
            incr border
            expect {$cell eq "tiars_unit_dummy"} "$name is a $cell"
        }
        if {$name eq "B_S_0"} {
            expect {$x1 == -260 && $y1 == -2265} "B_S_0 at $x1 $y1"
        }
    }
    expect {$border == 16}
}

# Each bad map stops the DAC's own build with the map's message, and no
# layout is written.
foreach {case map pattern} {
    missing  tests/cases/nokit.map       "*does not exist*"
    empty    tests/cases/map_empty.map   "*holds no rows*"
    ragged   tests/cases/map_ragged.map  "*has 3 sites, the first row has 4*"
    unknown  tests/cases/map_unknown.map "*unknown segment 'S9'*"
    counts   tests/cases/map_counts.map  "*S2 has 3 units, 2 expected*"
} {
    test array_tiler_refuses_$case [list apply {{case map pattern} {
        lassign [array_build refuses_$case $map] code output layout
        expect {$code != 0} "the build passed on $map"
        expect {[string match $pattern $output]} "no clear message: $output"
        expect {![file exists $layout]} "a layout was written"
    }} $case $map $pattern]
}

test array_tiler_refuses_other_site {
    set body "tiler::cc_array [file join $::array_cases small.map] {P 3 Q 3} tiars_unit_cs tiars_ntap_seg"
    lassign [array_tile other_site $body] code output layout
    expect {$code != 0 && [string match "*could not be read*" $output]} $output
    expect {![file exists $layout]}
    lassign [array_tile other_site $body {tiars_unit_cs tiars_ntap_seg}] code output layout
    expect {$code != 0 && [string match "*must share one site*" $output]} $output
    expect {![file exists $layout]}
}

test array_border_refuses_empty_cell {
    lassign [array_tile border_empty "tiler::dummy_border tiars_unit_dummy"] code output layout
    expect {$code != 0 && [string match "*holds no array to border*" $output]} $output
    expect {![file exists $layout]}
}

test array_border_refuses_off_grid {
    set body {
        tiler::place tiars_unit_cs A 0 0
        tiler::place tiars_unit_cs B 520 100
        tiler::dummy_border tiars_unit_dummy
    }
    lassign [array_tile border_off_grid $body] code output layout
    expect {$code != 0 && [string match "*not a whole number*" $output]} $output
    set body {
        tiler::place tiars_unit_cs A 0 0
        tiler::place tiars_unit_cs B 520 0
        tiler::place tiars_unit_cs C 260 4530
        tiler::dummy_border tiars_unit_dummy
    }
    lassign [array_tile border_off_grid $body] code output layout
    expect {$code != 0 && [string match "*instance C of tiars_unit_cs is off the dummy site grid*" $output]} $output
    expect {![file exists $layout]}
}

# ==============================================================================
# Centroid check
# ==============================================================================

set ::array_extracted [file join $::root build idac extract tiars_idac_array.spice]
set ::array_gates [lmap {segment net} $idac::gates {string cat $segment = $net}]

# A netlist in the form that ext2spice writes, for a tiled layout: each unit
# of the layout gets the gate net G<segment> of the site that map gives at
# its position, whatever its instance name says.
proc array_netlist {layout map expected} {
    set grid [segment_map::parse [file join $::array_cases $map] $expected]
    set instances [array_check::instances $layout]
    lassign [array_check::pitch $instances] width height
    set left   [lindex [lsort -integer -index 2 $instances] 0 2]
    set bottom [lindex [lsort -integer -index 3 $instances] 0 3]
    set border [expr {[llength $instances] > [dict get $grid rows] * [dict get $grid columns]}]
    set lines [list "* test netlist" ".subckt tiars_unit_cs VDD VBP VBC G OUT" ".ends" ".subckt tile VDD"]
    foreach instance $instances {
        lassign $instance name cell x1 y1
        if {$cell ne "tiars_unit_cs"} {
            lappend lines "X$name VDD tiars_unit_dummy"
            continue
        }
        set row    [expr {($y1 - $bottom) / $height - $border}]
        set column [expr {($x1 - $left) / $width - $border}]
        set segment [lindex [dict get $grid sites] $row $column]
        lappend lines "X$name VDD VBP VBC G$segment OUT tiars_unit_cs"
    }
    lappend lines ".ends"
    set path [file rootname $layout]_[file rootname $map].spice
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# A layout tiled from map, with a netlist wired from wiring (the same map
# unless given); returns {layout netlist}
proc array_wired {name map expected {border 0} {wiring ""}} {
    set layout [array_tiled $name $map.map $expected $border]
    if {$wiring eq ""} {
        set wiring $map
    }
    list $layout [array_netlist $layout $wiring.map $expected]
}

proc array_groups {segments} {
    lmap segment $segments {string cat $segment = G$segment}
}

# Magic's own extraction of a layout, as make centroid runs it
proc array_extract {layout} {
    set folder [file join [file dirname $layout] extract]
    file delete -force $folder
    lassign [run_magic $folder [file join $::root tcl extract.tcl] \
        TIARS_LAYOUT=[file rootname $layout] \
        "TIARS_PATH=[file dirname $layout] [file join $::root build mag]" \
        TIARS_NETLIST=[file rootname [file tail $layout]].spice] code output
    if {$code != 0} {
        error "extraction exited $code: $output"
    }
    return [file join $folder [file rootname [file tail $layout]].spice]
}

proc array_centroid {layout netlist groups} {
    array_command centroid $layout $netlist tiars_unit_cs {*}$groups
}

test array_centroid_dac {
    lassign [array_centroid $::array_built $::array_extracted $::array_gates] code output
    expect {$code == 0} $output
    expect {[string match "*lie within one site pitch*" $output]}
    expect {[report_row $output S0] eq "1 -0.500 -0.500"}
    expect {[report_row $output S7] eq "64 0.000 0.000"}
    expect {[report_row $output R] eq "10 0.000 0.000"}
}

# S8 by hand on the one-sided map: columns sum to 8 x 120 = 960 and rows to
# 16 x 28 = 448 over 127 units, against a centre at column 16.5, row 3.5.
# The DAC's own build straps this map, and Magic extracts it.
test array_centroid_k8_by_hand {
    lassign [array_build k8 tests/cases/k8_one_sided.map] code output layout
    expect {$code == 0} $output
    lassign [array_centroid $layout [array_extract $layout] $::array_gates] code output
    expect {$code == 1} $output
    lassign [report_row $output S8] units x y
    expect {$units == 127}
    expect {[near $x [expr {960.0 / 127 - 16.5}] 0.0005]} "S8 x offset $x"
    expect {[near $y [expr {448.0 / 127 - 3.5}] 0.0005]} "S8 y offset $y"
    expect {[string match "*centroid check failed: S8 lies 8.941 site pitches from the array centroid in x (limit 1)*" $output]}
}

foreach {case map axis} {x_limit centroid_x_limit x y_limit centroid_y_limit y} {
    test array_centroid_$case [list apply {{map axis} {
        lassign [array_wired $map $map {P 8 Q 24} 1] layout netlist
        lassign [array_centroid $layout $netlist [array_groups {P Q}]] code output
        expect {$code == 0} $output
        lassign [report_row $output P] units x y
        expect {[set $axis] eq "1.000"} "P offset [set $axis] in $axis"
    }} $map $axis]
}

foreach {case map axis} {x_past centroid_x_past x y_past centroid_y_past y} {
    test array_centroid_$case [list apply {{map axis} {
        lassign [array_wired $map $map {P 8 Q 24} 1] layout netlist
        lassign [array_centroid $layout $netlist [array_groups {P Q}]] code output
        expect {$code == 1} $output
        expect {[string match "*centroid check failed: P lies 1.125 site pitches from the array centroid in $axis (limit 1)*" $output]} $output
        expect {![string match "*failed: Q*" $output]}
    }} $map $axis]
}

test array_centroid_worst_both_orders {
    foreach {map worse better} {centroid_q_worse Q P centroid_p_worse P Q} {
        lassign [array_wired $map $map {P 2 Q 2 Z 20}] layout netlist
        lassign [array_centroid $layout $netlist [array_groups {P Q Z}]] code output
        expect {$code == 1} $output
        expect {[string match "*worst: $worse at 3.000 site pitches in x*" $output]} $output
        expect {[string match "*failed: $better lies 2.000 site pitches*" $output]} $output
        expect {[string match "*failed: $worse lies 3.000 site pitches*" $output]} $output
    }
}

# Names from one map, wiring from the other: the check must follow the
# wiring, both ways round.
test array_centroid_follows_wiring {
    lassign [array_wired names_past centroid_x_past {P 8 Q 24} 1 centroid_x_limit] layout netlist
    lassign [array_centroid $layout $netlist [array_groups {P Q}]] code output
    expect {$code == 0} $output
    expect {[lindex [report_row $output P] 1] eq "1.000"} $output

    lassign [array_wired names_limit centroid_x_limit {P 8 Q 24} 1 centroid_x_past] layout netlist
    lassign [array_centroid $layout $netlist [array_groups {P Q}]] code output
    expect {$code == 1} $output
    expect {[string match "*centroid check failed: P lies 1.125 site pitches*" $output]} $output
}

# Exchanges that the centroid rule admits, because it judges each segment
# alone: every segment stays within one pitch while level 4's lever grows.
# The DAC's own build straps each map and Magic extracts it, and the check
# must pass both and print the offsets as worked out by hand.
foreach {case rows} {
    s4_lift {
        S0 "1 -0.500 -0.500"
        S1 "1 0.500 0.500"
        S4 "8 0.000 0.875"
        S7 "64 0.000 -0.109"
    }
    lever {
        S0 "1 -0.500 -0.500"
        S1 "1 0.500 0.500"
        S2 "2 0.000 0.500"
        S3 "4 0.000 0.750"
        S4 "8 0.000 0.875"
        S7 "64 0.000 -0.156"
        S8 "127 -0.122 0.004"
    }
} {
    test array_centroid_$case [list apply {{case rows} {
        lassign [array_build $case tests/cases/centroid_$case.map] code output layout
        expect {$code == 0} $output
        lassign [array_centroid $layout [array_extract $layout] $::array_gates] code output
        expect {$code == 0} $output
        foreach {segment row} $rows {
            expect {[report_row $output $segment] eq $row} "$segment: [report_row $output $segment], $row expected"
        }
        expect {[string match "*worst: S4 at 0.875 site pitches in y*" $output]} $output
    }} $case $rows]
}

# Writes each {case pattern content} into folder as CASE.EXTENSION, and
# adds a missing file; returns {case path pattern} for each
proc array_written {folder extension cases} {
    set written {}
    foreach {case pattern content} $cases {
        set path [file join $folder $case.$extension]
        set file [open $path w]
        puts -nonewline $file $content
        close $file
        lappend written $case $path $pattern
    }
    lappend written missing [file join $folder nokit.$extension] "*does not exist*"
    return $written
}

# Damaged copies of the built array: {case path pattern} for each
proc array_damaged {} {
    set folder [file join $::root build tests array_damaged]
    file delete -force $folder
    file mkdir $folder
    set file [open $::array_built r]
    set text [read $file]
    close $file
    array_written $folder mag [list \
        garbled   "*is not understood*"   [string map {"<< labels >>" "<< labels >"} $text] \
        transform "*has no transform*"    [string map {"transform 1 0" "transfrom 1 0"} $text] \
        cut       "*may be cut short*"    [string range $text 0 [string first "<< labels >>" $text]-1] \
        foreign   "*not a Magic file*"    "hello\n" \
        empty     "*holds no sites*"      "magic\ntech sky130A\n<< end >>\n"]
}

test array_centroid_bad_layouts {
    foreach {case path pattern} [array_damaged] {
        lassign [array_centroid $path $::array_extracted $::array_gates] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "centroid check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
}

# Damaged copies of the extracted netlist: {case path pattern} for each
proc array_damaged_netlists {} {
    set folder [file join $::root build tests array_damaged_netlists]
    file delete -force $folder
    file mkdir $folder
    set file [open $::array_extracted r]
    set text [read $file]
    close $file
    set unit_line [lindex [regexp -inline -line {^XS0_r3_c16 .*$} $text] 0]
    array_written $folder spice [list \
        garbled   "*is not understood*"          [string map [list $unit_line "?$unit_line"] $text] \
        short     "*not an instance line*"       [string map [list $unit_line "XS0_r3_c16 tiars_unit_cs"] $text] \
        pins      "*not a tiars_unit_cs with its pins*" [string map [list $unit_line "XS0_r3_c16 VDD G0 tiars_unit_cs"] $text] \
        cut       "*may be cut short*"           [string range $text 0 [string last ".ends" $text]-1] \
        no_unit   "*no subcircuit tiars_unit_cs" [regsub {\.subckt tiars_unit_cs .*?\.ends\n} $text {}] \
        dropped   "*unit S0_r3_c16 of the layout is not in*" [string map [list "$unit_line\n" ""] $text] \
        extra     "*unit S9_r0_c0 of * is not in the layout" [string map [list $unit_line "$unit_line\nXS9_r0_c0 VDD VBP VBC G0 OUT tiars_unit_cs"] $text] \
        empty     "*holds no subcircuit*"        "* nothing\n"]
}

test array_centroid_bad_netlists {
    foreach {case path pattern} [array_damaged_netlists] {
        lassign [array_centroid $::array_built $path $::array_gates] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "centroid check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
}

# A unit whose gate is on a net that no segment names: the reference units
# when R is left out, and one S0 unit moved to an unknown net
test array_centroid_unknown_gate {
    lassign [array_centroid $::array_built $::array_extracted [lrange $::array_gates 0 end-1]] code output
    expect {$code == 1} $output
    expect {[llength [regexp -all -inline {unit R_r[0-9]+_c[0-9]+ has its gate on VSS, which is no segment's gate line} $output]] == 10} $output

    set file [open $::array_extracted r]
    set text [read $file]
    close $file
    set path [file join $::root build tests array_damaged_netlists moved.spice]
    set file [open $path w]
    puts -nonewline $file [regsub -line {^(XS0_r3_c16 \S+ \S+ \S+) G0 } $text {\1 a_12_34# }]
    close $file
    lassign [array_centroid $::array_built $path $::array_gates] code output
    expect {$code == 1} $output
    expect {[string match "*unit S0_r3_c16 has its gate on a_12_34#, which is no segment's gate line*" $output]} $output
    expect {[string match "*segment S0 has no unit wired*" $output]} $output
}

test array_centroid_bad_segments {
    lassign [array_centroid $::array_built $::array_extracted [concat $::array_gates S9=G9]] code output
    expect {$code == 1 && [string match "*segment S9 has no unit wired to its gate line*" $output]} $output
    lassign [array_centroid $::array_built $::array_extracted [concat $::array_gates S0]] code output
    expect {$code == 1 && [string match "*'S0' is not SEGMENT=NET*" $output]} $output
    lassign [array_centroid $::array_built $::array_extracted [concat $::array_gates S9=G0]] code output
    expect {$code == 1 && [string match "*'S9=G0' repeats a segment or a net*" $output]} $output
    lassign [array_command centroid $::array_built $::array_extracted tiars_unit_cs] code output
    expect {$code == 2} $output
    lassign [array_command centroid $::array_built $::array_extracted] code output
    expect {$code == 2} $output
}

# ==============================================================================
# Dummy ring check
# ==============================================================================

test array_ring_dac {
    lassign [array_command dummy_ring $::array_built tiars_unit_dummy] code output
    expect {$code == 0} $output
    expect {$output eq "dummy ring: all 88 border sites of the 36 x 10 array hold tiars_unit_dummy"} $output
}

# The small map with its border, edited in Magic, then the ring check
proc array_ring_edited {name edits} {
    set body "tiler::cc_array [file join $::array_cases small.map] {P 3 Q 3} tiars_unit_cs tiars_unit_dummy
              tiler::dummy_border tiars_unit_dummy
              $edits"
    lassign [array_tile $name $body] code output layout
    if {$code != 0} {
        error "tiling exited $code: $output"
    }
    return [array_command dummy_ring $layout tiars_unit_dummy]
}

test array_ring_gap {
    lassign [array_ring_edited ring_gap "select cell B_N_3; delete"] code output
    expect {$code == 1} $output
    expect {$output eq "dummy ring check failed: border site column 3, row 3 is empty"} $output
}

test array_ring_unit_on_border {
    lassign [array_ring_edited ring_unit "select cell B_W_1; delete; tiler::place tiars_unit_cs X -520 4530"] code output
    expect {$code == 1} $output
    expect {$output eq "dummy ring check failed: border site column 0, row 2 holds X, a tiars_unit_cs"} $output
}

# Without its border the small map's outer ring is all core sites
test array_ring_no_border {
    set layout [array_tiled ring_none small.map {P 3 Q 3}]
    lassign [array_command dummy_ring $layout tiars_unit_dummy] code output
    expect {$code == 1 && [string match "*a 4 x 2 array has no sites inside its border" $output]} $output
    set layout [array_tiled ring_none centroid_y_limit.map {P 8 Q 24}]
    lassign [array_command dummy_ring $layout tiars_unit_dummy] code output
    expect {$code == 1} $output
    expect {[llength [split $output \n]] == 20} $output
    expect {[string match "*column 0, row 0 holds Q_r0_c0, a tiars_unit_cs*" $output]} $output
}

test array_ring_bad_layouts {
    foreach {case path pattern} [array_damaged] {
        lassign [array_command dummy_ring $path tiars_unit_dummy] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "dummy ring check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
}

# ==============================================================================
# Schematic
# ==============================================================================

proc array_schematics {map} {
    set array [file join $::root build tests array_schematic.spice]
    set core  [file join $::root build tests core_schematic.spice]
    set top   [file join $::root build tests top_schematic.spice]
    file delete $array $core $top
    lassign [run tclsh [file join $::root blocks idac array_schematic.tcl] $map $array $core $top] code output
    return [list $code $output $array $core $top]
}

proc array_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# 265 units, 7 in-array and 88 border dummies; in the core, the array with
# VBC and VBP on IREF and a tie-down on each of 10 gate lines in 10 rows
test array_schematic_counts {
    lassign [array_schematics [file join $::root blocks idac segments.map]] code output array core top
    expect {$code == 0} $output
    set text [array_text $array]
    expect {[llength [regexp -all -inline -line {tiars_unit_cs$} $text]] == 265}
    expect {[llength [regexp -all -inline -line {tiars_unit_dummy$} $text]] == 7 + 88}
    expect {[string match "*\n.subckt tiars_idac_array G0 G1 G2 G3 G4 G5 G6 G7 G8 VSS VBC VDD OUT VBP\n*" $text]}
    expect {[string match "*\nXS0_r3_c16 VDD VBP VBC G0 OUT tiars_unit_cs\n*" $text]}
    expect {[llength [regexp -all -inline -line {^XR_\S+ VDD VBP VBC VSS VBP tiars_unit_cs$} $text]] == 10}
    expect {[llength [regexp -all -inline -line {^XS8_\S+ VDD VBP VBC G8 OUT tiars_unit_cs$} $text]] == 127}

    set text [array_text $core]
    expect {[string match "*\n.subckt tiars_idac_core VDD VSS IREF OUT G0 G1 G2 G3 G4 G5 G6 G7 G8\n*" $text]}
    expect {[string match "*\nXarray G0 G1 G2 G3 G4 G5 G6 G7 G8 VSS IREF VDD OUT IREF tiars_idac_array\n*" $text]}
    expect {[llength [regexp -all -inline -line {tiars_tiedown$} $text]] == 100}
    expect {[string match "*\nXT_r4_G0 G0 VDD tiars_tiedown\n*" $text]}
    expect {[string match "*\nXT_r9_VSS VSS VDD tiars_tiedown\n*" $text]}

    set text [array_text $top]
    set expected [join {
        {.subckt tiars_idac VDD VSS IREF OUT EN IDACNO[3] IDACNO[2] IDACNO[1] IDACNO[0]}
        {Xcore VDD VSS IREF OUT G0 G1 G2 G3 G4 G5 G6 G7 G8 tiars_idac_core}
        {Xdecoder EN IDACNO[3] IDACNO[2] IDACNO[1] IDACNO[0] G0 G1 G2 G3 G4 G5 G6 G7 G8 VDD VSS tiars_idac_decoder}
        {.ends}
    } \n]
    expect {[string first "\n$expected\n" $text] >= 0} $text
}

test array_schematic_bad_map {
    lassign [array_schematics [file join $::array_cases map_counts.map]] code output array core top
    expect {$code == 1 && [string match "*S2 has 3 units*" $output]} $output
    expect {![file exists $array] && ![file exists $core] && ![file exists $top]}
    lassign [run tclsh [file join $::root blocks idac array_schematic.tcl] [file join $::array_cases small.map]] code output
    expect {$code == 2} $output
}

# ==============================================================================
# Level lever
# ==============================================================================

# A level's lever from a map, in site pitches {x y}: the centroid of the
# units of S0 up to S<level> minus that of S0's units
proc array_lever {map level} {
    set grid [segment_map::parse $map $idac::segments]
    array set count {on 0 first 0}
    array set sum {on,x 0 on,y 0 first,x 0 first,y 0}
    set row 0
    foreach line [dict get $grid sites] {
        set column 0
        foreach name $line {
            if {[regexp {^S([0-9]+)$} $name -> index] && $index <= $level} {
                set groups on
                if {$index == 0} {
                    lappend groups first
                }
                foreach group $groups {
                    incr count($group)
                    incr sum($group,x) $column
                    incr sum($group,y) $row
                }
            }
            incr column
        }
        incr row
    }
    lmap axis {x y} {
        expr {double($sum(on,$axis)) / $count(on) - double($sum(first,$axis)) / $count(first)}
    }
}

# Level 4 by hand: 16 units, S0 at -1/2 pitch on both axes, S1 at +1/2 and
# S2 to S4 centred in the DAC's map, so the lever is 1/2 pitch each way.
# The exchanges add 7/16 in y with S4 lifted (0.9375 pitch, 21.23 um) and
# (1 + 3 + 7)/16 with the lever case (1.1875 pitch, 26.90 um), and leave x.
test array_lever_level4 {
    foreach {map x y} {
        blocks/idac/segments.map         0.5 0.5
        tests/cases/centroid_s4_lift.map 0.5 0.9375
        tests/cases/centroid_lever.map   0.5 1.1875
    } {
        lassign [array_lever [file join $::root $map] 4] lever_x lever_y
        expect {[near $lever_x $x 1e-9] && [near $lever_y $y 1e-9]} "$map: level 4 lever $lever_x $lever_y, $x $y by hand"
    }
}

# ==============================================================================
# Report
# ==============================================================================

test array_offset_digits {
    expect {[array_check::offset -0.0001] eq "0.000"}
    expect {[array_check::offset 0.5] eq "0.500"}
    expect {[array_check::offset 1.0] eq "1.000"}
    expect {[array_check::offset 1.0002] eq "1.000200"}
    expect {[array_check::offset -1.0002] eq "-1.000200"}
    expect {[array_check::offset 1.0006] eq "1.001"}
}
