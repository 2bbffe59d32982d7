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

test array_map_segments_in_make {
    set file [open [file join $::root Makefile] r]
    set text [read $file]
    close $file
    expect {[regexp {\nSEGMENTS\s*:=\s*([^\n]*)} $text -> names]}
    expect {$names eq [dict keys $idac::segments]} "Makefile lists '$names'"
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

test array_centroid_dac {
    lassign [array_command centroid $::array_built {*}[dict keys $idac::segments]] code output
    expect {$code == 0} $output
    expect {[string match "*every segment lies within one site pitch*" $output]}
    expect {[report_row $output S0] eq "1 -0.500 -0.500"}
    expect {[report_row $output S7] eq "64 0.000 0.000"}
}

# S8 by hand on the one-sided map: columns sum to 8 x 120 = 960 and rows to
# 16 x 28 = 448 over 127 units, against a centre at column 16.5, row 3.5.
test array_centroid_k8_by_hand {
    lassign [array_build k8 tests/cases/k8_one_sided.map] code output layout
    expect {$code == 0} $output
    lassign [array_command centroid $layout {*}[dict keys $idac::segments]] code output
    expect {$code == 1} $output
    lassign [report_row $output S8] units x y
    expect {$units == 127}
    expect {[near $x [expr {960.0 / 127 - 16.5}] 0.0005]} "S8 x offset $x"
    expect {[near $y [expr {448.0 / 127 - 3.5}] 0.0005]} "S8 y offset $y"
    expect {[string match "*centroid check failed: S8 lies 8.941 site pitches from the array centroid in x (limit 1)*" $output]}
}

foreach {case map axis} {x_limit centroid_x_limit x y_limit centroid_y_limit y} {
    test array_centroid_$case [list apply {{map axis} {
        set layout [array_tiled $map $map.map {P 8 Q 24} 1]
        lassign [array_command centroid $layout P Q] code output
        expect {$code == 0} $output
        lassign [report_row $output P] units x y
        expect {[set $axis] eq "1.000"} "P offset [set $axis] in $axis"
    }} $map $axis]
}

foreach {case map axis} {x_past centroid_x_past x y_past centroid_y_past y} {
    test array_centroid_$case [list apply {{map axis} {
        set layout [array_tiled $map $map.map {P 8 Q 24} 1]
        lassign [array_command centroid $layout P Q] code output
        expect {$code == 1} $output
        expect {[string match "*centroid check failed: P lies 1.125 site pitches from the array centroid in $axis (limit 1)*" $output]} $output
        expect {![string match "*failed: Q*" $output]}
    }} $map $axis]
}

test array_centroid_worst_both_orders {
    foreach {map worse better} {centroid_q_worse Q P centroid_p_worse P Q} {
        set layout [array_tiled $map $map.map {P 2 Q 2 Z 20}]
        lassign [array_command centroid $layout P Q Z] code output
        expect {$code == 1} $output
        expect {[string match "*worst: $worse at 3.000 site pitches in x*" $output]} $output
        expect {[string match "*failed: $better lies 2.000 site pitches*" $output]} $output
        expect {[string match "*failed: $worse lies 3.000 site pitches*" $output]} $output
    }
}

# Damaged copies of the built array: {case path pattern} for each
proc array_damaged {} {
    set folder [file join $::root build tests array_damaged]
    file delete -force $folder
    file mkdir $folder
    set file [open $::array_built r]
    set text [read $file]
    close $file
    set cases {}
    foreach {case pattern content} [list \
        garbled   "*is not understood*"   [string map {"<< labels >>" "<< labels >"} $text] \
        transform "*has no transform*"    [string map {"transform 1 0" "transfrom 1 0"} $text] \
        cut       "*may be cut short*"    [string range $text 0 [string first "<< labels >>" $text]-1] \
        foreign   "*not a Magic file*"    "hello\n" \
        empty     "*holds no sites*"      "magic\ntech sky130A\n<< end >>\n"] {
        set path [file join $folder $case.mag]
        set file [open $path w]
        puts -nonewline $file $content
        close $file
        lappend cases $case $path $pattern
    }
    lappend cases missing [file join $folder nokit.mag] "*does not exist*"
    return $cases
}

test array_centroid_bad_layouts {
    foreach {case path pattern} [array_damaged] {
        lassign [array_command centroid $path {*}[dict keys $idac::segments]] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "centroid check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
}

test array_centroid_bad_segments {
    lassign [array_command centroid $::array_built S0 S1 S2 S3 S4 S5 S6 S7 S8 R S9] code output
    expect {$code == 1 && [string match "*segment S9 has no site*" $output]} $output
    lassign [array_command centroid $::array_built S0 S1 S2 S3 S4 S5 S6 S7 S8] code output
    expect {$code == 1 && [string match "*R_r*belongs to no expected segment*" $output]} $output
    lassign [array_command centroid $::array_built] code output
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

test array_schematic_counts {
    set output [file join $::root build tests array_schematic.spice]
    lassign [run tclsh [file join $::root scripts array_schematic.tcl] [file join $::root blocks idac segments.map] $output] code text
    expect {$code == 0} $text
    set file [open $output r]
    set text [read $file]
    close $file
    expect {[llength [regexp -all -inline -line {tiars_unit_cs$} $text]] == 265}
    expect {[llength [regexp -all -inline -line {tiars_unit_dummy$} $text]] == 7 + 88}
    expect {[string match "*\n.subckt tiars_idac_array VDD\n*" $text]}

    file delete $output
    lassign [run tclsh [file join $::root scripts array_schematic.tcl] [file join $::array_cases map_counts.map] $output] code text
    expect {$code == 1 && [string match "*S2 has 3 units*" $text]} $text
    expect {![file exists $output]}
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
