# ------------------------------------------------------------------------------
# test_antenna.tcl    antenna check on strapped unit sites
# ------------------------------------------------------------------------------

source [file join $::root tcl tiedown.tcl]

# unit G stripe and the metal 3 strap line across it (um)
set ::antenna_stripe {0.64 0.92}
set ::antenna_line   {6.25 6.59}
set ::antenna_via    {6.28 6.56}
set ::antenna_length 93.6
set ::antenna_short  60.0

# gate of the unit that the G stripe drives (um)
set ::antenna_gate {0.42 0.5}

# ==============================================================================
# Helpers
# ==============================================================================

proc antenna_check {args} {
    run [info nameofexecutable] [file join $::root tcl antenna_check.tcl] {*}$args
}

# Metal 3 thickness and sidewall ratio limit from the tech file
proc antenna_tech {} {
    set file [open [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] r]
    set text [read $file]
    close $file
    if {![regexp -line {^\s*height\s+allm3\s+\S+\s+(\S+)} $text -> thickness]} {
        error "no 'height allm3' line in the tech file"
    }
    if {![regexp -line {^\s*antenna\s+\S*m3\S*\s+sidewall\s+(\S+)} $text -> limit]} {
        error "no metal 3 antenna line in the tech file"
    }
    return [list $thickness $limit]
}

# Sidewall area of a line over the unit's gate area
proc antenna_hand_ratio {length} {
    lassign [antenna_tech] thickness
    lassign $::antenna_line y1 y2
    lassign $::antenna_gate width gate_length
    set perimeter [expr {2 * ($length + $y2 - $y1)}]
    expr {$perimeter * $thickness / ($width * $gate_length)}
}

# Magic lines that place a unit at x, y (um) with a strap line of length
proc antenna_site {name x y length} {
    lassign $::antenna_stripe x1 x2
    lassign $::antenna_line y1 y2
    lassign $::antenna_via via_y1 via_y2
    set lines [list [list tiler::place tiars_unit_cs $name [expr {round($x * 200)}] [expr {round($y * 200)}]]]
    lappend lines [list paint::rect metal3 $x [expr {$y + $y1}] [expr {$x + $length}] [expr {$y + $y2}]]
    lappend lines [list paint::rect via2 [expr {$x + $x1}] [expr {$y + $via_y1}] [expr {$x + $x2}] [expr {$y + $via_y2}]]
    join $lines \n
}

# A tie-down below the far end of a line from x 0, its drain pad joined up
# to the line by a metal 2 stub and a via2
proc antenna_tiedown {length} {
    lassign $tiedown::pad pad_x1 pad_y1 pad_x2
    lassign $::antenna_line y1 y2
    lassign $::antenna_via via_y1 via_y2
    set x [expr {$length - $tiedown::width}]
    set y 3.0

    # The stub is 0.02 um wider than the pad, so that it holds a via2 of the
    # size that the unit's G stripe takes.
    set stub_x1 [format %.3f [expr {$x + $pad_x1 - 0.01}]]
    set stub_x2 [format %.3f [expr {$x + $pad_x2 + 0.01}]]
    set lines [list [list tiler::place tiars_tiedown T [expr {round($x * 200)}] [expr {round($y * 200)}]]]
    lappend lines [list paint::rect metal2 $stub_x1 [format %.3f [expr {$y + $pad_y1}]] $stub_x2 $y2]
    lappend lines [list paint::rect via2 $stub_x1 $via_y1 $stub_x2 $via_y2]
    join $lines \n
}

# Violations of a failed check, each as {plane ratio limit x1 y1 x2 y2 cell}
proc antenna_violations {output} {
    set pattern {^antenna check failed: (\S+) antenna ratio (\S+) over the limit (\S+) at gate \((\S+), (\S+)\) to \((\S+), (\S+)\) um in cell (\S+)$}
    set found {}
    foreach line [split $output \n] {
        set match [regexp -inline $pattern $line]
        if {[llength $match] > 0} {
            lappend found [lrange $match 1 end]
        }
    }
    return $found
}

proc antenna_violation_of {violations cell} {
    foreach violation $violations {
        if {[lindex $violation end] eq $cell} {
            return $violation
        }
    }
    error "no violation in cell $cell among: $violations"
}

proc antenna_copy {from to {map {}}} {
    set file [open $from r]
    set text [read $file]
    close $file
    set file [open $to w]
    puts -nonewline $file [string map $map $text]
    close $file
}

# ==============================================================================
# Test layouts
# ==============================================================================

