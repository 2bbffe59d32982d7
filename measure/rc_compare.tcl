#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# rc_compare.tcl    bench figures on RC against C extraction
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]

namespace eval rc_compare {
    # A relative bound is in percent of the C run's value, an absolute one
    # in the unit of the figure. A figure takes the first row whose bench,
    # corner and pattern it matches. A figure of sign plus cannot be
    # negative in either run.
    #   bench        corners       figure               kind      bound     unit  sign
    variable rules {
        levels       *             i_[0-8]              relative  0.01      A     plus
        compliance   *             compliance_k[0-8]    absolute  0.01      %     plus
        leakage      {tt ss_cold}  off_leakage_k[08]    absolute  0.007425  nA    any
        leakage      {tt ss_cold}  off_leakage          absolute  0.007425  nA    any
        leakage      *             off_leakage_k[08]    relative  2         nA    any
        leakage      *             off_leakage          relative  2         nA    any
        bias         *             overhead_k[0-8]      relative  2         uA    plus
        bias         *             overhead_off         relative  2         uA    plus
        bias         *             vref                 absolute  0.001     V     any
        settling     *             settle_*to*          absolute  1         us    plus
        settling     *             tight_[0-9]to[0-9]   absolute  1         us    plus
    }

    # At tt and ss -40 C the off leakage is the shunts' own current at the
    # simulator's floor, so a relative rule cannot judge it. The bound is the
    # current of the 825 shunts of 1e14 Ohm on nodes at OUT's 0.9 V in the
    # RC netlist.
    variable notes {
        leakage      {tt ss_cold}  "off leakage at the simulator's floor, held to the current of 825 shunts at 0.9 V"
    }

    variable usage "usage: tclsh measure/rc_compare.tcl C_RUN RC_RUN BENCH CORNER \[BENCH CORNER ...\]\n       a run is a signoff --out folder, or several joined by ':'"
    variable line_format "%-10s %-8s %-18s %17s %17s %-4s %14s %-9s %11s %-2s %7s %-2s %s"
}

# ==============================================================================
# Rules
# ==============================================================================

# The study's bench NAME_long runs the deck of NAME with more time, and
# takes its rules
proc rc_compare::family {bench} {
    regsub {_long$} $bench {}
}

# Whether a corner is one of a rule's corners, * for every corner
proc rc_compare::at_corner {corners corner} {
    expr {$corners eq "*" || $corner in $corners}
}

# The rule row of a bench's figure at a corner as {pattern kind bound
# unit sign}, or empty
proc rc_compare::rule {bench corner figure} {
    variable rules
    set bench [family $bench]
    foreach {owner corners pattern kind bound unit sign} $rules {
        if {$owner eq $bench && [at_corner $corners $corner] && [string match $pattern $figure]} {
            return [list $pattern $kind $bound $unit $sign]
        }
    }
    return {}
}

proc rc_compare::patterns {bench corner} {
    variable rules
    set bench [family $bench]
    set patterns {}
    foreach {owner corners pattern kind bound unit sign} $rules {
        if {$owner eq $bench && [at_corner $corners $corner] && $pattern ni $patterns} {
            lappend patterns $pattern
        }
    }
    return $patterns
}

proc rc_compare::note {bench corner} {
    variable notes
    set bench [family $bench]
    foreach {owner corners text} $notes {
        if {$owner eq $bench && [at_corner $corners $corner]} {
            return $text
        }
    }
    return {}
}

# ==============================================================================
# Reading
# ==============================================================================

# The run.log of a bench corner in a run given as folders joined by ':',
# from the one folder that holds the corner, or from the first when none
# does. Returns {path failure}.
proc rc_compare::run_log {run bench corner} {
    set folders [split $run :]
    set holders {}
    foreach folder $folders {
        if {[file isdirectory [file join $folder spec $bench $corner]]} {
            lappend holders $folder
        }
    }
    if {[llength $holders] > 1} {
        return [list {} "more than one run folder holds it: [join $holders {, }]"]
    }
    if {[llength $holders] == 0} {
        set holders [lindex $folders 0]
    }
    list [file join [lindex $holders 0] spec $bench $corner run.log] {}
}

# Figures of one run.log that the bench's rules name, each once and a
# number, with every operating point converged. Returns {values order
# ignored failures}: values a dict from figure to value, order the
# figures as printed, ignored the other figure names.
proc rc_compare::read_run {path bench corner} {
    lassign [spec::read_log $path] text failure
    if {$failure ne ""} {
        return [list {} {} {} [list $failure]]
    }
    lassign [spec::convergence $text $path] points failures

    # Figures no rule names may repeat or carry text, as compliance's
    # i_max lines do, so they are set aside before the checks.
    lassign [spec::scan_figures $text {(\S+)}] figures trailing
    set named {}
    set names {}
    set ignored {}
    foreach figure $figures {
        set name [lindex $figure 0]
        if {[rule $bench $corner $name] ne ""} {
            lappend named $figure
            lappend names $name
        } elseif {$name ni $ignored} {
            lappend ignored $name
        }
    }
    lassign [spec::take_figures $named $names figure "of $bench" 0] values order more
    lappend failures {*}$more
    list $values $order $ignored $failures
}

# ==============================================================================
# Comparison
# ==============================================================================

