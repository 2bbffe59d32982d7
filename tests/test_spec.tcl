# ------------------------------------------------------------------------------
# test_spec.tcl    ratio errors of the levels spec script
# ------------------------------------------------------------------------------

source [file join $::root scripts spec.tcl]

set ::spec_script [file join $::root scripts spec.tcl]
set ::spec_cases  [file join $::root tests cases]

# One script run on tests/cases/spec_NAME.txt; returns {exit_code output}
proc spec_run {name} {
    run tclsh $::spec_script levels [file join $::spec_cases spec_$name.txt]
}

# Printed figures of a passing run, as a dict
proc spec_figures {name} {
    lassign [spec_run $name] code output
    expect {$code == 0} "exit $code: $output"
    set figures [dict create]
    foreach line [split $output \n] {
        expect {[regexp {^(\w+) = (\S+)$} $line -> figure value]} "unparsed line '$line'"
        dict set figures $figure $value
    }
    set names {}
    for {set level 1} {$level <= 8} {incr level} {
        lappend names ratio_error_k$level
    }
    lappend names ratio_error_worst worst_level level0_na
    expect {[dict keys $figures] eq $names} "figures [dict keys $figures]"
    return $figures
}

# Exit 1, no figure, and exactly the failure lines of the run named label
# that match patterns
proc expect_failures {label result patterns} {
    lassign $result code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {![regexp -line {^\w+ = } $output]} "a figure was printed: $output"
    set failures [split $output \n]
    expect {[llength $failures] == [llength $patterns]} "[llength $failures] failure lines, [llength $patterns] expected: $output"
    foreach failure $failures pattern $patterns {
        expect {[string match "$label spec failed: $pattern" $failure]} "'$failure' does not match '$pattern'"
    }
}

proc spec_fails {name args} {
    expect_failures levels [spec_run $name] $args
}

# ==============================================================================
# Hand figures
# ==============================================================================

# Level 8 holds 255 units, so from ideal units its error is 255/256 - 1.
test spec_level8_by_hand {
    set figures [spec_figures ideal]
    set hand [expr {(255.0 / 256.0 - 1.0) * 100.0}]
    expect {[near [dict get $figures ratio_error_k8] $hand 0.001]} "k8 [dict get $figures ratio_error_k8] against $hand"
    expect {[near $hand -0.390625 1e-9]} "hand figure $hand"
    for {set level 1} {$level <= 7} {incr level} {
        expect {[near [dict get $figures ratio_error_k$level] 0 0.000001]} "k$level [dict get $figures ratio_error_k$level]"
    }
    expect {[dict get $figures worst_level] == 8}
    expect {[dict get $figures ratio_error_worst] == [dict get $figures ratio_error_k8]}
    expect {[dict get $figures level0_na] == 100.0}
}

# every ratio of a real bench log, recomputed here from its own lines
test spec_bench_log {
    set figures [spec_figures levels_run]
    set file [open [file join $::spec_cases spec_levels_run.txt] r]
    set text [read $file]
    close $file
    set currents [dict create]
    foreach {match level value} [regexp -all -inline -line {^i_([0-9]) = (\S+)$} $text] {
        dict set currents $level $value
    }
    expect {[dict size $currents] == 9} "[dict size $currents] levels"
    set unit [dict get $currents 0]
    set worst 0.0
    for {set level 1} {$level <= 8} {incr level} {
        set hand [expr {100.0 * ([dict get $currents $level] / ((1 << $level) * $unit) - 1.0)}]
        expect {[near [dict get $figures ratio_error_k$level] $hand 0.000001]} "k$level [dict get $figures ratio_error_k$level] against $hand"
        if {abs($hand) > abs($worst)} {
            set worst $hand
            set worst_level $level
        }
    }
    expect {[dict get $figures worst_level] == $worst_level}
    expect {[near [dict get $figures level0_na] [expr {$unit * 1e9}] 0.000001]}
}

# ==============================================================================
# Worst level
# ==============================================================================