# One Magic run builds every site layout beside copies of the leaf cells.
proc antenna_build {} {
    set body {}
    foreach {name sites tied} [list \
        tied        [list [list U 0 0 $::antenna_length]]                                       1 \
        open        [list [list U 0 0 $::antenna_length]]                                       0 \
        long_first  [list [list A 0 0 $::antenna_length] [list B 0 30 $::antenna_short]]        0 \
        long_second [list [list A 0 0 $::antenna_short]  [list B 0 30 $::antenna_length]]       0] {
        append body "load $name -silent\n"
        foreach site $sites {
            append body [antenna_site {*}$site] \n
        }
        if {$tied} {
            append body [antenna_tiedown $::antenna_length] \n
        }
        append body "save $name\n"
    }
    append body "load tile\n"
    lassign [tile antenna_sites $body {tiars_unit_cs tiars_tiedown}] code output layout
    if {$code != 0} {
        error "building the antenna sites exited $code: $output"
    }
    return [file dirname $layout]
}

set ::antenna_folder [antenna_build]
set ::antenna_runs   [file join $::root build tests antenna_runs]
file delete -force $::antenna_runs
file mkdir $::antenna_runs

proc antenna_layout {name} {
    file join $::antenna_folder $name.mag
}

proc antenna_run_folder {name} {
    file join $::antenna_runs $name
}

# ==============================================================================
# Strapped sites
# ==============================================================================

test antenna_tied_site_passes {
    lassign [antenna_check [antenna_layout tied] [antenna_run_folder tied]] code output
    expect {$code == 0} $output
    expect {$output eq "antenna: no violation in tied, 3 cells extracted"} $output
    expect {[file exists [file join [antenna_run_folder tied] tied.ext]]} "no tied.ext in the run folder"
    expect {[llength [glob -nocomplain -directory $::antenna_folder *.ext]] == 0} "an .ext file landed beside the layouts"
}

test antenna_open_site_fails_with_its_ratio {
    lassign [antenna_check [antenna_layout open] [antenna_run_folder open]] code output
    expect {$code == 1} $output
    set violations [antenna_violations $output]
    expect {[llength $violations] == 1} $output
    lassign [lindex $violations 0] plane ratio limit x1 y1 x2 y2 cell
    set tech_limit [lindex [antenna_tech] 1]
    set hand [antenna_hand_ratio $::antenna_length]
    expect {$plane eq "metal3" && $cell eq "U"} $output
    expect {$limit == $tech_limit} "limit $limit, tech file $tech_limit"
    expect {[near $ratio $hand [expr {0.02 * $hand}]]} "ratio $ratio, hand figure [format %.1f $hand]"
    expect {[near [expr {$x2 - $x1}] 0.42 1e-6] && [near [expr {$y2 - $y1}] 0.5 1e-6]} "gate $x1 $y1 $x2 $y2"
    expect {[string match "*antenna check failed: open has 1 antenna violation" $output]} $output
}

test antenna_two_violations_in_both_orders {
    foreach name {long_first long_second} lengths [list \
            [list $::antenna_length $::antenna_short] [list $::antenna_short $::antenna_length]] {
        lassign [antenna_check [antenna_layout $name] [antenna_run_folder $name]] code output
        expect {$code == 1} $output
        set violations [antenna_violations $output]
        expect {[llength $violations] == 2} $output
        foreach cell {A B} length $lengths {
            set ratio [lindex [antenna_violation_of $violations $cell] 1]
            set hand [antenna_hand_ratio $length]
            expect {[near $ratio $hand [expr {0.02 * $hand}]]} "$name, cell $cell: ratio $ratio, hand figure [format %.1f $hand]"
        }
    }
}

# ==============================================================================
# Damaged and missing layouts
# ==============================================================================

test antenna_missing_layout {
    lassign [antenna_check [antenna_layout nothing] [antenna_run_folder nothing]] code output
    expect {$code == 1} $output
    expect {[string match "antenna check failed: layout */nothing.mag does not exist" $output]} $output
}

# Magic drops the shapes of a layer it does not know, so that without the
# check this copy would pass.
test antenna_garbled_layout {
    set layout [antenna_layout garbled]
    antenna_copy [antenna_layout open] $layout [list "<< metal3 >>" "<< metl3 >>"]
    lassign [antenna_check $layout [antenna_run_folder garbled]] code output
    expect {$code == 1} $output
    expect {[string match "*antenna check failed: a layout names the unknown layer 'metl3'*" $output]} $output
}

