# ------------------------------------------------------------------------------
# test_spec.tcl    ratio errors of the levels spec script
# ------------------------------------------------------------------------------

source [file join $::root measure spec.tcl]

set ::spec_script [file join $::root measure spec.tcl]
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

# ==============================================================================
# Runs that did not finish, and levels that cannot be
# ==============================================================================

# The failure of a log without ngspice's end line
proc unfinished {name} {
    return "*$name.txt stops before ngspice's end line 'Note: Simulation executed from .control section', so the run did not finish"
}

# the real log of spec_bench_log cut inside i_8's last digit, where the
# remaining e-0 made level 8 read 1e5 times too high
test spec_cut_inside_number {
    spec_fails levels_run_cut_number [unfinished spec_levels_run_cut_number]
}

test spec_cut_between_analyses {
    spec_fails levels_run_cut_analysis [unfinished spec_levels_run_cut_analysis]
}

test spec_no_end_line {
    spec_fails levels_run_no_end [unfinished spec_levels_run_no_end]
}

# i_5 negated, which read ratio_error_k5 = -200.28 % before
test spec_negative_level {
    spec_fails levels_run_negative_i_5 "i_5 = -3.20123e-06 A, where a current into OUT must be positive"
}

# A copy of tests/cases/spec_ideal.txt in build/tests with one level set
proc spec_level_set {level value} {
    set folder [file join $::root build tests spec]
    file mkdir $folder
    set file [open [file join $::spec_cases spec_ideal.txt] r]
    set text [read $file]
    close $file
    regsub -line "^i_$level = .*\$" $text "i_$level = $value" text
    set path [file join $folder level_${level}_$value.txt]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# zero and a femtoampere either side of the positive limit
test spec_level_sign_limit {
    expect_failures levels [run tclsh $::spec_script levels [spec_level_set 5 0]] \
        [list "i_5 = 0 A, where a current into OUT must be positive"]
    lassign [run tclsh $::spec_script levels [spec_level_set 5 1e-15]] code output
    expect {$code == 0} "exit $code: $output"
    lassign [run tclsh $::spec_script levels [spec_level_set 5 -1e-15]] code output
    expect {$code == 1} "exit $code: $output"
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

# ==============================================================================
# Worst case: runs that did not finish, and values that cannot be
# ==============================================================================

# real compliance, bias and settling logs at tt, whole and cut
test worst_bench_logs_whole {
    expect_worst compliance compliance_run 0.0380412 k0
    expect_worst overhead overhead_run 1.00007 k7
    expect_worst settle settle_run 37.2437 3to0
}

test worst_cut_inside_number {
    foreach figure {compliance overhead settle} {
        worst_fails $figure ${figure}_run_cut_number [unfinished worst_${figure}_run_cut_number]
    }
}

test worst_cut_between_analyses {
    foreach figure {compliance overhead} {
        worst_fails $figure ${figure}_run_cut_analysis [unfinished worst_${figure}_run_cut_analysis]
    }
}

test worst_no_end_line {
    foreach figure {compliance overhead settle} {
        worst_fails $figure ${figure}_run_no_end [unfinished worst_${figure}_run_no_end]
    }
}

test worst_negative_values {
    worst_fails compliance compliance_run_negative_compliance_k3 "compliance_k3 = -0.0372393 %, where a compliance change cannot be negative"
    worst_fails overhead overhead_run_negative_overhead_k2 "overhead_k2 = -1.00003 uA, where an overhead cannot be negative"
    worst_fails settle settle_run_negative_settle_2to3 "settle_2to3 = -27.1984 us, where a settling time cannot be negative"
}

# the parts errors of the same bias log are negative, and signed
test worst_signed_figure {
    lassign [worst_passes parts_error overhead_run] value case
    expect {$value < 0} "parts_error_worst = $value"
}

# A log in build/tests of every case of figure at 1, with one case at value
proc worst_sign_log {figure case value} {
    set folder [file join $::root build tests worst]
    file mkdir $folder
    set lines {}
    foreach each [dict get $spec::cases $figure] {
        lappend lines "${figure}_$each = [expr {$each eq $case ? $value : 1}]"
    }
    lappend lines $spec::end_line
    set path [file join $folder ${figure}_$value.txt]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# zero passes and -1e-9 fails for each figure that cannot be negative
test worst_sign_limit {
    foreach figure {compliance overhead settle} case {k4 off 2to0} {
        lassign [spec::worst_case $figure [worst_sign_log $figure $case 0]] code text
        expect {$code == 0} "$figure at 0: $text"
        lassign [spec::worst_case $figure [worst_sign_log $figure $case -1e-9]] code text
        expect {$code == 1 && [string match "*${figure}_$case = -1e-09 *cannot be negative" $text]} "$figure at -1e-9: $text"
    }
}

test worst_usage {
    lassign [run tclsh $::spec_script worst compliance] code output
    expect {$code == 2} "exit $code"
    expect {[string match "usage: *" $output]} "got: $output"
    lassign [run tclsh $::spec_script worst compliance [file join $::spec_cases worst_early.txt] extra] code output
    expect {$code == 2} "exit $code"
}

# ==============================================================================
# Drift over temperature
# ==============================================================================

# One drift run on tests/cases/drift_NAME.txt; returns {exit_code output}
proc drift_run {name} {
    run tclsh $::spec_script drift [file join $::spec_cases drift_$name.txt]
}

# Printed figures of a passing run, as a dict, with the worst line's level
# and temperature under the keys at_level and at_temp
proc drift_figures {name} {
    lassign [drift_run $name] code output
    expect {$code == 0} "exit $code: $output"
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^drift worst at level (\d), (\S+) C$} $line -> level temp]} {
            dict set figures at_level $level
            dict set figures at_temp $temp
            continue
        }
        expect {[regexp {^(\w+) = (\S+)$} $line -> figure value]} "unparsed line '$line'"
        dict set figures $figure $value
    }
    set names {}
    for {set level 1} {$level <= 8} {incr level} {
        lappend names drift_k$level
    }
    lappend names drift_worst at_level at_temp level0_cold_na level0_room_na level0_hot_na \
        level0_change_na on_change_na off_change_na level0_hand_error
    expect {[dict keys $figures] eq $names} "figures [dict keys $figures]"
    return $figures
}