# +2 % at level 2 and -1.5 % at level 6, then the reverse
test spec_worst_level_early {
    set figures [spec_figures worst_early]
    expect {[dict get $figures worst_level] == 2} "worst level [dict get $figures worst_level]"
    expect {[near [dict get $figures ratio_error_worst] 2.0 0.000001]}
    expect {[near [dict get $figures ratio_error_k6] -1.5 0.000001]}
}

test spec_worst_level_late {
    set figures [spec_figures worst_late]
    expect {[dict get $figures worst_level] == 6} "worst level [dict get $figures worst_level]"
    expect {[near [dict get $figures ratio_error_worst] 2.0 0.000001]}
    expect {[near [dict get $figures ratio_error_k2] -1.5 0.000001]}
}

# a negative error of largest magnitude, in both orders, and a tie
test spec_worst_negative {
    expect {[spec::worst {1 0.5 2 -1.0 3 0.8}] == 2}
    expect {[spec::worst {1 0.8 2 0.5 3 -1.0}] == 3}
    expect {[spec::worst {1 0.5 2 -1.0 3 1.0 4 0.2}] == 2}
    expect {[spec::worst {1 0.5 2 1.0 3 -1.0 4 0.2}] == 2}
}

# ==============================================================================
# Near the 3 % limit
# ==============================================================================

test spec_just_past_limit {
    set figures [spec_figures past]
    expect {[dict get $figures ratio_error_k4] eq "3.001000"} "k4 [dict get $figures ratio_error_k4]"
    expect {[dict get $figures worst_level] == 4}
    expect {[dict get $figures ratio_error_worst] > 3.0}
}

test spec_just_inside_limit {
    set figures [spec_figures inside]
    expect {[dict get $figures ratio_error_k4] eq "2.999000"} "k4 [dict get $figures ratio_error_k4]"
    expect {[dict get $figures worst_level] == 4}
    expect {[dict get $figures ratio_error_worst] < 3.0}
}

# ==============================================================================
# Bad input
# ==============================================================================

test spec_missing_level {
    spec_fails missing "i_4 is missing from *spec_missing.txt"
}

test spec_duplicate_level {
    spec_fails duplicate "i_3 is printed more than once"
}

test spec_garbled_value {
    spec_fails garbled "i_5 '3.2.0000000000e-06' is not a number"
}

test spec_not_a_number {
    spec_fails text "i_6 'nan' is not a number"
}

test spec_zero_unit {
    spec_fails zero "i_0 = 0 A, so no ratio can be taken"
}

test spec_negative_unit {
    spec_fails negative "i_0 = -1e-07 A, so no ratio can be taken"
}

test spec_unknown_level {
    spec_fails level9 "i_9 is no level of the DAC"
}

test spec_empty.txt {
    set missing {}
    for {set level 0} {$level <= 8} {incr level} {
        lappend missing "i_$level is missing from *spec_empty.txt"
    }
    spec_fails empty {*}$missing
}

test spec_missing.txt {
    spec_fails absent "no file *spec_absent.txt"
}

# The ss -40 C point of level 3 with wire resistance, which ngspice took
# from its transient fallback at 5.17 uA.
test spec_transient_fallback {
    spec_fails fallback "i_3 comes from ngspice's transient fallback, not from a converged operating point"
}

test spec_transient_fallback_last {
    spec_fails fallback_last "ngspice's transient fallback follows the last level in *spec_fallback_last.txt"
}

test spec_gmin_stepping_converged {
    set figures [spec_figures gmin]
    expect {[near [dict get $figures ratio_error_k8] -0.390625 0.000001]}
}

test spec_usage {
    lassign [run tclsh $::spec_script] code output
    expect {$code == 2} "exit $code"
    expect {[string match "usage: *" $output]} "got: $output"
    lassign [run tclsh $::spec_script compliance [file join $::spec_cases spec_ideal.txt]] code output
    expect {$code == 2} "exit $code"
}

# ==============================================================================
# Worst case of a bench figure
# ==============================================================================

# One worst run on tests/cases/worst_NAME.txt; returns {exit_code output}
proc worst_run {figure name} {
    run tclsh $::spec_script worst $figure [file join $::spec_cases worst_$name.txt]
}

