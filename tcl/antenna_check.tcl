# ------------------------------------------------------------------------------
# antenna_check.tcl    Magic antenna check of a layout
# ------------------------------------------------------------------------------

namespace eval antenna {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable usage "usage: tclsh tcl/antenna_check.tcl LAYOUT.mag \[RUN_FOLDER\]"

    # A run folder is emptied only when it holds this file, which the check
    # writes, so that a mistyped folder is never wiped.
    variable stamp .antenna_check

    # Magic internal units per um
    variable scale 200

    # lines not understood that are quoted in full
    variable quoted 20
}

# ==============================================================================
# Layout files
# ==============================================================================

# Why a file cannot be a whole Magic layout, or "" when it can
proc antenna::file_problem {path} {
    if {![file exists $path]} {
        return "layout $path does not exist"
    }
    if {![file isfile $path]} {
        return "$path is not a file"
    }
    if {[file extension $path] ne ".mag"} {
        return "$path is not a Magic layout (the name does not end in .mag)"
    }
    set file [open $path r]
    fconfigure $file -encoding iso8859-1
    gets $file first
    seek $file 0 end
    set size [tell $file]
    seek $file [expr {max(0, $size - 256)}]
    set tail [read $file]
    close $file
    if {[string trimright $first \r] ne "magic"} {
        return "$path is not a Magic layout (its first line is not 'magic')"
    }
    set last [lindex [split [string trimright $tail] \n] end]
    if {[string trim $last] ne "<< end >>"} {
        return "$path does not end with << end >>, so it is cut short"
    }
    return ""
}

# ==============================================================================
# Run folder
# ==============================================================================

proc antenna::usage_error {message} {
    return -code error -errorcode {ANTENNA USAGE} $message
}

# Empties the run folder, or makes it, and stamps it as a run folder
proc antenna::prepare {folder layout} {
    variable stamp
    if {[file exists $folder] && ![file isdirectory $folder]} {
        usage_error "run folder $folder is not a folder"
    }
    set inside [string equal -length [string length $folder/] $folder/ $layout]
    if {$inside} {
        usage_error "run folder $folder holds the layout $layout"
    }
    if {[file isdirectory $folder]} {
        set entries {}
        foreach entry [concat [glob -nocomplain -directory $folder *] \
                              [glob -nocomplain -directory $folder -types hidden *]] {
            if {[file tail $entry] ni {. ..}} {
                lappend entries $entry
            }
        }
        if {[llength $entries] > 0 && ![file exists [file join $folder $stamp]]} {
            usage_error "run folder $folder is not empty and was not made by this check"
        }
        foreach entry $entries {
            file delete -force -- $entry
        }
    }
    file mkdir $folder
    set file [open [file join $folder $stamp] w]
    puts $file "run folder of tcl/antenna_check.tcl, emptied on every run"
    close $file
}

# ==============================================================================
# Magic run
# ==============================================================================

# The Magic script. Every step prints a marker line, so that the parser knows
# which step printed what follows.
proc antenna::script {layout} {
    set lines [list \
        "proc antenna_step {text} {puts \"antenna_check: \$text\"}" \
        "if {\[catch {" \
        "    antenna_step loading" \
        "    [list addpath [file dirname $layout]]" \
        "    [list load $layout]" \
        "    select top cell" \
        "    expand" \
        "    antenna_step extracting" \
        "    extract do local" \
        "    extract no all" \
        "    extract all" \
        "    antenna_step \"checking, feedback count \[feedback count\]\"" \
        "    antennacheck debug" \
        "    antennacheck" \
        "    antenna_step \"finished, feedback count \[feedback count\]\"" \
        "} message\]} {" \
        "    antenna_step \"error: \$message\"" \
        "    exit 1" \
        "}" \
        "quit -noprompt"]
    return [join $lines \n]\n
}