proc drift_fails {name args} {
    expect_failures drift [drift_run $name] $args
}

# Level 0 rises to 105.92 nA at 125 C and no other level moves, so every
# ratio falls by 1 / 1.0592 - 1 there; the hand figure is the on unit's
# 0.01 nA and 254 off units at 23.268 pA less their 1 fA at 27 C.
test drift_hot_by_hand {
    set figures [drift_figures hot]
    set hand [expr {(1.0 / 1.0592 - 1.0) * 100.0}]
    expect {[near $hand -5.589124 0.000001]} "hand figure $hand"
    for {set level 1} {$level <= 8} {incr level} {
        expect {[near [dict get $figures drift_k$level] $hand 0.000001]} "k$level [dict get $figures drift_k$level] against $hand"
    }
    expect {[dict get $figures at_level] == 1 && [dict get $figures at_temp] == 125} "worst at [dict get $figures at_level], [dict get $figures at_temp] C"
    expect {[dict get $figures level0_cold_na] == 100.0 && [dict get $figures level0_room_na] == 100.0}
    expect {[near [dict get $figures level0_hot_na] 105.92 0.000001]}
    set units [expr {0.01 + 254 * (23.268e-12 - 1e-15) * 1e9}]
    expect {[near [dict get $figures off_change_na] 5.909818 0.000001]} "off [dict get $figures off_change_na]"
    expect {[near [dict get $figures level0_hand_error] [expr {(5.92 / $units - 1.0) * 100.0}] 0.000001]} "hand error [dict get $figures level0_hand_error]"
}

