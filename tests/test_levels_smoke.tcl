# ------------------------------------------------------------------------------
# test_levels_smoke.tcl    levels smoke checker on cases and the real run
# ------------------------------------------------------------------------------

source [file join $::root measure levels_smoke.tcl]

set ::smoke_script [file join $::root measure levels_smoke.tcl]
set ::smoke_cases  [file join $::root tests cases]
set ::smoke_runs   [file join $::root build smoke]

# the log and netlist of one make smoke run, c or rc
proc smoke_run {extraction file} {
    file join $::smoke_runs $extraction spec levels_smoke tt $file
}

# One comparison of RC against C cases; returns {exit_code output}
proc smoke_compare {rc_log rc_netlist c_log c_netlist} {
    set paths {}
    foreach name [list $rc_log $rc_netlist $c_log $c_netlist] {
        lappend paths [file join $::smoke_cases levels_smoke_$name]
    }
    run tclsh $::smoke_script compare {*}$paths
}

# Exit 1 with exactly the comparison failures that match patterns
proc compare_fails {arguments args} {
    lassign [smoke_compare {*}$arguments] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    set failures [lsearch -all -inline [split $output \n] "levels smoke comparison failed: *"]
    expect {[llength $failures] == [llength $args]} "[llength $failures] failure lines, [llength $args] expected: $output"
    foreach failure $failures pattern $args {
        expect {[string match "levels smoke comparison failed: $pattern" $failure]} "'$failure' does not match '$pattern'"
    }
}

proc compare_passes {arguments} {
    lassign [smoke_compare {*}$arguments] code output
    expect {$code == 0} "exit $code: $output"
    expect {[lindex [split $output \n] end] eq "levels smoke comparison passed"} "got: $output"
    return $output
}

# One checker run on tests/cases/levels_smoke_NAME.txt; returns {exit_code output}
proc smoke_check {name} {
    run tclsh $::smoke_script [file join $::smoke_cases levels_smoke_$name.txt]
}

proc smoke_passes {name} {
    lassign [smoke_check $name] code output
    expect {$code == 0} "exit $code: $output"
    expect {[lindex [split $output \n] end] eq "levels smoke check passed"} "got: $output"
    return $output
}

# Exit 1 with exactly the failure lines that match patterns, in order
proc smoke_fails {name args} {
    lassign [smoke_check $name] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    set failures [lsearch -all -inline [split $output \n] "levels smoke check failed: *"]
    expect {[llength $failures] == [llength $args]} "[llength $failures] failure lines, [llength $args] expected: $output"
    foreach failure $failures pattern $args {
        expect {[string match "levels smoke check failed: $pattern" $failure]} "'$failure' does not match '$pattern'"
    }
    return $output
}

# Nine levels of exactly 2^k x 100 nA and an off current, with changes
proc smoke_figures {args} {
    set figures [dict create]
    for {set level 0} {$level < 9} {incr level} {
        dict set figures i_level$level [expr {2 ** $level * 100.0}]
    }
    dict set figures i_off 0.01
    dict merge $figures $args
}

# ==============================================================================
# Passing sets
# ==============================================================================

# the schematic run at tt, as signoff sim printed it
test levels_smoke_pass {
    set output [smoke_passes pass]
    expect {[string match "*\nlevel 8       25499 nA  ratio 0.99605  error -0.395 %\n*" $output]} "got: $output"
    expect {[string match "*\nworst level 8, error -0.395 %\noff 0.0089036 nA\n*" $output]} "got: $output"
}

test levels_smoke_deck_lines {
    set output [smoke_passes deck]
    expect {[string match "*\nworst level 1, error +0.000 %\noff 0.0089 nA\n*" $output]} "got: $output"
}

# ==============================================================================
# Limits
# ==============================================================================

test levels_smoke_level_high {
    smoke_fails high "level 4 ratio error +5.010 % (i_level4 = 1680.2 nA against 1600 nA) is past 5 %"
}

test levels_smoke_level_low {
    smoke_fails low "level 6 ratio error -5.010 % (i_level6 = 6079.4 nA against 6400 nA) is past 5 %"
}

test levels_smoke_off_high {
    smoke_fails off_high "i_off = 2.01 nA is not within 2 nA of zero"
}