# Runs Magic in folder; returns {exit_code output}
proc antenna::magic {folder script} {
    global env
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} {
        error "the Magic rc file $rc does not exist"
    }

    # Stdin is empty, so that Magic quits at the end of the script even when
    # the script stops early, rather than wait for a command. Magic prints
    # the violation details on stderr and the rest on stdout, so both go to
    # one pipe to keep their order.
    set here [pwd]
    cd $folder
    set code [catch {exec {*}$magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output options]
    cd $here

    set file [open [file join $folder magic.log] w]
    puts $file $output
    close $file

    if {$code == 0} {
        return [list 0 $output]
    }
    set reason [dict get $options -errorcode]
    switch -- [lindex $reason 0] {
        CHILDSTATUS {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $reason 2] $output]
        }
        CHILDKILLED {
            error "magic was killed by [lindex $reason 2]"
        }
        default {
            error "magic could not be run: $output"
        }
    }
}

# ==============================================================================
# Output parser
# ==============================================================================

# Magic output as a dict: reads (cell and folder of each file read),
# extracted (cell and .ext name), feedback (counts before and after the
# check), violations, problems (reasons the run cannot pass), unknown (lines
# not understood) and the steps seen (started, finished, error).
proc antenna::parse {output} {
    set result [dict create reads {} extracted {} feedback {} violations {} \
        problems {} unknown {} started 0 finished 0 error ""]
    set step startup
    set record {}

    foreach line [split $output \n] {
        set line [string trimright $line \r]

        # markers of the script's own steps
        if {[regexp {^antenna_check: (.*)$} $line -> marker]} {
            if {[regexp {^error: (.*)$} $marker -> message]} {
                dict set result error $message
                set step stopped
            } elseif {$marker eq "loading" && $step eq "startup"} {
                set step load
            } elseif {$marker eq "extracting" && $step eq "load"} {
                set step extract
            } elseif {[regexp {^checking, feedback count ([0-9]+)$} $marker -> count] && $step eq "extract"} {
                dict lappend result feedback $count
                set step check
            } elseif {[regexp {^finished, feedback count ([0-9]+)$} $marker -> count]
                    && $step in {check section checked}} {
                dict lappend result feedback $count
                set step done
            } else {
                dict lappend result unknown [list $step $line]
            }
            continue
        }

        switch -- $step {
            startup - stopped - done {
                # Magic's start-up banner, and anything after the script stops
            }
            load {
                if {![parse_load $line result]} {
                    dict lappend result unknown [list $step $line]
                }
            }
            extract {
                if {[regexp {^Extracting (\S+) into (\S+):$} $line -> cell name]} {
                    dict lappend result extracted [list $cell $name]
                } elseif {![regexp {^(\S+: |Total of )[0-9]+ warnings?\.?$} $line]
                        && ![parse_load $line result]} {
                    dict lappend result unknown [list $step $line]
                }
            }
            check {
                if {$line eq "Running antenna checks."} {
                    dict set result started 1
                    set step section
                } elseif {$line ni {"Reading extract file." "Building flattened netlist."}} {
                    dict lappend result unknown [list $step $line]
                }
            }
            section {
                if {$line eq "antennacheck finished."} {
                    dict set result finished 1
                    set step checked
                } elseif {![parse_section $line record result]} {
                    dict lappend result unknown [list $step $line]
                }
            }
            checked {
                dict lappend result unknown [list $step $line]
            }
        }
    }
    if {[llength $record] > 0} {
        dict lappend result problems "a violation report is cut short"
    }
    return $result
}