test antenna_cut_short_layout {
    set layout [antenna_layout cut]
    set file [open [antenna_layout open] r]
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    set file [open $layout w]
    puts $file [join [lrange $lines 0 end-2] \n]
    close $file
    lassign [antenna_check $layout [antenna_run_folder cut]] code output
    expect {$code == 1} $output
    expect {[string match "antenna check failed: */cut.mag does not end with << end >>, so it is cut short" $output]} $output
}

test antenna_not_a_layout {
    set layout [antenna_layout notes]
    set file [open $layout w]
    puts $file "* unit bench notes\n.end"
    close $file
    lassign [antenna_check $layout [antenna_run_folder notes]] code output
    expect {$code == 1} $output
    expect {[string match "antenna check failed: */notes.mag is not a Magic layout*" $output]} $output

    lassign [antenna_check [file join $::root cells tiars_tiedown.spice] [antenna_run_folder notes]] code output
    expect {$code == 1} $output
    expect {[string match "*is not a Magic layout (the name does not end in .mag)" $output]} $output
}

test antenna_missing_child {
    set folder [file join $::root build tests antenna_orphan]
    file delete -force $folder
    file mkdir $folder
    file copy [antenna_layout open] $folder
    lassign [antenna_check [file join $folder open.mag] [antenna_run_folder orphan]] code output
    expect {$code == 1} $output
    expect {[string match "*antenna check failed: child cell tiars_unit_cs cannot be read or found*" $output]} $output
    expect {![string match "*no violation*" $output]} $output
}

# Use lines may name the child's folder relative to the layout's own.
test antenna_child_folder_relative {
    set folder [file join $::root build tests antenna_nested]
    file delete -force $folder
    file mkdir [file join $folder top] [file join $folder leaf]
    foreach cell {tiars_unit_cs tiars_tiedown} {
        file copy [file join $::antenna_folder $cell.mag] [file join $folder leaf]
    }
    set layout [file join $folder top tied.mag]
    antenna_copy [antenna_layout tied] $layout \
        [list "use tiars_unit_cs  U\n" "use tiars_unit_cs  U ../leaf\n" "use tiars_tiedown  T\n" "use tiars_tiedown  T ../leaf\n"]
    lassign [antenna_check $layout [antenna_run_folder nested]] code output
    expect {$code == 0} $output
    expect {[string match "antenna: no violation in tied*" $output]} $output
}

# The children lie beside the layout, and not where the use lines say.
test antenna_child_folder_wrong {
    set layout [antenna_layout moved]
    antenna_copy [antenna_layout tied] $layout [list "use tiars_unit_cs  U\n" "use tiars_unit_cs  U ../leaf\n"]
    lassign [antenna_check $layout [antenna_run_folder moved]] code output
    expect {$code == 1} $output
    expect {[string match "*antenna check failed: child cell tiars_unit_cs is not at */leaf/tiars_unit_cs.mag, where its parent names it*" $output]} $output
}

# ==============================================================================
# Magic output
# ==============================================================================

# A stand-in for magic on PATH replays a log and writes the .ext files that
# the log names.
proc antenna_stub {name layout log {exit_code 0}} {
    set folder [file join $::root build tests antenna_stub]
    file mkdir $folder
    set file [open [file join $folder magic] w]
    puts $file "#!/bin/sh"
    puts $file {cat "$ANTENNA_STUB_LOG"}
    puts $file {sed -n 's/^Extracting .* into \(.*\):$/\1/p' "$ANTENNA_STUB_LOG" | while read -r ext; do : > "$ext"; done}
    puts $file {exit "$ANTENNA_STUB_CODE"}
    close $file
    file attributes [file join $folder magic] -permissions 0755

    set replay [file join $folder $name.log]
    set file [open $replay w]
    puts -nonewline $file $log
    close $file
    run env PATH=$folder:$::env(PATH) ANTENNA_STUB_LOG=$replay ANTENNA_STUB_CODE=$exit_code \
        [info nameofexecutable] [file join $::root tcl antenna_check.tcl] \
        [antenna_layout $layout] [antenna_run_folder stub_$name]
}

proc antenna_log {name} {
    set file [open [file join [antenna_run_folder $name] magic.log] r]
    set text [read $file]
    close $file
    return $text
}

test antenna_stub_replays_a_pass {
    lassign [antenna_stub tied_replay tied [antenna_log tied]] code output
    expect {$code == 0} $output
}