test levels_smoke_off_low {
    smoke_fails off_low "i_off = -2.01 nA is not within 2 nA of zero"
}

# 5 % on the level and just under 2 nA off pass; 2 nA off does not
test levels_smoke_at_limits {
    foreach {level current} {3 840.0 3 760.0 8 26880.0 8 24320.0} {
        lassign [levels_smoke::judge [smoke_figures i_level$level $current]] report failures
        expect {[llength $failures] == 0} "i_level$level = $current: $failures"
    }
    foreach off {1.999 -1.999} {
        lassign [levels_smoke::judge [smoke_figures i_off $off]] report failures
        expect {[llength $failures] == 0} "i_off = $off: $failures"
    }
    foreach off {2.0 -2.0} {
        lassign [levels_smoke::judge [smoke_figures i_off $off]] report failures
        expect {[llength $failures] == 1} "i_off = $off passed"
    }
}

# ==============================================================================
# Worst level
# ==============================================================================

# level 2 at +3 % and level 7 at -4 %, then the errors swapped
test levels_smoke_worst_later {
    set output [smoke_passes worst_late]
    expect {[string match "*\nworst level 7, error -4.000 %\n*" $output]} "got: $output"
}

test levels_smoke_worst_earlier {
    set output [smoke_passes worst_early]
    expect {[string match "*\nworst level 2, error -4.000 %\n*" $output]} "got: $output"
}

# the larger magnitude wins whatever its sign
test levels_smoke_worst_magnitude {
    lassign [levels_smoke::judge [smoke_figures i_level3 824.0 i_level5 3100.0]] report failures worst
    expect {$worst == 5} "worst level $worst, 5 expected (+3 % against -3.125 %)"
    lassign [levels_smoke::judge [smoke_figures i_level3 775.0 i_level5 3296.0]] report failures worst
    expect {$worst == 3} "worst level $worst, 3 expected (-3.125 % against +3 %)"
}

# ==============================================================================
# Bad output
# ==============================================================================

test levels_smoke_missing_level {
    smoke_fails missing "i_level5 is missing from *levels_smoke_missing.txt"
}

test levels_smoke_garbled_number {
    smoke_fails garbled "i_level3 '8o0.0' is not a number"
}

test levels_smoke_repeated {
    smoke_fails repeated "i_level3 is printed more than once"
    smoke_fails range "i_level2 is the range 399.99..400.01, so it was printed more than once"
}

test levels_smoke_level0_zero {
    smoke_fails zero "i_level0 = 0 nA, so no ratio can be taken"
}

test levels_smoke_failed_run {
    smoke_fails failed "*levels_smoke_failed.txt holds no figure i_level0 to i_off, and begins: levels_smoke tt: ngspice: exit code 1; see *"
}

test levels_smoke_empty_file {
    smoke_fails empty "*levels_smoke_empty.txt is empty"
}

test levels_smoke_missing_file {
    expect {![file exists [file join $::smoke_cases levels_smoke_absent.txt]]}
    smoke_fails absent "no file *levels_smoke_absent.txt"
}

test levels_smoke_overflow {
    expect {![levels_smoke::is_number 1e999]}
    expect {![levels_smoke::is_number nan]}
    expect {![levels_smoke::is_number ""]}
    expect {[levels_smoke::is_number -2.5e-3]}
}

test levels_smoke_transient_fallback {
    smoke_fails fallback "*levels_smoke_fallback.txt holds an operating point from ngspice's transient fallback"
}

# ==============================================================================
# Runs that did not finish, and levels that cannot be
# ==============================================================================

# the log of a make smoke run at tt on the capacitance extraction, whole
test levels_smoke_run_log {
    set output [smoke_passes run]
    expect {[string match "*\nworst level 8, error -0.393 %\n*" $output]} "got: $output"
}

test levels_smoke_cut_log {
    foreach kind {cut_number cut_analysis no_end} {
        smoke_fails run_$kind "*levels_smoke_run_$kind.txt stops before ngspice's end line 'Note: Simulation executed from .control section', so the run did not finish"
    }
}