# One line of Magic's reading of the layout, which the extraction can also
# print; returns 1 when understood
proc antenna::parse_load {line result_name} {
    upvar 1 $result_name result
    switch -regexp -matchvar match -- $line {
        {^Cell (\S+) read from path (.+)$} {
            dict lappend result reads [lrange $match 1 2]
        }
        {^Scaled magic input cell \S+ geometry by factor of [0-9]+$} {}
        {^File (.+) couldn't be read$} {
            dict lappend result problems "cell file [file normalize [lindex $match 1]] cannot be read"
        }
        {^Cell (\S+) is unavailable\.  It could not be expanded\.$} -
        {^Failed on cell (\S+)\.$} {
            dict lappend result problems "child cell [lindex $match 1] cannot be read or found"
        }
        {^Failure to read entire subtree of cell\.$} {}
        {^Warning:  Parent cell lists instance of "(\S+)" at bad file path (.+)\.$} {
            lassign $match -> cell path
            dict lappend result problems "child cell $cell is not at [file normalize $path], where its parent names it"
        }
        {^The cell exists in the search paths at .+\.$} -
        {^The discovered version will be used\.$} -
        {^\S+\.tech: line [0-9]+: section .*:$} {}
        {^\s+Unrecognized layer \(type\) name "(.*)"$} {
            dict lappend result problems "a layout names the unknown layer '[lindex $match 1]', whose shapes Magic drops"
        }
        {^Expected "use" line but saw: (.*)$} {
            dict lappend result problems "Magic cannot read the layout line '[lindex $match 1]'"
        }
        {^File (\S+) contained format error$} {
            dict lappend result problems "cell [lindex $match 1] has a format error"
        }
        {^Creating new cell$} {
            dict lappend result problems "Magic made an empty cell in place of a layout it could not read"
        }
        default {
            return 0
        }
    }
    return 1
}

# One line of the antenna section. A violation is reported as an optional
# Cell line, then the plane, ratio, gate rect and antenna rect lines, in that
# order. Returns 1 when the line is understood in its place.
proc antenna::parse_section {line record_name result_name} {
    upvar 1 $record_name record $result_name result
    set number {[-+0-9.eE]+}
    set point {\((-?[0-9]+) (-?[0-9]+)\)}
    if {[regexp {^Cell: (.*)$} $line -> cell]} {
        if {[llength $record] > 0} {
            return 0
        }
        set record [list cell $cell]
    } elseif {[regexp {^Antenna violation detected at plane (\S+)$} $line -> plane]} {
        if {[llength $record] > 0 && [dict keys $record] ne "cell"} {
            return 0
        }
        dict set record plane $plane
    } elseif {[regexp "^Effective antenna ratio ($number) > limit ($number)\$" $line -> ratio limit]} {
        if {![dict exists $record plane] || [dict exists $record ratio]
                || ![string is double -strict $ratio] || ![string is double -strict $limit]} {
            return 0
        }
        dict set record ratio $ratio
        dict set record limit $limit
    } elseif {[regexp "^Gate rect $point to $point\$" $line -> x1 y1 x2 y2]} {
        if {![dict exists $record ratio] || [dict exists $record gate]} {
            return 0
        }
        dict set record gate [list $x1 $y1 $x2 $y2]
    } elseif {[regexp "^Antenna rect $point to $point\$" $line]} {
        if {![dict exists $record gate]} {
            return 0
        }
        dict lappend result violations $record
        set record {}
    } elseif {![regexp {^\s*[0-9]+ gates analyzed\.$} $line]} {
        return 0
    }
    return 1
}

# ==============================================================================
# Check
# ==============================================================================

proc antenna::plural {count noun} {
    expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}
}

proc antenna::microns {rect} {
    variable scale
    lassign $rect x1 y1 x2 y2
    format "(%.3f, %.3f) to (%.3f, %.3f) um" \
        [expr {$x1 / double($scale)}] [expr {$y1 / double($scale)}] \
        [expr {$x2 / double($scale)}] [expr {$y2 / double($scale)}]
}