# One bench corner. Returns {lines results ignored failures}: results a
# list of {label change bound unit result} for every figure compared, and
# ignored the count of names no rule takes.
proc rc_compare::compare {bench corner c_run rc_run} {
    variable line_format
    if {[llength [patterns $bench $corner]] == 0} {
        return [list {} {} 0 [list "no rule for bench $bench"]]
    }

    set failures {}
    set runs [dict create]
    foreach extraction {c rc} run [list $c_run $rc_run] {
        lassign [run_log $run $bench $corner] path failure
        if {$failure ne ""} {
            lappend failures $failure
            continue
        }
        lassign [read_run $path $bench $corner] values order ignored more
        lappend failures {*}$more
        dict set runs $extraction [dict create path $path values $values order $order ignored $ignored]
    }
    if {[llength $failures] > 0} {
        return [list {} {} 0 $failures]
    }

    # names in both runs
    set c_values  [dict get $runs c values]
    set rc_values [dict get $runs rc values]
    set names [dict get $runs c order]
    foreach name [dict get $runs rc order] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        foreach extraction {c rc} {
            if {$name ni [dict get $runs $extraction order]} {
                lappend failures "$name is missing from [dict get $runs $extraction path]"
            }
        }
    }
    foreach pattern [patterns $bench $corner] {
        if {[llength [lsearch -all -inline -glob $names $pattern]] == 0} {
            lappend failures "no figure $pattern in either run of $bench $corner"
        }
    }
    foreach name $names {
        lassign [rule $bench $corner $name] pattern kind bound unit sign
        foreach extraction {c rc} {
            set values [dict get $runs $extraction values]
            if {$sign eq "plus" && [dict exists $values $name] && [dict get $values $name] < 0} {
                lappend failures [format "%s = %g %s in %s, where it cannot be negative" \
                    $name [dict get $values $name] $unit [dict get $runs $extraction path]]
            }
        }
        if {$kind eq "relative" && [dict exists $c_values $name] && [dict get $c_values $name] == 0} {
            lappend failures "$name is 0 in [dict get $runs c path], so no relative change can be taken"
        }
    }
    if {[llength $failures] > 0} {
        return [list {} {} 0 $failures]
    }

    set ignored [dict get $runs c ignored]
    foreach name [dict get $runs rc ignored] {
        if {$name ni $ignored} {
            lappend ignored $name
        }
    }

    # one line for each figure
    set lines {}
    set results {}
    foreach name $names {
        lassign [rule $bench $corner $name] pattern kind bound unit
        set c  [dict get $c_values $name]
        set rc [dict get $rc_values $name]
        set difference [expr {$rc - $c}]
        if {$kind eq "relative"} {
            set change [expr {$difference / abs($c) * 100.0}]
            set measure %
        } else {
            set change $difference
            set measure $unit
        }
        set result [expr {abs($change) <= $bound ? "pass" : "miss"}]
        lappend lines [format $line_format $bench $corner $name \
            [format %.10e $c] [format %.10e $rc] $unit [format %+.6e $difference] \
            $kind [format %+.6f $change] $measure $bound $measure $result]
        lappend results [list "$bench $corner $name" $change $bound $measure $result]
    }
    set text [note $bench $corner]
    if {$text ne ""} {
        lappend lines "note $bench $corner: $text"
    }
    list $lines $results [llength $ignored] $failures
}

# Every pair of bench and corner; returns {exit_code text}
proc rc_compare::compare_all {c_run rc_run pairs} {
    variable line_format
    set lines [list [format $line_format bench corner figure "c run" "rc run" unit "rc - c" rule change "" bound "" result]]
    set results {}
    set ignored 0
    set compared 0
    set failures {}
    set done {}
    foreach {bench corner} $pairs {
        if {[list $bench $corner] in $done} {
            lappend failures "$bench $corner: given more than once"
            continue
        }
        lappend done [list $bench $corner]
        lassign [compare $bench $corner $c_run $rc_run] more found count problems
        foreach problem $problems {
            lappend failures "$bench $corner: $problem"
        }
        if {[llength $problems] == 0} {
            lappend lines {*}$more
            lappend results {*}$found
            incr ignored $count
            incr compared
        }
    }

    # summary and worst figure, as a share of its bound
    set misses 0
    set worst {}
    foreach result $results {
        lassign $result label change bound measure verdict
        set share [expr {abs($change) / $bound}]
        if {$verdict eq "miss"} {
            incr misses
            lappend failures [format "%s differs by %+.6f %s, more than %g %s" $label $change $measure $bound $measure]
        }
        if {$worst eq "" || $share > [lindex $worst 0]} {
            set worst [list $share {*}$result]
        }
    }
    lappend lines [format "%d figures compared in %d of %d bench corners, %d ignored that no rule names, %d miss their rule" \
        [llength $results] $compared [llength $done] $ignored $misses]
    if {$worst ne ""} {
        lassign $worst share label change bound measure verdict
        lappend lines [format "worst %s at %.3f of its bound, %+.6f %s against %g %s" $label $share $change $measure $bound $measure]
    }

    if {[llength $failures] > 0} {
        foreach failure $failures {
            lappend lines "rc_compare failed: $failure"
        }
        return [list 1 [join $lines \n]]
    }
    lappend lines "rc_compare passed"
    list 0 [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] % 2 != 0 || "" in $argv} {
        puts stderr $rc_compare::usage
        exit 2
    }
    lassign [rc_compare::compare_all [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]] code text
    puts $text
    exit $code
}
