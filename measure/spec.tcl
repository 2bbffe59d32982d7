#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# spec.tcl    ratio errors of the DAC levels from raw currents
# ------------------------------------------------------------------------------

namespace eval spec {
    variable levels 9
    variable usage  "usage: tclsh measure/spec.tcl levels FILE | worst FIGURE FILE | drift FILE | converged FILE \[NAME ...\]"

    # The line ngspice prints once a batch run has finished its control
    # block. It is missing from a log that was cut short, and from one in
    # which an analysis failed, since ngspice then exits before it.
    variable end_line "Note: Simulation executed from .control section"

    # temperatures of the drift bench in C, in the order it runs them, and
    # the one its ratios are held against
    variable drift_temps {-40 -20 0 27 50 75 100 125}
    variable drift_room  27

    # off units of level 0, whose leakage change the hand figure counts
    variable off_units 254

    # cases of each figure whose worst a bench's post script takes
    variable cases {
        compliance  {k0 k1 k2 k3 k4 k5 k6 k7 k8}
        ideal_error {k0 k1 k2 k3 k4 k5 k6 k7 k8}
        overhead    {k0 k1 k2 k3 k4 k5 k6 k7 k8 off}
        parts_error {k0 k1 k2 k3 k4 k5 k6 k7 k8 off}
        settle      {0to1 1to2 2to3 3to0 0to2 2to1 1to3 3to2 2to0 0to3 3to1 1to0 4to3}
    }

    # figures whose cases cannot be negative, each with its noun and unit
    variable unsigned {
        compliance {"a compliance change" %}
        overhead   {"an overhead" uA}
        settle     {"a settling time" us}
    }
}

# ==============================================================================
# Reading
# ==============================================================================

# A plain decimal figure that a double holds without overflow
proc spec::is_number {text} {
    expr {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
          && abs(double($text)) < Inf}
}

# A failure when a log text lacks ngspice's end line, or empty
proc spec::unfinished {text path} {
    variable end_line
    foreach line [split $text \n] {
        if {[string trim $line] eq $end_line} {
            return {}
        }
    }
    return "$path stops before ngspice's end line '$end_line', so the run did not finish"
}