# signoff's summary of levels_smoke_pass cut inside i_off, with no
# closing line of signoff's after it
test levels_smoke_cut_summary {
    smoke_fails pass_cut_number "*levels_smoke_pass_cut_number.txt stops before signoff's closing line 'Not a sign-off.', so the summary is cut short"
}

test levels_smoke_negative_level {
    smoke_fails run_negative_i_level5 "i_level5 = -3199.8 nA, where a current into OUT must be positive"
}

test levels_smoke_usage {
    foreach arguments {{} {a b} {""} compare {compare a b c}} {
        lassign [run tclsh $::smoke_script {*}$arguments] code output
        expect {$code == 2} "exit $code for '$arguments', 2 expected"
        expect {[string match "usage: tclsh measure/levels_smoke.tcl FILE\n*compare RC_LOG RC_NETLIST C_LOG C_NETLIST" $output]} "got: $output"
    }
}

# ==============================================================================
# RC against C
# ==============================================================================

test levels_smoke_compare_equal {
    set output [compare_passes {rc.txt rc.spice c.txt c.spice}]
    expect {[string match "RC netlist: 3 resistors\nC netlist: 0 resistors\n*" $output]} "got: $output"
}

# 0.0101 % high and low fail, 0.0099 % passes; 1.01 pA off fails, 0.99 pA passes
test levels_smoke_compare_limits {
    compare_fails {rc_past.txt rc.spice c.txt c.spice} "level 5 differs by +0.01010 % between RC and C, past 0.01 %"
    compare_fails {rc_past_low.txt rc.spice c.txt c.spice} "level 2 differs by -0.01010 % between RC and C, past 0.01 %"
    compare_passes {rc_inside.txt rc.spice c.txt c.spice}
    compare_fails {rc_off_past.txt rc.spice c.txt c.spice} "off differs by +1.0100 pA between RC and C, past 1 pA"
    compare_passes {rc_off_inside.txt rc.spice c.txt c.spice}
}

# the same difference with the two runs given the other way round
test levels_smoke_compare_reversed {
    compare_fails {c.txt rc.spice rc_past.txt c.spice} "level 5 differs by -0.01010 % between RC and C, past 0.01 %"
}

# two runs of one extraction, as when both share one output folder
test levels_smoke_compare_same_extraction {
    compare_fails {rc.txt c.spice c.txt c.spice} "the RC netlist *levels_smoke_c.spice holds no resistor"
    compare_fails {rc.txt rc.spice c.txt rc.spice} "the C netlist *levels_smoke_rc.spice holds 3 resistors"
}

test levels_smoke_compare_bad_input {
    compare_fails {rc.txt absent.spice c.txt c.spice} "no netlist *levels_smoke_absent.spice"
    compare_fails {absent.txt rc.spice c.txt c.spice} "no file *levels_smoke_absent.txt"
    compare_fails {rc.txt rc.spice fallback.txt c.spice} "*levels_smoke_fallback.txt holds an operating point from ngspice's transient fallback"
}

# ==============================================================================
# Real run, from make smoke
# ==============================================================================

# Ten reference units share the 1 uA that the sink pulls out of IREF, so
# level 0, one unit, should carry 100 nA. A tolerance of 10 % still catches
# a unit count or a mirror ratio off by a factor of 2.
test levels_smoke_run_level0 {
    foreach extraction {c rc} {
        lassign [levels_smoke::read_figures [smoke_run $extraction run.log]] figures failures
        expect {[llength $failures] == 0} [join $failures "; "]
        set hand [expr {1e-6 / 10 * 1e9}]
        set level0 [dict get $figures i_level0]
        puts [format "      level 0, %s: run %.5g nA, hand %.5g nA" $extraction $level0 $hand]
        expect {abs($level0 - $hand) <= 0.10 * $hand} "level 0 is $level0 nA, hand $hand nA"
    }
}

test levels_smoke_run_checked {
    foreach extraction {c rc} {
        lassign [run tclsh $::smoke_script [smoke_run $extraction run.log]] code output
        expect {$code == 0} "exit $code: $output"
    }
    lassign [run tclsh $::smoke_script compare [smoke_run rc run.log] [smoke_run rc cells.spice] \
                 [smoke_run c run.log] [smoke_run c cells.spice]] code output
    expect {$code == 0} "exit $code: $output"
}