# The worst value and its case from a passing run
proc worst_passes {figure name} {
    lassign [worst_run $figure $name] code output
    expect {$code == 0} "exit $code: $output"
    set lines [split $output \n]
    expect {[llength $lines] == 2} "output: $output"
    expect {[regexp "^${figure}_worst = (\\S+)\$" [lindex $lines 0] -> value]} "first line '[lindex $lines 0]'"
    expect {[regexp "^$figure worst at (\\S+)\$" [lindex $lines 1] -> case]} "second line '[lindex $lines 1]'"
    list $value $case
}

proc expect_worst {figure name value case} {
    lassign [worst_passes $figure $name] got_value got_case
    expect {$got_value == $value && $got_case eq $case} "$got_value at $got_case, $value at $case expected"
}

proc worst_fails {figure name args} {
    expect_failures $figure [worst_run $figure $name] $args
}

# 0.95 % at level 2 and 0.40 % at level 6, then the reverse
test worst_compliance_early {
    expect_worst compliance early 0.95 k2
}

test worst_compliance_late {
    expect_worst compliance late 0.95 k6
}

test worst_compliance_tie {
    expect_worst compliance tie 0.5 k3
}

# the slower step early in the step order, then last
test worst_settle_orders {
    expect_worst settle settle_early 90 0to3
    expect_worst settle settle_late 90 4to3
}

# 100.001 us and 99.999 us, either side of the 100 us row
test worst_settle_limit {
    expect_worst settle settle_past 100.001 4to3
    expect_worst settle settle_inside 99.999 4to3
}

# a step that still moved at the end of its window has no figure
test worst_settle_moving {
    worst_fails settle settle_moving "settle_3to0 is missing from *worst_settle_moving.txt"
}

# the larger magnitude is negative at level 0, then at off
test worst_parts_orders {
    expect_worst parts_error parts_early -5.2 k0
    expect_worst parts_error parts_late -5.2 off
}

# ngspice refuses the division by a zero current at 0.5 V and prints no figure
test worst_compliance_zero_current {
    worst_fails compliance compliance_zero "compliance_k0 is missing from *worst_compliance_zero.txt"
}

# off at 3.001 uA and 2.999 uA, either side of the 3 uA row
test worst_overhead_limit {
    expect_worst overhead overhead_past 3.001 off
    expect_worst overhead overhead_inside 2.999 off
}

test worst_missing_case {
    worst_fails compliance missing "compliance_k4 is missing from *worst_missing.txt"
}

test worst_duplicate_case {
    worst_fails compliance duplicate "compliance_k3 is printed more than once"
}

test worst_garbled_value {
    worst_fails compliance garbled "compliance_k5 '9.1.0e-02' is not a number"
}

test worst_unknown_case {
    worst_fails compliance unknown "compliance_k9 is no case of compliance"
}

test worst_transient_fallback {
    worst_fails compliance fallback "compliance_k3 comes from ngspice's transient fallback, not from a converged operating point"
}

test worst_empty_log {
    set missing {}
    foreach case {k0 k1 k2 k3 k4 k5 k6 k7 k8} {
        lappend missing "compliance_$case is missing from *worst_empty.txt"
    }
    worst_fails compliance empty {*}$missing
}

test worst_absent_log {
    worst_fails compliance absent "no file *worst_absent.txt"
}

# a figure of no bench, and a log of another bench's figure
test worst_unknown_figure {
    worst_fails gain early "no figure gain, only compliance, ideal_error, overhead, parts_error, settle"
    worst_fails overhead early "overhead_k0 is missing from *" "overhead_k1 is missing from *" "overhead_k2 is missing from *" \
        "overhead_k3 is missing from *" "overhead_k4 is missing from *" "overhead_k5 is missing from *" \
        "overhead_k6 is missing from *" "overhead_k7 is missing from *" "overhead_k8 is missing from *" \
        "overhead_off is missing from *"
}

test worst_usage {
    lassign [run tclsh $::spec_script worst compliance] code output
    expect {$code == 2} "exit $code"
    expect {[string match "usage: *" $output]} "got: $output"
    lassign [run tclsh $::spec_script worst compliance [file join $::spec_cases worst_early.txt] extra] code output
    expect {$code == 2} "exit $code"
}
