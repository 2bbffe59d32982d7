# ------------------------------------------------------------------------------
# test_ring.tcl    guard ring tiler and guard ring check
# ------------------------------------------------------------------------------

source [file join $::root tcl array_checks.tcl]
source [file join $::root tcl ring.tcl]

set ::ring_cells {tiars_ntap_seg tiars_ntap_corner tiars_ptap_seg tiars_ptap_corner tiars_mim_unit tiars_tiedown}

# n-ring boxes (um); each cell also gets a p ring 0.84 um outside its n ring
set ::ring_boxes {
    min    0     0      1.68    1.68
    step   0     0      1.685   1.68
    whole  0     0      3.68    2.68
    odd   -2.5   1.005  9.37   13.4
    long   0     0     40.005 120.5
}

# One Magic run builds every ring cell that the tests read
proc ring_build {} {
    set body {}
    foreach {name x1 y1 x2 y2} $::ring_boxes {
        set grown [lmap value [list $x1 $y1 $x2 $y2] sign {-1 -1 1 1} {format %.3f [expr {$value + $sign * 0.84}]}]
        append body "load ring_$name -silent\n"
        append body "tiler::guard_ring $x1 $y1 $x2 $y2 tiars_ntap_seg tiars_ntap_corner NT\n"
        append body "tiler::guard_ring $grown tiars_ptap_seg tiars_ptap_corner PT\n"
        append body "save ring_$name\n"
    }
    # Sides of whole segments put every coordinate on the 0.01 um grid, so
    # Magic writes the lambda cells in lambda units.
    foreach {name size x} {around 14 1.0 stray 14 20.0 lambda 13.68 1.0 lambda_stray 13.68 20.0} {
        append body "load ring_$name -silent\n"
        append body "tiler::guard_ring 0 0 $size $size tiars_ntap_seg tiars_ntap_corner NT\n"
        append body "ring::place tiars_mim_unit 0 10.28 10.28 $x 1.0\nidentify M\nselect clear\n"
        append body "save ring_$name\n"
    }
    # a tie-down, which draws a tap beside its device, inside and outside
    foreach {name x} {tied 3.0 tied_stray 20.0} {
        append body "load ring_$name -silent\n"
        append body "tiler::guard_ring 0 0 14 14 tiars_ntap_seg tiars_ntap_corner NT\n"
        append body "ring::place tiars_tiedown 0 1.25 2.15 $x 3.0\nidentify T\nselect clear\n"
        append body "save ring_$name\n"
    }
    append body "load tile\n"
    lassign [tile ring_sizes $body $::ring_cells] code output layout
    if {$code != 0} {
        error "building the test rings exited $code: $output"
    }
    return [file dirname $layout]
}
set ::ring_folder [ring_build]

proc ring_path {name} {
    file join $::ring_folder $name.mag
}

proc ring_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# A copy of a ring cell (or any .mag) with its text passed through a command
proc ring_edit {source target command} {
    set text [{*}$command [ring_text [ring_path $source]]]
    set file [open [ring_path $target] w]
    puts -nonewline $file $text
    close $file
    return [ring_path $target]
}

# Drops the use block of one instance
proc ring_drop {name text} {
    regsub "use \[a-z_\]+ +$name\\n(\[^\\n\]*\\n){3}" $text {} text
    return $text
}

# Hand count of ring pieces: four corners and ceil(side / 1 um) segments on
# each side between them
proc ring_pieces {width height} {
    set count 4
    foreach side [list $width $height] {
        incr count [expr {2 * int(ceil(round(($side - 1.68) * 200) / 200.0))}]
    }
    return $count
}

# ==============================================================================
# Tiler
# ==============================================================================