# The text of a log, with ended 1 only of a run that finished; returns
# {text failure}, failure empty when it was read
proc spec::read_log {path {ended 1}} {
    if {![file exists $path]} {
        return [list {} "no file $path"]
    }
    if {![file isfile $path]} {
        return [list {} "$path is not a file"]
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {$ended} {
        set failure [unfinished $text $path]
        if {$failure ne ""} {
            return [list {} $failure]
        }
    }
    list $text {}
}

# Lines "NAME = VALUE" of a log text whose NAME matches pattern, a regular
# expression whose one group is the case. Returns {figures trailing}:
# figures a list of {name case value fallback}, fallback 1 when a note of
# ngspice's transient fallback came since the previous such line, and
# trailing 1 when one follows the last.
proc spec::scan_figures {text pattern} {
    set figures {}
    set fallback 0
    foreach line [split $text \n] {
        if {[string match "*Transient op started*" $line]} {
            set fallback 1
            continue
        }
        if {![regexp "^\\s*(${pattern})\\s*=\\s*(.*?)\\s*\$" $line -> name case value]} {
            continue
        }
        lappend figures [list $name $case $value $fallback]
        set fallback 0
    }
    list $figures $fallback
}

# Values of scanned figures, each of cases once and a number, and with
# operating 1 none after a transient fallback. noun and owner name a case
# in the failures. Returns {found seen failures}: found a dict from case to
# value, seen the cases in the order printed.
proc spec::take_figures {figures cases noun owner operating} {
    set found [dict create]
    set seen {}
    set failures {}
    foreach figure $figures {
        lassign $figure name case value fallback
        if {$fallback && $operating} {
            lappend failures "$name comes from ngspice's transient fallback, not from a converged operating point"
        }
        if {$case ni $cases} {
            lappend failures "$name is no $noun $owner"
            continue
        }
        if {$case in $seen} {
            lappend failures "$name is printed more than once"
        } elseif {![is_number $value]} {
            lappend failures "$name '$value' is not a number"
        } else {
            dict set found $case [expr {double($value)}]
        }
        lappend seen $case
    }
    list $found $seen $failures
}

# Values of the lines "PREFIX_CASE = VALUE" of a bench log, one for each
# case, in the order of cases. noun and owner name a case in the failures.
# Lines that no operating point printed, such as a bench's echo of its own
# settings, are read with operating 0, and a transient fallback before them
# is left to the reading of the figures that follow it.
# Returns {values failures}, values a dict from case to value.
proc spec::read_figures {path prefix cases noun owner {operating 1}} {
    lassign [read_log $path] text failure
    if {$failure ne ""} {
        return [list {} [list $failure]]
    }

    # When Newton, gmin and source stepping all fail, ngspice takes its
    # operating point from a short transient and says only a note. At
    # ss -40 C that point was seen 6 times too high, so it voids the case.
    lassign [scan_figures $text "${prefix}_(\\S*)"] figures trailing
    lassign [take_figures $figures $cases $noun $owner $operating] found seen failures
    if {$trailing && $operating} {
        lappend failures "ngspice's transient fallback follows the last $noun in $path"
    }
    set values [dict create]
    foreach case $cases {
        if {$case ni $seen} {
            lappend failures "${prefix}_$case is missing from $path"
        } elseif {[dict exists $found $case]} {
            dict set values $case [dict get $found $case]
        }
    }
    list $values $failures
}

# Raw level currents from the lines "i_K = VALUE" of a bench log, in A.
# Returns {currents failures}, currents a dict from level to current.
proc spec::read_currents {path} {
    variable levels
    set cases {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend cases $level
    }
    lassign [read_figures $path i $cases level "of the DAC"] currents failures
    if {[llength $failures] > 0} {
        return [list $currents $failures]
    }
    if {[dict get $currents 0] <= 0} {
        lappend failures [format "i_0 = %g A, so no ratio can be taken" [dict get $currents 0]]
    }
    dict for {level current} $currents {
        if {$level > 0 && $current <= 0} {
            lappend failures [format "i_%d = %g A, where a current into OUT must be positive" $level $current]
        }
    }
    list $currents $failures
}

# ==============================================================================
# Ratios
# ==============================================================================

# I(k) / (2^k I(0)) - 1 in percent, for k = 1 to 8
proc spec::ratio_errors {currents} {
    variable levels
    set unit [dict get $currents 0]
    set errors [dict create]
    for {set level 1} {$level < $levels} {incr level} {
        set ideal [expr {2.0 ** $level * $unit}]
        dict set errors $level [expr {([dict get $currents $level] - $ideal) / $ideal * 100.0}]
    }
    return $errors
}

# The key of largest magnitude; a tie goes to the earlier key, which for
# levels is the lower level
proc spec::worst {errors} {
    set worst {}
    dict for {level error} $errors {
        if {$worst eq "" || abs($error) > abs([dict get $errors $worst])} {
            set worst $level
        }
    }
    return $worst
}

# Exit code 1 and one line for each failure, each led by the name of the
# run; a failure found by more than one reading of a log is printed once
proc spec::failed {name failures} {
    set lines {}
    foreach failure $failures {
        set line "$name spec failed: $failure"
        if {$line ni $lines} {
            lappend lines $line
        }
    }
    list 1 [join $lines \n]
}

# Figure lines, or the failures; returns {exit_code text}
proc spec::levels {path} {
    lassign [read_currents $path] currents failures
    if {[llength $failures] > 0} {
        return [failed levels $failures]
    }

    set errors [ratio_errors $currents]
    set lines {}
    dict for {level error} $errors {
        lappend lines [format "ratio_error_k%d = %.6f" $level $error]
    }
    set worst [worst $errors]
    lappend lines [format "ratio_error_worst = %.6f" [dict get $errors $worst]]
    lappend lines "worst_level = $worst"
    lappend lines [format "level0_na = %.6f" [expr {[dict get $currents 0] * 1e9}]]
    list 0 [join $lines \n]
}

# The worst case of a figure, or the failures; returns {exit_code text}
proc spec::worst_case {figure path} {
    variable cases
    variable unsigned
    if {![dict exists $cases $figure]} {
        return [failed $figure [list "no figure $figure, only [join [dict keys $cases] {, }]"]]
    }
    lassign [read_figures $path $figure [dict get $cases $figure] case "of $figure"] values failures
    if {[llength $failures] == 0 && [dict exists $unsigned $figure]} {
        lassign [dict get $unsigned $figure] noun unit
        dict for {case value} $values {
            if {$value < 0} {
                lappend failures [format "%s_%s = %g %s, where %s cannot be negative" $figure $case $value $unit $noun]
            }
        }
    }
    if {[llength $failures] > 0} {
        return [failed $figure $failures]
    }

    set worst [worst $values]
    set lines [list [format "%s_worst = %.6g" $figure [dict get $values $worst]]]
    lappend lines "$figure worst at $worst"
    list 0 [join $lines \n]
}

# ==============================================================================
# Drift over temperature
# ==============================================================================

# The bench log's lines "temp_tN = T" and "i_K_tN = VALUE" (level K at
# point N), and "i_on_tN", "i_off_tN" of the lone on and off units.
# Returns {temps currents failures}: temps a list in C, currents a dict
# from K, on or off to a list of currents in A, one for each point.
proc spec::read_drift {path} {
    variable levels
    variable drift_temps
    lassign [read_log $path] text failure
    if {$failure ne ""} {
        return [list {} {} [list $failure]]
    }
    set points {}
    for {set point 1} {$point <= [llength $drift_temps]} {incr point} {
        lappend points t$point
    }
    lassign [read_figures $path temp $points "temperature point" "of the drift bench" 0] temps failures

    set parts {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend parts $level
    }
    lappend parts on off
    set cases {}
    foreach part $parts {
        foreach point $points {
            lappend cases ${part}_$point
        }
    }
    lassign [read_figures $path i $cases reading "of the drift bench"] values more
    lappend failures {*}$more
    if {[llength $failures] > 0} {
        return [list {} {} $failures]
    }

    set list {}
    foreach point $points expected $drift_temps {
        set temp [dict get $temps $point]
        if {$temp != $expected} {
            lappend failures "temp_$point = $temp C, $expected C expected"
        }
        lappend list $temp
        if {[dict get $values 0_$point] <= 0} {
            lappend failures [format "i_0_%s = %g A, so no ratio can be taken" $point [dict get $values 0_$point]]
        }
    }

    # currents into OUT of the levels, the on unit and the off unit
    foreach part $parts {
        foreach point $points {
            set value [dict get $values ${part}_$point]
            if {$part eq "off" && $value < 0} {
                lappend failures [format "i_off_%s = %g A, where the off unit's leakage into OUT cannot be negative" $point $value]
            } elseif {$part ni {0 off} && $value <= 0} {
                lappend failures [format "i_%s_%s = %g A, where a current into OUT must be positive" $part $point $value]
            }
        }
    }
    set currents [dict create]
    foreach part $parts {
        foreach point $points {
            dict lappend currents $part [dict get $values ${part}_$point]
        }
    }
    list $list $currents $failures
}

# Each level's ratio I(k) / I(0) at every point against its value at the
# room temperature, in percent: a dict from k to a dict from temperature
# to change, for k = 1 to 8
proc spec::drift_changes {temps currents} {
    variable levels
    variable drift_room
    set room [lsearch -exact -real $temps $drift_room]
    set units [dict get $currents 0]
    set changes [dict create]
    for {set level 1} {$level < $levels} {incr level} {
        set ratios {}
        foreach current [dict get $currents $level] unit $units {
            lappend ratios [expr {$current / $unit}]
        }
        set base [lindex $ratios $room]
        set change [dict create]
        foreach temp $temps ratio $ratios {
            dict set change $temp [expr {($ratio / $base - 1.0) * 100.0}]
        }
        dict set changes $level $change
    }
    return $changes
}

# Figure lines, or the failures; returns {exit_code text}
proc spec::drift {path} {
    variable drift_room
    variable off_units
    lassign [read_drift $path] temps currents failures
    if {[llength $failures] > 0} {
        return [failed drift $failures]
    }

    set lines {}
    set drifts [dict create]
    set at [dict create]
    dict for {level change} [drift_changes $temps $currents] {
        set temp [worst $change]
        dict set drifts $level [dict get $change $temp]
        dict set at $level $temp
        lappend lines [format "drift_k%d = %.6f" $level [dict get $change $temp]]
    }
    set level [worst $drifts]
    lappend lines [format "drift_worst = %.6f" [dict get $drifts $level]]
    lappend lines [format "drift worst at level %d, %g C" $level [dict get $at $level]]

    # level 0 at the ends and the room, in nA
    set cold [lsearch -exact -real $temps -40]
    set room [lsearch -exact -real $temps $drift_room]
    set hot  [lsearch -exact -real $temps 125]
    foreach name {cold room hot} point [list $cold $room $hot] {
        lappend lines [format "level0_%s_na = %.6f" $name [expr {[lindex [dict get $currents 0] $point] * 1e9}]]
    }

    # Level 0's change at 125 C against one on unit's change and 254 off
    # units' leakage change, each unit run alone
    set change [expr {([lindex [dict get $currents 0] $hot] - [lindex [dict get $currents 0] $room]) * 1e9}]
    set on  [expr {([lindex [dict get $currents on] $hot] - [lindex [dict get $currents on] $room]) * 1e9}]
    set off [expr {$off_units * ([lindex [dict get $currents off] $hot] - [lindex [dict get $currents off] $room]) * 1e9}]
    set hand [expr {$on + $off}]
    if {$hand <= 0} {
        return [failed drift [list [format "the units' change at 125 C is %g nA, so no hand figure can be taken" $hand]]]
    }
    lappend lines [format "level0_change_na = %.6f" $change]
    lappend lines [format "on_change_na = %.6f" $on]
    lappend lines [format "off_change_na = %.6f" $off]
    lappend lines [format "level0_hand_error = %.6f" [expr {($change / $hand - 1.0) * 100.0}]]
    list 0 [join $lines \n]
}

# ==============================================================================
# Converged operating points
# ==============================================================================

# Analyses of a log text and a failure for each transient fallback, naming
# the first figure printed after it (ngspice may print its notes ahead of
# the analysis they belong to). Returns {points failures}.
proc spec::convergence {text path} {
    set points 0
    set failures {}
    set fallback 0
    foreach line [split $text \n] {
        if {[string match "Doing analysis at TEMP*" $line]} {
            incr points
        } elseif {[string match "*Transient op started*" $line]} {
            set fallback 1
        } elseif {$fallback && [regexp {^\s*(\w+)\s*=} $line -> figure]} {
            lappend failures "ngspice's transient fallback comes before $figure, so an operating point did not converge"
            set fallback 0
        }
    }
    if {$fallback} {
        lappend failures "ngspice's transient fallback follows the last figure in $path"
    }
    if {$points == 0} {
        lappend failures "no analysis in $path"
    }
    list $points $failures
}

# Passes when every analysis of a bench log converged and each of names
# is printed once as a number. A bench whose figures signoff reads
# straight from its log takes this as its post script, with the figures
# it prints on every run. Returns {exit_code text}.
proc spec::converged {path {names {}}} {
    lassign [read_log $path] text failure
    if {$failure ne ""} {
        return [failed converged [list $failure]]
    }
    lassign [convergence $text $path] points failures
    if {[llength $names] > 0} {
        lassign [scan_figures $text "([join $names |])"] figures trailing
        lassign [take_figures $figures $names figure "of the bench" 0] found seen more
        lappend failures {*}$more
        foreach name $names {
            if {$name ni $seen} {
                lappend failures "$name is missing from $path"
            }
        }
    }
    if {[llength $failures] > 0} {
        return [failed converged $failures]
    }
    list 0 "$points analyses, none from the transient fallback"
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command
    if {$command eq "levels" && [llength $argv] == 2 && [lindex $argv 1] ne ""} {
        lassign [spec::levels [lindex $argv 1]] code text
    } elseif {$command eq "converged" && [llength $argv] >= 2 && [lindex $argv 1] ne ""
              && [lsearch -not -regexp [lrange $argv 2 end] {^\w+$}] < 0} {
        lassign [spec::converged [lindex $argv 1] [lrange $argv 2 end]] code text
    } elseif {$command eq "drift" && [llength $argv] == 2 && [lindex $argv 1] ne ""} {
        lassign [spec::drift [lindex $argv 1]] code text
    } elseif {$command eq "worst" && [llength $argv] == 3 && [lindex $argv 2] ne ""} {
        lassign [spec::worst_case [lindex $argv 1] [lindex $argv 2]] code text
    } else {
        puts stderr $spec::usage
        exit 2
    }
    puts $text
    exit $code
}
