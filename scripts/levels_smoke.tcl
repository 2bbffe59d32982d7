#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# levels_smoke.tcl    ratio and leakage check of the levels smoke run
# ------------------------------------------------------------------------------

namespace eval levels_smoke {
    variable levels     9
    variable ratio_max  5.0
    variable off_max    2.0
    variable usage      "usage: tclsh scripts/levels_smoke.tcl FILE"
}

# ==============================================================================
# Figures
# ==============================================================================

proc levels_smoke::names {} {
    variable levels
    set names {}
    for {set level 0} {$level < $levels} {incr level} {
        lappend names i_level$level
    }
    lappend names i_off
}

# A plain decimal figure that a double holds without overflow
proc levels_smoke::is_number {text} {
    expr {[regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
          && abs(double($text)) < Inf}
}

# Figures read either from signoff's summary line, where they stand as
# name=value between commas, or from the deck's own name = value lines.
# Returns {figures failures}.
proc levels_smoke::read_figures {path} {
    if {![file exists $path]} {
        return [list {} [list "no file $path"]]
    }
    if {![file isfile $path]} {
        return [list {} [list "$path is not a file"]]
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {[string trim $text] eq ""} {
        return [list {} [list "$path is empty"]]
    }

    set wanted [names]
    set figures [dict create]
    set failures {}
    foreach {match name value} [regexp -all -inline -line {\m(i_level[0-9]+|i_off)[ \t]*=[ \t]*([^,\n]*)} $text] {
        set value [string trim $value]
        if {$name ni $wanted} {
            lappend failures "$name is no level of the DAC"
        } elseif {[dict exists $figures $name]} {
            lappend failures "$name is printed more than once"
        } else {
            dict set figures $name $value
        }
    }

    # signoff shows a figure printed twice with two values as a range
    dict for {name value} $figures {
        if {[regexp {^\S+\.\.\S+$} $value]} {
            lappend failures "$name is the range $value, so it was printed more than once"
        } elseif {![is_number $value]} {
            lappend failures "$name '$value' is not a number"
        }
    }
    if {[dict size $figures] == 0 && [llength $failures] == 0} {
        set first [lindex [split [string trim $text] \n] 0]
        lappend failures "$path holds no figure i_level0 to i_off, and begins: $first"
    } else {
        foreach name $wanted {
            if {![dict exists $figures $name]} {
                lappend failures "$name is missing from $path"
            }
        }
    }
    list $figures $failures
}

# ==============================================================================
# Judgement
# ==============================================================================

# Report lines, failures and the worst level of a full set of figures
proc levels_smoke::judge {figures} {
    variable levels
    variable ratio_max
    variable off_max

    set unit [expr {double([dict get $figures i_level0])}]
    if {$unit <= 0} {
        return [list {} [list [format "i_level0 = %.5g nA, so no ratio can be taken" $unit]] {}]
    }

    set report {}
    set failures {}
    set worst 1
    set worst_error 0.0
    for {set level 0} {$level < $levels} {incr level} {
        set current [expr {double([dict get $figures i_level$level])}]
        set ideal [expr {2 ** $level * $unit}]
        set ratio [expr {$current / $ideal}]
        set error [expr {($current - $ideal) / $ideal * 100}]
        lappend report [format "level %d  %10.6g nA  ratio %.5f  error %+.3f %%" $level $current $ratio $error]
        if {abs($error) > $ratio_max} {
            lappend failures [format "level %d ratio error %+.3f %% (i_level%d = %.5g nA against %.5g nA) is past %.0f %%" \
                $level $error $level $current $ideal $ratio_max]
        }
        if {$level > 0 && abs($error) > abs($worst_error)} {
            set worst $level
            set worst_error $error
        }
    }
    lappend report [format "worst level %d, error %+.3f %%" $worst $worst_error]

    set off [expr {double([dict get $figures i_off])}]
    lappend report [format "off %.6g nA" $off]
    if {abs($off) >= $off_max} {
        lappend failures [format "i_off = %.5g nA is not within %.0f nA of zero" $off $off_max]
    }
    list $report $failures $worst
}

# Exit code and printed lines for one file
proc levels_smoke::check {path} {
    lassign [read_figures $path] figures failures
    set report {}
    if {[llength $failures] == 0} {
        lassign [judge $figures] report failures
    }
    set lines $report
    foreach failure $failures {
        lappend lines "levels smoke check failed: $failure"
    }
    if {[llength $failures] == 0} {
        lappend lines "levels smoke check passed"
    }
    list [expr {[llength $failures] > 0}] [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [lindex $argv 0] eq ""} {
        puts stderr $levels_smoke::usage
        exit 2
    }
    lassign [levels_smoke::check [lindex $argv 0]] code text
    puts $text
    exit $code
}