test ring_sizes_pass {
    foreach {name x1 y1 x2 y2} $::ring_boxes {
        set report [array_check::guard_ring [ring_path ring_$name] {n p}]
        set width  [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        set n [ring_pieces $width $height]
        set p [ring_pieces [expr {$width + 1.68}] [expr {$height + 1.68}]]
        expect {[report_row $report n] eq "$n $n $n"} "$name: n row [report_row $report n], $n by hand"
        expect {[report_row $report p] eq "$p $p $p"} "$name: p row [report_row $report p], $p by hand"
    }
}

# 1.68 um is two corners and nothing between them, and the p ring around it
# has sides of 1.68 um between its corners, two segments each
test ring_minimum_is_corners {
    set report [array_check::guard_ring [ring_path ring_min] {n p}]
    expect {[report_row $report n] eq "4 4 4"}
    expect {[report_row $report p] eq "12 12 12"}
}

test ring_places_named_instances {
    set names [lmap instance [array_check::instances [ring_path ring_whole]] {lindex $instance 0}]
    foreach name {NT_SW NT_SE NT_NE NT_NW NT_S_0 NT_S_1 NT_N_1 NT_W_0 NT_E_0 PT_S_3 PT_W_2} {
        expect {$name in $names} "$name is missing from [lsort $names]"
    }
    expect {"NT_S_2" ni $names && "NT_W_1" ni $names}
}

# Bounding boxes in grid units, worked out by hand from the cells: the n
# corner's well reaches 1.02 um, a tap sits 0.18 um inside its band, and the
# p ring's bottom side of 3.68 um takes four segments with laps of 13, 13,
# 13, 13 and 12 units.
test ring_piece_positions {
    foreach instance [array_check::instances [ring_path ring_whole]] {
        lassign $instance name cell x1 y1 x2 y2
        dict set found $name [list $x1 $y1 $x2 $y2]
    }
    foreach {name box} {
        NT_SW  {0 0 204 204}
        NT_SE  {532 0 736 204}
        NT_E_0 {568 132 736 404}
        PT_SW  {-132 -132 0 0}
        PT_NE  {736 536 868 668}
        PT_S_0 {-13 -132 187 -36}
    } {
        expect {[dict get $found $name] eq $box} "$name at [dict get $found $name], $box by hand"
    }
}

test ring_tiler_bad_inputs {
    set body {
        foreach {label call} {
            negative_x  {tiler::guard_ring 5 0 4.995 5 tiars_ntap_seg tiars_ntap_corner NT}
            negative_y  {tiler::guard_ring 0 5 5 -5 tiars_ntap_seg tiars_ntap_corner NT}
            narrow      {tiler::guard_ring 0 0 1.675 5 tiars_ntap_seg tiars_ntap_corner NT}
            low         {tiler::guard_ring 0 0 5 1.675 tiars_ptap_seg tiars_ptap_corner PT}
            off_grid    {tiler::guard_ring 0 0 5.0025 5 tiars_ntap_seg tiars_ntap_corner NT}
            not_number  {tiler::guard_ring 0 0 5um 5 tiars_ntap_seg tiars_ntap_corner NT}
            no_cell     {tiler::guard_ring 0 0 5 5 nokit_seg tiars_ntap_corner NT}
            no_corner   {tiler::guard_ring 0 0 5 5 tiars_ntap_seg nokit_corner NT}
            wide        {tiler::guard_ring 0 0 20 20 tiars_mim_unit tiars_ntap_corner NT}
            prefix      {tiler::guard_ring 0 0 5 5 tiars_ntap_seg tiars_ntap_corner {N T}}
        } {
            if {[catch $call message]} {
                puts "caught $label: $message"
            } else {
                puts "placed $label"
            }
        }
    }
    lassign [tile ring_bad $body $::ring_cells] code output layout
    expect {$code == 0} "the driver exited $code: $output"
    foreach {label pattern} {
        negative_x "*{5 0 4.995 5} is negative*"
        negative_y "*{0 5 5 -5} is negative*"
        narrow     "*1.675 x 5.000 um, too small to hold two 0.84 um corners a side*"
        low        "*5.000 x 1.675 um, too small*"
        off_grid   "*off the 0.005 um grid at 5.0025*"
        not_number "*holds '5um', which is not a number*"
        no_cell    "*cell nokit_seg could not be read*"
        no_corner  "*cell nokit_corner could not be read*"
        wide       "*tiars_mim_unit is 10.280 um across, wider than the 0.84 um band*"
        prefix     "*prefix 'N T' is not a plain name*"
    } {
        expect {[string match "*caught $label: $pattern*" $output]} "$label: $output"
    }
    expect {[array_check::instances $layout] eq ""} "a failed call left instances"
}

test ring_tiler_prefix_taken {
    set body {
        tiler::guard_ring 0 0 5 5 tiars_ntap_seg tiars_ntap_corner NT
        tiler::guard_ring -0.84 -0.84 5.84 5.84 tiars_ptap_seg tiars_ptap_corner NT
    }
    lassign [tile ring_taken $body $::ring_cells] code output layout
    expect {$code == 1}
    expect {[string match "*already holds instances named NT_*" $output]} $output
}

# ==============================================================================
# Check
# ==============================================================================

# Three bars of a square loop 10 units across, and a fourth bar as given
proc ring_loop {right} {
    list {0 0 10 2} {0 8 10 10} {0 2 2 8} $right
}

test ring_topology_edges_and_points {
    # right bar sharing an edge with the bottom and top bars
    expect {[array_check::topology [ring_loop {10 0 12 10}] {}] eq "pieces 1 openings 1 outside {}"}
    # right bar touching the other bars at one point each
    set found [array_check::topology [ring_loop {10 2 12 8}] {}]
    expect {[dict get $found pieces] == 2 && [dict get $found openings] == 0} $found
    # a bar across the middle splits the opening
    set found [array_check::topology [concat [ring_loop {8 0 10 10}] {{2 4 8 5}}] {}]
    expect {[dict get $found pieces] == 1 && [dict get $found openings] == 2} $found
}

test ring_topology_boxes {
    set rects [ring_loop {8 0 10 10}]
    expect {[dict get [array_check::topology $rects {{2 2 8 8}}] outside] eq ""}
    expect {[dict get [array_check::topology $rects {{2 2 8 8} {1 2 8 8} {2 2 8 9}}] outside] eq "1 2"}
    expect {[dict get [array_check::topology $rects {{11 0 12 1} {3 3 4 4}}] outside] eq "0"}
}

test ring_gap_fails {
    set layout [ring_edit ring_long gap_long {ring_drop NT_S_3}]
    expect_error "*guard ring check failed: the n ring's tap diffusion encloses nothing, so the ring is open*" {
        array_check::guard_ring $layout {n p}
    }
    expect_error "*the n ring's metal 1 encloses nothing*" {array_check::guard_ring $layout n}
    set p [ring_pieces 41.685 122.18]
    expect {[report_row [array_check::guard_ring $layout p] p] eq "$p $p $p"}
}

test ring_corner_gap_fails {
    set layout [ring_edit ring_odd gap_corner {ring_drop PT_NE}]
    expect_error "*the p ring's li encloses nothing*" {array_check::guard_ring $layout {n p}}
}

# ring_whole's sides are whole segments, so every joint just touches. One
# file unit more and the joint opens.
test ring_touching_joint_limit {
    expect {[ring::offsets 2.00] eq "0.000 1.000"}
    array_check::guard_ring [ring_path ring_whole] n
    set layout [ring_edit ring_whole gap_unit {apply {{text} {
        expect {[regexp {(use tiars_ntap_seg +NT_S_1\ntimestamp 1\ntransform 1 0 )(-?[0-9]+)} $text -> head x]}
        regsub {(use tiars_ntap_seg +NT_S_1\ntimestamp 1\ntransform 1 0 )-?[0-9]+} $text "\\1[expr {$x + 1}]" text
        return $text
    }}}]
    expect_error "*the n ring's tap diffusion encloses nothing*" {array_check::guard_ring $layout n}
}

# Variants of the n-tap segment: without its tap contact, and without its
# mcon (li and metal 1 stay whole in both)
proc ring_no_contact {text} {
    string map {"<< nsubdiffcont >>" "<< nsubdiff >>"} $text
}

proc ring_no_mcon {text} {
    regexp {<< viali >>\n(rect [^\n]*\n)} $text -> rect
    string map [list "<< viali >>\n$rect" "<< locali >>\n$rect<< metal1 >>\n$rect"] $text
}

proc ring_swap {name cell text} {
    regsub "use tiars_ntap_seg( +$name\\n)" $text "use $cell\\1" text
    return $text
}

test ring_missing_tap_fails {
    ring_edit tiars_ntap_seg tiars_ntap_bare ring_no_contact
    set layout [ring_edit ring_long bare_long {ring_swap NT_W_7 tiars_ntap_bare}]
    expect_error "*guard ring check failed: n ring piece NT_W_7 (tiars_ntap_bare) carries no tap contact*" {
        array_check::guard_ring $layout {n p}
    }
    catch {array_check::guard_ring $layout n} message
    set pieces [ring_pieces 40.005 120.5]
    expect {[report_row $message n] eq "$pieces [expr {$pieces - 1}] [expr {$pieces - 1}]"} $message
    expect {![string match "*encloses*" $message]} "the loop itself is whole: $message"
}

test ring_missing_mcon_fails {
    ring_edit tiars_ntap_seg tiars_ntap_nomcon ring_no_mcon
    set layout [ring_edit ring_odd nomcon_odd {ring_swap NT_N_2 tiars_ntap_nomcon}]
    expect_error "*n ring piece NT_N_2 (tiars_ntap_nomcon) has no mcon on its tap contact*" {
        array_check::guard_ring $layout n
    }
}

test ring_encloses_instances {
    set report [array_check::guard_ring [ring_path ring_around] n]
    expect {[string match "*around 1 instances*" $report]} $report
    expect_error "*instance M is not inside the n ring's tap diffusion*" {
        array_check::guard_ring [ring_path ring_stray] n
    }
}

test ring_tiedown_is_enclosed {
    set report [array_check::guard_ring [ring_path ring_tied] n]
    expect {[report_row $report n] eq "[ring_pieces 14 14] [ring_pieces 14 14] [ring_pieces 14 14]"} $report
    expect {[string match "*around 1 instances*" $report]} $report
    expect_error "*instance T is not inside the n ring's tap diffusion*" {
        array_check::guard_ring [ring_path ring_tied_stray] n
    }
}

test ring_lambda_units {
    expect {![string match "*magscale*" [ring_text [ring_path ring_lambda]]]} "ring_lambda is not in lambda units"
    set report [array_check::guard_ring [ring_path ring_lambda] n]
    expect {[report_row $report n] eq "52 52 52"} $report
    expect {[string match "*around 1 instances*" $report]} $report
    expect_error "*instance M is not inside*" {array_check::guard_ring [ring_path ring_lambda_stray] n}
}

test ring_missing_kind_fails {
    expect_error "*holds no p ring*" {array_check::guard_ring [ring_path ring_around] {n p}}
    expect_error "*ring kind 'q' is not n or p*" {array_check::guard_ring [ring_path ring_min] q}
    expect_error "*ring kind 'n' is not n or p, or is given twice*" {array_check::guard_ring [ring_path ring_min] {n n}}
    expect_error "*no ring kinds given*" {array_check::guard_ring [ring_path ring_min] {}}
}

test ring_bad_layouts_fail {
    expect_error "*does not exist*" {array_check::guard_ring [ring_path nokit] n}
    set garbled [ring_edit ring_min garbled {apply {{text} {string map {"transform 1 0 " "transform 1 0 x"} $text}}}]
    expect_error "*is not a transform line*" {array_check::guard_ring $garbled n}
    set stray [ring_edit ring_min stray_line {apply {{text} {string map {"<< end >>" "rect 1 2 3\n<< end >>"} $text}}}]
    expect_error "*'rect 1 2 3' is not understood*" {array_check::guard_ring $stray n}
    set short [ring_edit ring_min short {apply {{text} {string range $text 0 [expr {[string last "<< end >>" $text] - 1}]}}}]
    expect_error "*does not end with << end >>*" {array_check::guard_ring $short n}
    set lost [ring_edit ring_min lost {apply {{text} {string map {"use tiars_ntap_corner " "use nokit_corner "} $text}}}]
    expect_error "*cell nokit_corner of instance NT_* is not found*" {array_check::guard_ring $lost n}
    set empty [ring_edit ring_min empty {apply {{text} {return "magic\ntech sky130A\n<< end >>\n"}}}]
    expect_error "*holds no instances*" {array_check::guard_ring $empty n}
    set foreign [ring_edit ring_min foreign {apply {{text} {return "not magic\n<< end >>\n"}}}]
    expect_error "*is not a Magic file*" {array_check::guard_ring $foreign n}
}

# ==============================================================================
# DAC core
# ==============================================================================

# 93.6 um x 226.5 um of array and a 6.25 um strip of tie-downs inside the
# n ring, 1.68 um more inside the p ring
test ring_core_by_hand {
    set report [array_check::guard_ring [file join $::root build idac tiars_idac_core.mag] {n p}]
    expect {[ring_pieces 101.53 228.18] == 658}
    expect {[ring_pieces 103.21 229.86] == 666}
    expect {[report_row $report n] eq "658 658 658"} $report
    expect {[report_row $report p] eq "666 666 666"} $report
    expect {[string match "*around 101 instances*" $report]} $report
}

test ring_command_line {
    set command [list tclsh [file join $::root tcl array_checks.tcl] guard_ring]
    lassign [run {*}$command [ring_path ring_odd] n p] code output
    expect {$code == 0} $output
    set gap [ring_edit ring_odd gap_odd {ring_drop NT_W_4}]
    lassign [run {*}$command $gap n p] code output
    expect {$code == 1 && [string match "*guard ring check failed: the n ring*" $output]} "$code: $output"
    lassign [run {*}$command [ring_path nokit] n] code output
    expect {$code == 1 && [string match "guard ring check failed: layout * does not exist*" $output]} "$code: $output"
    lassign [run {*}$command [ring_path ring_odd]] code output
    expect {$code == 2} "$code: $output"
}
