#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# levels_smoke.tcl    ratio and leakage check of the levels smoke run
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]

namespace eval levels_smoke {
    variable levels     9
    variable ratio_max  5.0
    variable off_max    2.0
    variable agree_max  0.01
    variable off_agree  0.001
    variable usage      "usage: tclsh measure/levels_smoke.tcl FILE\n       tclsh measure/levels_smoke.tcl compare RC_LOG RC_NETLIST C_LOG C_NETLIST"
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
interp alias {} levels_smoke::is_number {} spec::is_number

# Figures read either from signoff's summary line, where they stand as
# name=value between commas, or from the deck's own name = value lines.
# Returns {figures failures}.
proc levels_smoke::read_figures {path} {
    lassign [spec::read_log $path 0] text failure
    if {$failure ne ""} {
        return [list {} [list $failure]]
    }
    if {[string trim $text] eq ""} {
        return [list {} [list "$path is empty"]]
    }

    # signoff's summary, whose line starts with the bench and corner, holds
    # no line of ngspice's and ends with signoff's own closing line
    if {![regexp -line {^levels_smoke \S+: } $text]} {
        set failure [spec::unfinished $text $path]
    } elseif {![regexp -line {^Not a sign-off\.} $text]} {
        set failure "$path stops before signoff's closing line 'Not a sign-off.', so the summary is cut short"
    }
    if {$failure ne ""} {
        return [list {} [list $failure]]
    }

    # ngspice notes an operating point taken from its transient fallback
    # and prints figures anyway, which at ss -40 C were far off.
    if {[string match "*Transient op started*" $text]} {
        return [list {} [list "$path holds an operating point from ngspice's transient fallback"]]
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
    set failures {}
    for {set level 1} {$level < $levels} {incr level} {
        set current [expr {double([dict get $figures i_level$level])}]
        if {$current <= 0} {
            lappend failures [format "i_level%d = %.5g nA, where a current into OUT must be positive" $level $current]
        }
    }
    if {[llength $failures] > 0} {
        return [list {} $failures {}]
    }

    # ratios and the worst level as the spec script takes them
    set currents [dict create]
    for {set level 0} {$level < $levels} {incr level} {
        dict set currents $level [expr {double([dict get $figures i_level$level])}]
    }
    set errors [dict merge {0 0.0} [spec::ratio_errors $currents]]
    set worst [spec::worst [dict remove $errors 0]]
    set worst_error [dict get $errors $worst]

    set report {}
    set failures {}
    dict for {level error} $errors {
        set current [dict get $currents $level]
        set ideal [expr {2 ** $level * $unit}]
        lappend report [format "level %d  %10.6g nA  ratio %.5f  error %+.3f %%" $level $current [expr {$current / $ideal}] $error]
        if {abs($error) > $ratio_max} {
            lappend failures [format "level %d ratio error %+.3f %% (i_level%d = %.5g nA against %.5g nA) is past %.0f %%" \
                $level $error $level $current $ideal $ratio_max]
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
    verdict check $report $failures
}

# Report lines, then one line per failure or the pass line; returns
# {exit_code text}
proc levels_smoke::verdict {what report failures} {
    set lines $report
    foreach failure $failures {
        lappend lines "levels smoke $what failed: $failure"
    }
    if {[llength $failures] == 0} {
        lappend lines "levels smoke $what passed"
    }
    list [expr {[llength $failures] > 0}] [join $lines \n]
}

# ==============================================================================
# Extractions compared
# ==============================================================================

# Resistor lines in a netlist, or an error for a missing file
proc levels_smoke::resistors {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set file [open $path r]
    set count [llength [regexp -all -inline -line {^[Rr]\S*\s} [read $file]]]
    close $file
    return $count
}

# The run on the RC extraction against the one on the capacitance
# extraction: each level within agree_max percent, off within off_agree nA.
# Returns {exit_code text}.
proc levels_smoke::compare {rc_log rc_netlist c_log c_netlist} {
    variable levels
    variable agree_max
    variable off_agree

    set failures {}
    set report {}
    foreach {side path} [list RC $rc_netlist C $c_netlist] {
        if {[catch {resistors $path} count]} {
            lappend failures $count
        } elseif {$side eq "RC" && $count == 0} {
            lappend failures "the RC netlist $path holds no resistor"
        } elseif {$side eq "C" && $count > 0} {
            lappend failures "the C netlist $path holds $count resistors"
        } else {
            lappend report "$side netlist: $count resistors"
        }
    }
    lassign [read_figures $rc_log] rc rc_failures
    lassign [read_figures $c_log] c c_failures
    lappend failures {*}$rc_failures {*}$c_failures

    if {[llength $rc_failures] == 0 && [llength $c_failures] == 0} {
        for {set level 0} {$level < $levels} {incr level} {
            set with [expr {double([dict get $rc i_level$level])}]
            set without [expr {double([dict get $c i_level$level])}]
            if {$without <= 0} {
                lappend failures [format "level %d reads %.6g nA on the C netlist" $level $without]
                continue
            }
            set difference [expr {($with / $without - 1.0) * 100.0}]
            lappend report [format "level %d  RC %.8g nA  C %.8g nA  %+.5f %%" $level $with $without $difference]
            if {abs($difference) > $agree_max} {
                lappend failures [format "level %d differs by %+.5f %% between RC and C, past %.2f %%" \
                    $level $difference $agree_max]
            }
        }
        set with [expr {double([dict get $rc i_off])}]
        set without [expr {double([dict get $c i_off])}]
        set difference [expr {($with - $without) * 1000.0}]
        lappend report [format "off  RC %.6g nA  C %.6g nA  %+.4f pA" $with $without $difference]
        if {abs($difference) > $off_agree * 1000.0} {
            lappend failures [format "off differs by %+.4f pA between RC and C, past %.0f pA" $difference [expr {$off_agree * 1000.0}]]
        }
    }

    verdict comparison $report $failures
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 5 && [lindex $argv 0] eq "compare"} {
        lassign [levels_smoke::compare {*}[lrange $argv 1 end]] code text
        puts $text
        exit $code
    }
    if {[llength $argv] != 1 || [lindex $argv 0] in {"" compare}} {
        puts stderr $levels_smoke::usage
        exit 2
    }
    lassign [levels_smoke::check [lindex $argv 0]] code text
    puts $text
    exit $code
}
