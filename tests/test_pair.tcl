# ------------------------------------------------------------------------------
# test_pair.tcl    matched-pair tiler, pattern reader and pair checks
# ------------------------------------------------------------------------------

source [file join $::root tcl pair_pattern.tcl]
source [file join $::root tcl array_checks.tcl]
source [file join $::root tcl finger.tcl]

set ::pair_cases [file join $::root tests cases]
set ::pair_nets  {A {D DA G GA S SA} B {D DB G GB S SB} bulk VSS}
set ::pair_cells {
    n {finger tiars_nfinger dummy tiars_nfinger_dummy}
    p {finger tiars_pfinger dummy tiars_pfinger_dummy}
}

# One tiler::matched_pair call on an empty cell; returns {exit_code output layout}
proc pair_tile {name pattern {kind n} {nets ""} {extra ""}} {
    if {$nets eq ""} {
        set nets $::pair_nets
    }
    set finger [dict get $::pair_cells $kind finger]
    set dummy  [dict get $::pair_cells $kind dummy]
    set body "tiler::matched_pair [list $pattern] $finger $dummy [list $nets]\n$extra"
    tile pair_$name $body [list $finger $dummy tiars_unit_cs]
}

proc pair_tiled {name pattern {kind n}} {
    lassign [pair_tile $name $pattern $kind] code output layout
    if {$code != 0} {
        error "tiling $pattern exited $code: $output"
    }
    return $layout
}

