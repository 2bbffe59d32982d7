#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# spec.tcl    ratio errors of the DAC levels from raw currents
# ------------------------------------------------------------------------------

namespace eval spec {
    variable levels 9
    variable usage  "usage: tclsh scripts/spec.tcl levels FILE | worst FIGURE FILE"

    # cases of each figure whose worst a bench's post script takes
    variable cases {
        compliance  {k0 k1 k2 k3 k4 k5 k6 k7 k8}
        ideal_error {k0 k1 k2 k3 k4 k5 k6 k7 k8}
        overhead    {k0 k1 k2 k3 k4 k5 k6 k7 k8 off}
        parts_error {k0 k1 k2 k3 k4 k5 k6 k7 k8 off}
        settle      {0to1 1to2 2to3 3to0 0to2 2to1 1to3 3to2 2to0 0to3 3to1 1to0 4to3}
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

# The text of a log; returns {text failure}, failure empty when it was read
proc spec::read_log {path} {
    if {![file exists $path]} {
        return [list {} "no file $path"]
    }
    if {![file isfile $path]} {
        return [list {} "$path is not a file"]
    }
    set file [open $path r]
    set text [read $file]
    close $file
    list $text {}
}

# Values of the lines "PREFIX_CASE = VALUE" of a bench log, one for each
# case, in the order of cases. noun and owner name a case in the failures.
# Returns {values failures}, values a dict from case to value.
proc spec::read_figures {path prefix cases noun owner} {
    lassign [read_log $path] text failure
    if {$failure ne ""} {
        return [list {} [list $failure]]
    }

    # When Newton, gmin and source stepping all fail, ngspice takes its
    # operating point from a short transient and says only a note. At
    # ss -40 C that point was seen 6 times too high, so it voids the case.
    set found [dict create]
    set seen {}
    set failures {}
    set fallback 0
    foreach line [split $text \n] {
        if {[string match "*Transient op started*" $line]} {
            set fallback 1
            continue
        }
        if {![regexp "^\\s*${prefix}_(\\S*)\\s*=\\s*(.*?)\\s*\$" $line -> case value]} {
            continue
        }
        if {$fallback} {
            lappend failures "${prefix}_$case comes from ngspice's transient fallback, not from a converged operating point"
            set fallback 0
        }
        if {$case ni $cases} {
            lappend failures "${prefix}_$case is no $noun $owner"
            continue
        }
        if {$case in $seen} {
            lappend failures "${prefix}_$case is printed more than once"
        } elseif {![is_number $value]} {
            lappend failures "${prefix}_$case '$value' is not a number"
        } else {
            dict set found $case [expr {double($value)}]
        }
        lappend seen $case
    }
    if {$fallback} {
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
    if {[llength $failures] == 0 && [dict get $currents 0] <= 0} {
        lappend failures [format "i_0 = %g A, so no ratio can be taken" [dict get $currents 0]]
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

# Exit code 1 and one line for each failure, each led by the name of the run
proc spec::failed {name failures} {
    set lines {}
    foreach failure $failures {
        lappend lines "$name spec failed: $failure"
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
    if {![dict exists $cases $figure]} {
        return [failed $figure [list "no figure $figure, only [join [dict keys $cases] {, }]"]]
    }
    lassign [read_figures $path $figure [dict get $cases $figure] case "of $figure"] values failures
    if {[llength $failures] > 0} {
        return [failed $figure $failures]
    }

    set worst [worst $values]
    set lines [list [format "%s_worst = %.6g" $figure [dict get $values $worst]]]
    lappend lines "$figure worst at $worst"
    list 0 [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command
    if {$command eq "levels" && [llength $argv] == 2 && [lindex $argv 1] ne ""} {
        lassign [spec::levels [lindex $argv 1]] code text
    } elseif {$command eq "worst" && [llength $argv] == 3 && [lindex $argv 2] ne ""} {
        lassign [spec::worst_case [lindex $argv 1] [lindex $argv 2]] code text
    } else {
        puts stderr $spec::usage
        exit 2
    }
    puts $text
    exit $code
}