test antenna_magic_exits_non_zero {
    lassign [antenna_stub tied_exit tied [antenna_log tied] 3] code output
    expect {$code == 1} $output
    expect {[string match "antenna check failed: magic exited 3 *" $output]} $output

    set banner [lindex [split [antenna_log tied] \n] 0]
    set log [join [list $banner "antenna_check: loading" "antenna_check: error: no such cell"] \n]
    lassign [antenna_stub tied_error tied $log 1] code output
    expect {$code == 1} $output
    expect {[string match "antenna check failed: magic exited 1 after the error 'no such cell'*" $output]} $output
}

test antenna_magic_not_on_path {
    lassign [run env PATH=/nonexistent [info nameofexecutable] [file join $::root tcl antenna_check.tcl] \
        [antenna_layout tied] [antenna_run_folder no_magic]] code output
    expect {$code == 1} $output
    expect {$output eq "antenna check failed: magic is not on PATH"} $output
}

test antenna_finished_line_missing {
    lassign [antenna_stub tied_unfinished tied [string map {"antennacheck finished.\n" ""} [antenna_log tied]]] code output
    expect {$code == 1} $output
    expect {[string match "*'antennacheck finished.' is missing*" $output]} $output
}

test antenna_unparsed_line {
    set log [string map {"Running antenna checks.\n" "Running antenna checks.\nAntenna ratio skipped on plane metal3\n"} [antenna_log tied]]
    lassign [antenna_stub tied_unparsed tied $log] code output
    expect {$code == 1} $output
    expect {[string match "*antenna check failed: the antenna section holds a line that is not understood: 'Antenna ratio skipped on plane metal3'*" $output]} $output
}

test antenna_violation_out_of_order {
    set log [antenna_log open]
    regexp {Effective antenna ratio [^\n]*\n} $log ratio
    regexp {Gate rect [^\n]*\n} $log gate
    lassign [antenna_stub open_order open [string map [list $ratio $gate $gate $ratio] $log]] code output
    expect {$code == 1} $output
    expect {[string match "*not understood: 'Gate rect*" $output]} $output
}

test antenna_feedback_disagrees {
    set log [antenna_log open]
    regexp {checking, feedback count ([0-9]+)} $log -> before
    regsub {finished, feedback count [0-9]+} $log "finished, feedback count $before" log
    lassign [antenna_stub open_feedback open $log] code output
    expect {$code == 1} $output
    expect {[string match "*added 0 feedback areas, which disagrees with 1 violation parsed*" $output]} $output

    set log [antenna_log tied]
    regexp {checking, feedback count ([0-9]+)} $log -> before
    regsub {finished, feedback count [0-9]+} $log "finished, feedback count [expr {$before + 3}]" log
    lassign [antenna_stub tied_feedback tied $log] code output
    expect {$code == 1} $output
    expect {[string match "*added 3 feedback areas, which disagrees with 0 violations parsed*" $output]} $output
}

# ==============================================================================
# Command line
# ==============================================================================

test antenna_command_line {
    foreach arguments {{} {a.mag b c} {-h}} {
        lassign [antenna_check {*}$arguments] code output
        expect {$code == 2} "'$arguments' exited $code: $output"
        expect {[string match "usage: tclsh tcl/antenna_check.tcl LAYOUT.mag*" $output]} $output
    }
    lassign [antenna_check [antenna_layout tied] [antenna_run_folder tied]] code output
    expect {$code == 0} $output
    lassign [antenna_check [antenna_layout open] [antenna_run_folder open]] code output
    expect {$code == 1} $output
}

# A folder that the check did not make is never emptied.
test antenna_run_folder_kept {
    lassign [antenna_check [antenna_layout tied] $::antenna_folder] code output
    expect {$code == 2} $output
    expect {[string match "*holds the layout*" $output]} $output

    set folder [file join $::antenna_runs foreign]
    file mkdir $folder
    close [open [file join $folder keep.txt] w]
    lassign [antenna_check [antenna_layout tied] $folder] code output
    expect {$code == 2} $output
    expect {[string match "*is not empty and was not made by this check*" $output]} $output
    expect {[file exists [file join $folder keep.txt]]} "keep.txt was deleted"
}

test antenna_default_run_folder {
    set folder [file join $::root build tests antenna_default]
    file delete -force $folder
    file mkdir $folder
    foreach cell {tiars_unit_cs tiars_tiedown} {
        file copy [file join $::antenna_folder $cell.mag] $folder
    }
    file copy [antenna_layout tied] [file join $folder antenna_test_tied.mag]
    set run_folder [file join $::root build antenna antenna_test_tied]
    lassign [antenna_check [file join $folder antenna_test_tied.mag]] code output
    expect {$code == 0} $output
    expect {[file exists [file join $run_folder antenna_test_tied.ext]]} "no .ext in $run_folder"
    file delete -force $run_folder
}