# Magic's own extraction of a layout, as make pair-centroid runs it
proc pair_extract {layout} {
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

proc pair_command {args} {
    run tclsh [file join $::root tcl array_checks.tcl] {*}$args
}

proc pair_centroid {layout netlist {finger tiars_nfinger} {groups {A=GA B=GB}}} {
    pair_command pair_centroid $layout $netlist $finger {*}$groups
}

# A netlist in the form that ext2spice writes for a tiled pair, each finger
# wired to the nets of the letter that wiring (rows of letters, top row
# first, as in a pattern) gives at its site, whatever the layout's instance
# names say
proc pair_netlist {layout wiring} {
    set rows [lreverse [lmap line [split $wiring /] {split $line ""}]]
    set instances [array_check::instances $layout]
    lassign [array_check::pitch $instances] width height
    set left   [lindex [lsort -integer -index 2 $instances] 0 2]
    set bottom [lindex [lsort -integer -index 3 $instances] 0 3]
    set lines [list "* test netlist" ".subckt tiars_nfinger D G S B" ".ends" ".subckt tile GA GB DA DB SA SB VSS"]
    foreach instance $instances {
        lassign $instance name cell x1 y1
        if {$cell ne "tiars_nfinger"} {
            lappend lines "X$name VSS $cell"
            continue
        }
        set row    [expr {($y1 - $bottom) / $height}]
        set column [expr {($x1 - $left) / $width - 1}]
        set letter [lindex $rows $row $column]
        lappend lines "X$name D$letter G$letter S$letter VSS tiars_nfinger"
    }
    lappend lines ".ends"
    set path [file rootname $layout]_[string map {/ _} $wiring].spice
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# ==============================================================================
# Pattern
# ==============================================================================

test pair_pattern_each {
    set grid [pair_pattern::parse ABBA]
    expect {[dict get $grid rows] eq {{A B B A}} && [dict get $grid fingers] == 2} $grid
    set grid [pair_pattern::parse ABBAABBA]
    expect {[dict get $grid columns] == 8 && [dict get $grid fingers] == 4} $grid
    set grid [pair_pattern::parse ABBA/BAAB]
    expect {[dict get $grid rows] eq {{B A A B} {A B B A}}} "rows from the bottom: [dict get $grid rows]"
    expect {[dict get $grid fingers] == 4}
}

test pair_pattern_refused {
    foreach {pattern message} {
        ""           "*the pattern is empty"
        "   "        "*the pattern is empty"
        ABBA/        "*row 2 of 'ABBA/' is empty"
        /ABBA        "*row 1 of '/ABBA' is empty"
        ABXA         "*holds 'X', which is neither A nor B"
        abba         "*holds 'a', which is neither A nor B"
        "AB BA"      "*holds ' ', which is neither A nor B"
        ABBB         "*holds 1 A and 3 B fingers, a pair needs as many of each"
        AABBA/ABBBB  "*holds 4 A and 6 B fingers, a pair needs as many of each"
        ABBA/BAA     "*row 2 of 'ABBA/BAA' has 3 fingers, row 1 has 4"
        AB/BA/AB     "*has 3 rows, a pair takes one or two"
    } {
        expect_error $message [list pair_pattern::parse $pattern]
    }

    # counts are taken over the whole pattern, not row by row
    expect {[dict get [pair_pattern::parse AABBA/BAABB] fingers] == 5}
}

test pair_pattern_file {
    set folder [file join $::root build tests pair_pattern]
    file delete -force $folder
    file mkdir $folder
    expect {[pair_pattern::read [file join $::root blocks wurx tiars_pair_p.pattern]] eq "ABBA/BAAB"}
    expect {[pair_pattern::read [file join $::pair_cases pair_one_sided.pattern]] eq "AAAABBBB"}
    foreach {name content message} {
        two   "ABBA\nBAAB\n"  "*holds 2 pattern lines, one expected"
        none  "# nothing\n\n" "*holds 0 pattern lines, one expected"
    } {
        set path [file join $folder $name.pattern]
        set file [open $path w]
        puts -nonewline $file $content
        close $file
        expect_error $message [list pair_pattern::read $path]
    }
    expect_error "*nokit.pattern does not exist" [list pair_pattern::read [file join $folder nokit.pattern]]
}

# ==============================================================================
# Tiler
# ==============================================================================

# Each pattern in both kinds: names, cells and places, then Magic's
# extraction and both checks on it
foreach {case pattern kind} {
    abba_n     ABBA      n
    abba_p     ABBA      p
    abbaabba_n ABBAABBA  n
    abbaabba_p ABBAABBA  p
    two_rows_n ABBA/BAAB n
    two_rows_p ABBA/BAAB p
} {
    test pair_tiler_$case [list apply {{case pattern kind} {
        set layout [pair_tiled $case $pattern $kind]
        set finger [dict get $::pair_cells $kind finger]
        set dummy  [dict get $::pair_cells $kind dummy]
        set rows [dict get [pair_pattern::parse $pattern] rows]
        set scale  [dict get [array_check::read $layout] scale]
        set width  [expr {[paint::units $finger::width] / $scale}]
        set height [expr {[paint::units $finger::height] / $scale}]
        set found {}
        foreach instance [array_check::instances $layout] {
            lassign $instance name cell x1 y1 x2 y2
            expect {$x2 - $x1 == $width && $y2 - $y1 == $height} "$name is [expr {$x2 - $x1}] x [expr {$y2 - $y1}]"
            expect {$x1 % $width == 0 && $y1 % $height == 0} "$name at $x1 $y1"
            set row    [expr {$y1 / $height}]
            set column [expr {$x1 / $width}]
            set letters [list D {*}[lindex $rows $row] D]
            set letter [lindex $letters $column]
            expect {$name eq "${letter}_r${row}_c$column"} "$name at row $row, column $column, where the pattern has $letter"
            expect {$cell eq [expr {$letter eq "D" ? $dummy : $finger}]} "$name is a $cell"
            lappend found $name
        }
        set sites [expr {[llength $rows] * ([string length [lindex [split $pattern /] 0]] + 2)}]
        expect {[llength $found] == $sites} "[llength $found] instances, $sites sites"

        lassign [pair_centroid $layout [pair_extract $layout] $finger] code output
        expect {$code == 0} $output
        expect {[report_row $output A] eq "[expr {$sites / 2 - [llength $rows]}] 0.000 0.000"} $output
        expect {[report_row $output B] eq "[expr {$sites / 2 - [llength $rows]}] 0.000 0.000"} $output
        lassign [pair_command row_ends $layout $dummy] code output
        expect {$code == 0} $output
    }} $case $pattern $kind]
}

# The extracted pair carries one port for each net, in line order
test pair_tiler_ports {
    set layout [pair_tiled ports ABBA/BAAB]
    set netlist [array_check::netlist [pair_extract $layout]]
    expect {[dict get $netlist tile ports] eq {GA GB DA DB SA SB VSS}} [dict get $netlist tile ports]
    set wired [dict get $netlist tile instances]
    expect {[dict get $wired A_r1_c1] eq {tiars_nfinger {DA GA SA VSS}}} [dict get $wired A_r1_c1]
    expect {[dict get $wired B_r0_c1] eq {tiars_nfinger {DB GB SB VSS}}} [dict get $wired B_r0_c1]
    expect {[dict get $wired D_r1_c5] eq {tiars_nfinger_dummy VSS}} [dict get $wired D_r1_c5]
}

# Bad patterns and nets stop the tiler before it places anything
foreach {case pattern message} {
    unequal_counts ABBB      "*holds 1 A and 3 B fingers*"
    unknown_letter ABCA      "*holds 'C', which is neither A nor B*"
    empty          ""        "*the pattern is empty*"
    empty_row      ABBA/     "*row 2 of 'ABBA/' is empty*"
    unequal_rows   ABBA/BA   "*row 2 of 'ABBA/BA' has 2 fingers, row 1 has 4*"
    three_rows     AB/BA/AB  "*has 3 rows*"
} {
    test pair_tiler_refuses_$case [list apply {{case pattern message} {
        lassign [pair_tile refuses_$case $pattern] code output layout
        expect {$code != 0 && [string match $message $output]} $output
        expect {![file exists $layout]}
    }} $case $pattern $message]
}

test pair_tiler_refuses_nets {
    foreach {case nets message} {
        shared_gate {A {D DA G G1 S SA} B {D DB G G1 S SB} bulk VSS} "*A and B share the gate net G1*"
        gate_bulk   {A {D DA G VSS S SA} B {D DB G GB S SB} bulk VSS} "*a gate of the pair is on the bulk net VSS*"
        no_bulk     {A {D DA G GA S SA} B {D DB G GB S SB}}           "*name no bulk*"
        no_source   {A {D DA G GA} B {D DB G GB S SB} bulk VSS}       "*device A's nets 'D DA G GA' give no S*"
        odd         {A}                                               "*name no A*"
        bad_name    {A {D DA G GA S S+} B {D DB G GB S SB} bulk VSS}  "*pair net 'S+' is not a plain name*"
    } {
        lassign [pair_tile refuses_$case ABBA n $nets] code output layout
        expect {$code != 0 && [string match $message $output]} "$case: $output"
        expect {![file exists $layout]} $case
    }
}

test pair_tiler_refuses_other_site {
    set body {tiler::matched_pair ABBA tiars_unit_cs tiars_nfinger_dummy $::pair_nets}
    set body [string map [list {$::pair_nets} [list $::pair_nets]] $body]
    lassign [tile pair_other_site $body {tiars_nfinger_dummy tiars_unit_cs}] code output layout
    expect {$code != 0 && [string match "*tiars_unit_cs is 520x4530, not the 480x1000 finger site*" $output]} $output
}

test pair_tiler_refuses_filled_cell {
    set body "tiler::place tiars_nfinger X 0 0\ntiler::matched_pair ABBA tiars_nfinger tiars_nfinger_dummy [list $::pair_nets]"
    lassign [tile pair_filled $body {tiars_nfinger tiars_nfinger_dummy}] code output layout
    expect {$code != 0 && [string match "*already holds instances*" $output]} $output
}

# The block script with a pattern file that is not there
test pair_block_missing_pattern {
    set folder [tile_folder pair_block {tiars_nfinger tiars_nfinger_dummy}]
    lassign [generate $::root tiars_pair_n $folder TIARS_SCRIPT=blocks/wurx/tiars_pair.tcl \
        TIARS_PATTERN=tests/cases/nokit.pattern] code output
    expect {$code != 0 && [string match "*nokit.pattern does not exist*" $output]} $output
    expect {![file exists [file join $folder tiars_pair_n.mag]]}
}

# ==============================================================================
# Centroid check
# ==============================================================================

# Offsets by hand, in finger pitches from the mean of the eight fingers at
# 0 to 7, 3.5: A at 0, 1, 2, 7 is 1 pitch off and passes; A at 0, 2, 3, 4
# (ABBAABBA with its last A exchanged for the B at 2) is 1.25 off and fails;
# the one-sided case is 2 off.
foreach {case pattern code a b} {
    limit      AAABBBBA  0 "4 -1.000 0.000" "4 1.000 0.000"
    past       ABAAABBB  1 "4 -1.250 0.000" "4 1.250 0.000"
    two_finger AABB      0 "2 -1.000 0.000" "2 1.000 0.000"
} {
    test pair_centroid_$case [list apply {{case pattern want a b} {
        set layout [pair_tiled centroid_$case $pattern]
        lassign [pair_centroid $layout [pair_extract $layout]] code output
        expect {$code == $want} $output
        expect {[report_row $output A] eq $a} $output
        expect {[report_row $output B] eq $b} $output
        if {$want} {
            expect {[string match "*pair centroid check failed: A lies 1.250 finger pitches from the pair centroid in x (limit 1)*" $output]} $output
        } else {
            expect {[string match "*lie within one finger pitch of the pair centroid" $output]} $output
        }
    }} $case $pattern $code $a $b]
}

# The planted fault's pattern fails the centroid check and passes the row
# ends check, which cannot see it
test pair_centroid_one_sided {
    set pattern [pair_pattern::read [file join $::pair_cases pair_one_sided.pattern]]
    set layout [pair_tiled one_sided $pattern]
    lassign [pair_centroid $layout [pair_extract $layout]] code output
    expect {$code == 1} $output
    expect {[string match "*pair centroid check failed: A lies 2.000 finger pitches*" $output]} $output
    expect {[string match "*pair centroid check failed: B lies 2.000 finger pitches*" $output]} $output
    lassign [pair_command row_ends $layout tiars_nfinger_dummy] code output
    expect {$code == 0} $output
}

# Fingers are grouped by the gate net of the netlist, not by their names
test pair_centroid_follows_wiring {
    set layout [pair_tiled wiring ABBAABBA]
    lassign [pair_centroid $layout [pair_netlist $layout AAAABBBB]] code output
    expect {$code == 1 && [string match "*A lies 2.000 finger pitches*" $output]} $output
    set layout [pair_tiled wiring_one_sided AAAABBBB]
    lassign [pair_centroid $layout [pair_netlist $layout ABBAABBA]] code output
    expect {$code == 0} $output
}

# One finger wired to the other gate gives unequal counts and unequal
# offsets, and the worst is A in one order and B in the other: A at 0, 3, 4
# is 7/6 pitch off, B at 2, 5, 6 is 5/6 off.
test pair_centroid_worst_both_orders {
    set layout [pair_tiled worst ABBAABBA]
    foreach {wiring worst value counts} {
        ABBAABBB A 1.167 "A has 3 fingers and B has 5"
        AABAABBA B 0.833 "A has 5 fingers and B has 3"
    } {
        lassign [pair_centroid $layout [pair_netlist $layout $wiring]] code output
        expect {$code == 1} $output
        expect {[string match "*worst: $worst at $value finger pitches in x*" $output]} "$wiring: $output"
        expect {[string match "*pair centroid check failed: $counts, a pair needs as many of each*" $output]} "$wiring: $output"
    }
}

test pair_centroid_unknown_gate {
    set layout [pair_tiled unknown ABBA]
    set path [pair_netlist $layout ABBA]
    set file [open $path r]
    set text [read $file]
    close $file
    set file [open $path w]
    puts -nonewline $file [regsub -line {^(XA_r0_c1 \S+) GA } $text {\1 a_5_7# }]
    close $file
    lassign [pair_centroid $layout $path] code output
    expect {$code == 1} $output
    expect {[string match "*finger A_r0_c1 has its gate on a_5_7#, which is no device's gate line*" $output]} $output
}

test pair_centroid_bad_devices {
    set layout [pair_tiled devices ABBA]
    set netlist [pair_netlist $layout ABBA]
    foreach {groups code message} {
        {A=GA}           1 "*a pair has two devices, not 1*"
        {A=GA B=GB C=GC} 1 "*a pair has two devices, not 3*"
        {A=GA B}         1 "*'B' is not DEVICE=NET*"
        {A=GA B=GA}      1 "*'B=GA' repeats a device or a net*"
        {A=GA B=GX}      1 "*device B has no finger wired to its gate line GX*"
        {}               2 "usage:*"
    } {
        lassign [pair_command pair_centroid $layout $netlist tiars_nfinger {*}$groups] result output
        expect {$result == $code && [string match $message $output]} "$groups: $output"
    }
}

# Damaged copies of a tiled pair: {case path pattern} for each
proc pair_damaged {} {
    set layout [pair_tiled damaged ABBA]
    set folder [file join $::root build tests pair_damaged_files]
    file delete -force $folder
    file mkdir $folder
    set file [open $layout r]
    set text [read $file]
    close $file
    set written {}
    foreach {case pattern content} [list \
        garbled   "*is not understood*"  [string map {"<< labels >>" "<< labels >"} $text] \
        transform "*has no transform*"   [string map {"transform 1 0" "transfrom 1 0"} $text] \
        cut       "*may be cut short*"   [string range $text 0 [string first "<< labels >>" $text]-1] \
        foreign   "*not a Magic file*"   "hello\n" \
        empty     "*holds no sites*"     "magic\ntech sky130A\n<< end >>\n"] {
        set path [file join $folder $case.mag]
        set file [open $path w]
        puts -nonewline $file $content
        close $file
        lappend written $case $path $pattern
    }
    lappend written missing [file join $folder nokit.mag] "*does not exist*"
    return [list $layout $written]
}

test pair_centroid_bad_layouts {
    lassign [pair_damaged] layout cases
    set netlist [pair_netlist $layout ABBA]
    foreach {case path pattern} $cases {
        lassign [pair_centroid $path $netlist] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "pair centroid check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
}

test pair_centroid_bad_netlists {
    set layout [pair_tiled netlists ABBA]
    set text [join [list "* test" ".subckt tiars_nfinger D G S B" ".ends" ".subckt tile GA GB VSS"] \n]
    set folder [file join $::root build tests pair_damaged_netlists]
    file delete -force $folder
    file mkdir $folder
    foreach {case content pattern} [list \
        garbled  "$text\n?XA_r0_c1 DA GA SA VSS tiars_nfinger\n.ends\n" "*is not understood*" \
        cut      "$text\nXA_r0_c1 DA GA SA VSS tiars_nfinger\n"        "*may be cut short*" \
        no_cell  "* test\n.subckt tile GA GB VSS\n.ends\n"             "*holds no subcircuit tiars_nfinger*" \
        dropped  "$text\n.ends\n"                                       "*finger A_r0_c1 of the layout is not in*" \
        empty    ""                                                     "*holds no subcircuit*"] {
        set path [file join $folder $case.spice]
        set file [open $path w]
        puts -nonewline $file $content
        close $file
        lassign [pair_centroid $layout $path] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "pair centroid check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
    lassign [pair_centroid $layout [file join $folder nokit.spice]] code output
    expect {$code == 1 && [string match "*does not exist*" $output]} $output
}

# ==============================================================================
# Row ends check
# ==============================================================================

proc pair_edited {name pattern edits} {
    lassign [pair_tile $name $pattern n "" $edits] code output layout
    if {$code != 0} {
        error "tiling exited $code: $output"
    }
    return [pair_command row_ends $layout tiars_nfinger_dummy]
}

test pair_ends_finger_at_end {
    lassign [pair_edited ends_finger ABBA "select cell D_r0_c5; delete; tiler::place tiars_nfinger X 2400 0"] code output
    expect {$code == 1} $output
    expect {$output eq "row ends check failed: the right end of row 0 holds X, a tiars_nfinger"} $output
}

# A dummy taken from one row of two leaves a gap; from the only row, the
# row simply ends at a finger
test pair_ends_missing_dummy {
    lassign [pair_edited ends_gap ABBA/BAAB "select cell D_r1_c0; delete"] code output
    expect {$code == 1} $output
    expect {$output eq "row ends check failed: site column 0, row 1 is empty"} $output
    lassign [pair_edited ends_short ABBA "select cell D_r0_c0; delete"] code output
    expect {$code == 1} $output
    expect {$output eq "row ends check failed: the left end of row 0 holds A_r0_c1, a tiars_nfinger"} $output
}

test pair_ends_no_inside {
    set edits "select cell A_r0_c1; delete; select cell B_r0_c2; delete; select cell D_r0_c3; delete
               tiler::place tiars_nfinger_dummy Y 480 0"
    lassign [pair_edited ends_none AB $edits] code output
    expect {$code == 1 && [string match "*a row of 2 sites has no finger between its ends" $output]} $output
}

test pair_ends_bad_layouts {
    lassign [pair_damaged] layout cases
    foreach {case path pattern} $cases {
        lassign [pair_command row_ends $path tiars_nfinger_dummy] code output
        expect {$code == 1} "$case: exit $code"
        expect {[string match "row ends check failed: *" $output] && [string match $pattern $output]} "$case: $output"
    }
}

# ==============================================================================
# Dummy finger
# ==============================================================================

# Every shape of the n dummy is on B, the substrate under its tap, which is
# why signoff's pex finds no wiring in it (the tool row of signoff/pending).
test pair_dummy_one_net {
    set folder [tile_folder pair_dummy {tiars_nfinger_dummy}]
    set netlist [pair_extract [file join $folder tiars_nfinger_dummy.mag]]
    set file [open $netlist r]
    set lines {}
    foreach line [split [read $file] \n] {
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    close $file
    expect {[llength $lines] == 3} [join $lines \n]
    expect {[lindex $lines 0] eq ".subckt tiars_nfinger_dummy B"} [lindex $lines 0]
    expect {[lrange [lindex $lines 1] 1 5] eq "B B B B sky130_fd_pr__nfet_01v8"} [lindex $lines 1]
    expect {[lindex $lines 2] eq ".ends"}
}