# +2 % at level 2 against -1 % at level 6, then -1 % against -2 %
test drift_worst_level_orders {
    set figures [drift_figures levels_early]
    expect {[near [dict get $figures drift_worst] 2.0 0.000001] && [dict get $figures at_level] == 2 && [dict get $figures at_temp] == 125} "early: $figures"
    expect {[near [dict get $figures drift_k6] -1.0 0.000001]}
    set figures [drift_figures levels_late]
    expect {[near [dict get $figures drift_worst] -2.0 0.000001] && [dict get $figures at_level] == 6 && [dict get $figures at_temp] == -40} "late: $figures"
    expect {[near [dict get $figures drift_k2] -1.0 0.000001]}
}

# level 4 at -0.5 % and +0.8 %, at -20 C and 100 C, then the reverse
test drift_worst_temperature_orders {
    set figures [drift_figures temps_early]
    expect {[near [dict get $figures drift_k4] 0.8 0.000001] && [dict get $figures at_temp] == 100} "early: $figures"
    set figures [drift_figures temps_late]
    expect {[near [dict get $figures drift_k4] 0.8 0.000001] && [dict get $figures at_temp] == -20} "late: $figures"
}

# the ratios are held against 27 C, not the first point
test drift_room_base {
    set figures [drift_figures room]
    set hand [expr {(1.0 / (1.0592 * 1.01) - 1.0) * 100.0}]
    expect {[near [dict get $figures drift_k5] $hand 0.000001]} "k5 [dict get $figures drift_k5] against $hand"
    expect {[dict get $figures at_level] == 5}
}

test drift_missing_point {
    drift_fails missing_point "temp_t6 is missing from *drift_missing_point.txt"
}

test drift_garbled_point {
    drift_fails garbled_point "temp_t2 '-2.0.0e1' is not a number"
}

test drift_moved_point {
    drift_fails moved_point "temp_t4 = 25.0 C, 27 C expected"
}

test drift_missing_level {
    drift_fails missing_level "i_3_t5 is missing from *drift_missing_level.txt"
}

test drift_garbled_level {
    drift_fails garbled_level "i_7_t8 '1.2.3e-05' is not a number"
}

test drift_duplicate_level {
    drift_fails twice "i_2_t4 is printed more than once"
}

test drift_transient_fallback {
    drift_fails fallback "i_0_t1 comes from ngspice's transient fallback, not from a converged operating point"
}

test drift_zero_unit {
    drift_fails zero_unit "i_0_t3 = 0 A, so no ratio can be taken"
}

test drift_no_unit_change {
    drift_fails no_units "the units' change at 125 C is 0 nA, so no hand figure can be taken"
}

test drift_absent_log {
    drift_fails absent "no file *drift_absent.txt"
}

# the real log of drift_bench_log_by_hand, cut and without its end line
test drift_cut_inside_number {
    drift_fails run_cut_number [unfinished drift_run_cut_number]
}

test drift_cut_between_analyses {
    drift_fails run_cut_analysis [unfinished drift_run_cut_analysis]
}

test drift_no_end_line {
    drift_fails run_no_end [unfinished drift_run_no_end]
}

test drift_negative_level {
    drift_fails run_negative_i_5_t3 "i_5_t3 = -3.19979e-06 A, where a current into OUT must be positive"
}

test drift_negative_off_unit {
    drift_fails run_negative_i_off_t2 "i_off_t2 = -3.48918e-14 A, where the off unit's leakage into OUT cannot be negative"
}

test drift_usage {
    lassign [run tclsh $::spec_script drift] code output
    expect {$code == 2} "exit $code"
    expect {[string match "usage: *" $output]} "got: $output"
}

# ==============================================================================
# Converged operating points
# ==============================================================================

proc converged_run {name} {
    run tclsh $::spec_script converged [file join $::spec_cases converged_$name.txt]
}

test converged_pass {
    lassign [converged_run pass] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "2 analyses, none from the transient fallback"} "got: $output"
    expect {![regexp -line {^\w+ = } $output]} "a figure was printed: $output"
}

# the crossing study's leakage point at sf -40 C, 908.6 nA from the fallback
test converged_fallback {
    expect_failures converged [converged_run fallback] \
        [list "ngspice's transient fallback comes before off_leakage_k0, so an operating point did not converge"]
}

