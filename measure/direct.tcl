#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# direct.tcl    direct level measurement against the levels bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]

namespace eval direct {
    variable agree_max  0.2
    variable method_max 0.02
    variable usage      "usage: tclsh measure/direct.tcl LEVELS_LOG DIRECT_LOG"
}

# Each level of the direct bench against the operating point of the levels
# bench, after the direct bench's ideal source has shown the method; returns
# {exit_code text}
proc direct::compare {levels_log direct_log} {
    variable agree_max
    variable method_max
    set cases {}
    set steps {}
    for {set level 0} {$level < $spec::levels} {incr level} {
        lappend cases $level
        lappend steps k$level
    }

    lassign [spec::read_currents $levels_log] currents failures
    lassign [spec::read_figures $direct_log direct_i $cases level "of the DAC"] direct found
    lappend failures {*}$found
    lassign [spec::read_figures $direct_log ideal_error $steps level "of the ideal source"] method found
    lappend failures {*}$found
    if {[llength $failures] > 0} {
        return [spec::failed direct $failures]
    }

    set lines {}
    set misses {}
    dict for {step error} $method {
        if {abs($error) > $method_max} {
            lappend misses [format "the ideal source at level %s reads %.4f %% off, more than %g %%" \
                [string range $step 1 end] $error $method_max]
        }
    }
    foreach level $cases {
        set operating [dict get $currents $level]
        set measured [dict get $direct $level]
        if {!($measured > 0)} {
            lappend misses "direct_i_$level = $measured A, where a current must be positive"
            continue
        }
        set gap [expr {($measured / $operating - 1) * 100}]
        lappend lines [format "direct_gap_k%d = %.4f" $level $gap]
        if {abs($gap) > $agree_max} {
            lappend misses [format "level %d reads %.4f %% from the levels bench, more than %g %%" $level $gap $agree_max]
        }
    }
    if {[llength $misses] > 0} {
        foreach miss $misses {
            lappend lines "direct failed: $miss"
        }
        return [list 1 [join $lines \n]]
    }
    lappend lines "direct agreement passed"
    list 0 [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || "" in $argv} {
        puts stderr $direct::usage
        exit 2
    }
    lassign [direct::compare {*}$argv] code text
    puts $text
    exit $code
}