# Runs the check of one layout in a run folder. Returns the summary line, or
# fails with one reason a line.
proc antenna::check {layout folder} {
    variable quoted
    set layout [file normalize $layout]
    set folder [file normalize $folder]
    set cell [file rootname [file tail $layout]]

    set problem [file_problem $layout]
    if {$problem ne ""} {
        error $problem
    }
    prepare $folder $layout
    set script [file join $folder antenna.tcl]
    set file [open $script w]
    puts -nonewline $file [script $layout]
    close $file

    lassign [magic $folder $script] code output
    set log [file join $folder magic.log]
    set result [parse $output]
    set problems {}
    if {$code != 0} {
        set reason "magic exited $code"
        if {[dict get $result error] ne ""} {
            append reason " after the error '[dict get $result error]'"
        }
        lappend problems "$reason (log in $log)"
    }

    # cells read, each file whole
    set top_read 0
    foreach read [dict get $result reads] {
        lassign $read name path
        set path [file normalize [file join $path $name.mag]]
        if {$path eq $layout} {
            set top_read 1
        } elseif {[set problem [file_problem $path]] ne ""} {
            lappend problems "child cell $name: $problem"
        }
    }
    if {!$top_read} {
        lappend problems "Magic did not report reading $layout"
    }
    lappend problems {*}[dict get $result problems]

    # extraction, into the run folder only
    set top_extracted 0
    foreach item [dict get $result extracted] {
        lassign $item name ext
        if {$name eq $cell} {
            set top_extracted 1
        }
        if {$ext ne "$name.ext" || ![file isfile [file join $folder $ext]]} {
            lappend problems "the extraction of $name did not write $name.ext in the run folder $folder"
        }
    }
    if {!$top_extracted} {
        lappend problems "Magic did not extract $cell"
    }

    # antenna section
    if {![dict get $result started]} {
        lappend problems "Magic did not start the antenna check ('Running antenna checks.' is missing)"
    } elseif {![dict get $result finished]} {
        lappend problems "the antenna check did not complete ('antennacheck finished.' is missing)"
    }
    set unknown [dict get $result unknown]
    foreach item [lrange $unknown 0 [expr {$quoted - 1}]] {
        lassign $item step line
        if {$step eq "section"} {
            lappend problems "the antenna section holds a line that is not understood: '$line'"
        } else {
            lappend problems "Magic printed a line that is not understood while in step $step: '$line'"
        }
    }
    if {[llength $unknown] > $quoted} {
        lappend problems "[expr {[llength $unknown] - $quoted}] more lines are not understood (log in $log)"
    }

    # feedback against the violations parsed
    set violations [dict get $result violations]
    set feedback [dict get $result feedback]
    if {[llength $feedback] != 2} {
        lappend problems "Magic did not print the feedback count before and after the antenna check"
    } else {
        set added [expr {[lindex $feedback 1] - [lindex $feedback 0]}]
        if {($added == 0) != ([llength $violations] == 0)} {
            lappend problems "the antenna check added $added feedback areas, which disagrees with [plural [llength $violations] violation] parsed"
        }
    }

    foreach violation $violations {
        set where ""
        if {[dict exists $violation cell]} {
            set where " in cell [dict get $violation cell]"
        }
        lappend problems [format "%s antenna ratio %s over the limit %s at gate %s%s" \
            [dict get $violation plane] [dict get $violation ratio] [dict get $violation limit] \
            [microns [dict get $violation gate]] $where]
    }
    if {[llength $violations] > 0} {
        lappend problems "$cell has [plural [llength $violations] "antenna violation"]"
    }

    # Problems repeat once per instance of a missing cell.
    set unique [dict create]
    foreach problem $problems {
        dict set unique $problem 1
    }
    if {[dict size $unique] > 0} {
        error [join [dict keys $unique] \n]
    }
    return "antenna: no violation in $cell, [plural [llength [dict get $result extracted]] cell] extracted"
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv layout folder
    if {[llength $argv] < 1 || [llength $argv] > 2 || $layout eq "" || [string match -* $layout]
            || ([llength $argv] == 2 && $folder eq "")} {
        puts stderr $antenna::usage
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [file join $antenna::root build antenna [file rootname [file tail $layout]]]
    }
    if {[catch {antenna::check $layout $folder} message options]} {
        if {[dict get $options -errorcode] eq {ANTENNA USAGE}} {
            puts stderr "antenna check: $message"
            puts stderr $antenna::usage
            exit 2
        }
        foreach line [split $message \n] {
            puts "antenna check failed: $line"
        }
        exit 1
    }
    puts $message
}