test converged_fallback_last {
    expect_failures converged [converged_run fallback_last] \
        [list "ngspice's transient fallback follows the last figure in *converged_fallback_last.txt"]
}

test converged_no_analysis {
    expect_failures converged [converged_run no_analysis] [list "no analysis in *converged_no_analysis.txt"]
}

test converged_absent_log {
    expect_failures converged [converged_run absent] [list "no file *converged_absent.txt"]
}

# The figures that the leakage bench's post script in signoff/idac.toml
# requires
proc leakage_figures {} {
    set file [open [file join $::root signoff idac.toml] r]
    set text [read $file]
    close $file
    if {![regexp -line {^post = "tclsh measure/spec.tcl converged \$SIGNOFF_DIR/run.log ([^"]*)"$} $text -> names]} {
        error "no post line of spec.tcl converged in signoff/idac.toml"
    }
    return $names
}

proc converged_named {name} {
    run tclsh $::spec_script converged [file join $::spec_cases converged_$name.txt] {*}[leakage_figures]
}

# the real leakage log at tt, whole, with the figures the post line names
test converged_bench_log {
    expect {[llength [leakage_figures]] == 7} "figures [leakage_figures]"
    lassign [converged_named run] code output
    expect {$code == 0} "exit $code: $output"
    expect {$output eq "2 analyses, none from the transient fallback"} "got: $output"
}

test converged_cut_inside_number {
    expect_failures converged [converged_named run_cut_number] [list [unfinished converged_run_cut_number]]
}

# cut after its first analysis, which passed as "1 analyses" before
test converged_cut_between_analyses {
    expect_failures converged [converged_named run_cut_analysis] [list [unfinished converged_run_cut_analysis]]
}

test converged_no_end_line {
    expect_failures converged [converged_named run_no_end] [list [unfinished converged_run_no_end]]
}

test converged_missing_figure {
    expect_failures converged [converged_named run_no_figure] [list "leakage_hand_error is missing from *converged_run_no_figure.txt"]
}

test converged_usage {
    lassign [run tclsh $::spec_script converged [file join $::spec_cases converged_run.txt] off-leakage] code output
    expect {$code == 2 && [string match "usage: *" $output]} "exit $code: $output"
}

# ==============================================================================
# Drift bench log
# ==============================================================================

# tests/cases/drift_run.txt is the run.log of the drift bench at tt from
# `make signoff` on the working tree of the commit that brought the bench.
# Level 8's drift at 125 C by hand from its lines i_0 and i_8 at t4 (27 C)
# and t8 (125 C):
#   (25.499694957 / (256 x 0.10593098609))
#     / (25.498720920 / (256 x 0.10000503788)) - 1 = -5.590553 %
# and level 0's change from 105.93098609 - 100.00503788 = 5.925948 nA
# against the on unit's 99.998809343 - 99.994984053 = 0.003825 nA and 254 off
# units at 23.355024945 pA less 0.039586607 pA, 5.922121 nA.
test drift_bench_log_by_hand {
    set figures [drift_figures run]
    expect {[near [dict get $figures drift_k8] -5.590553 0.000001]} "k8 [dict get $figures drift_k8]"
    expect {[near [dict get $figures drift_worst] -5.590553 0.000001]} "worst [dict get $figures drift_worst]"
    expect {[dict get $figures at_level] == 8 && [dict get $figures at_temp] == 125} "worst at [dict get $figures at_level], [dict get $figures at_temp] C"
    expect {[near [dict get $figures level0_change_na] 5.925948 0.000001]} "level 0 change [dict get $figures level0_change_na]"
    expect {[near [dict get $figures on_change_na] 0.003825 0.000001]} "on change [dict get $figures on_change_na]"
    expect {[near [dict get $figures off_change_na] 5.922121 0.000001]} "off change [dict get $figures off_change_na]"
    set hand [expr {(5.925948 / (0.003825 + 5.922121) - 1.0) * 100.0}]
    expect {[near [dict get $figures level0_hand_error] $hand 0.00001]} "hand error [dict get $figures level0_hand_error] against $hand"
}
