# ------------------------------------------------------------------------------
# test_direct.tcl    direct level measurement against the levels bench
# ------------------------------------------------------------------------------

set ::direct_script [file join $::root measure direct.tcl]
set ::direct_cases  [file join $::root tests cases]

# One comparison of tests/cases/spec_ideal.txt with direct_NAME.txt;
# returns {exit_code output}
proc direct_run {name {levels spec_ideal.txt}} {
    run tclsh $::direct_script [file join $::direct_cases $levels] [file join $::direct_cases direct_$name.txt]
}

proc direct_passes {name} {
    lassign [direct_run $name] code output
    expect {$code == 0} "exit $code: $output"
    return $output
}

proc direct_fails {name pattern} {
    lassign [direct_run $name] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string match $pattern $output]} "reason '$output' does not match '$pattern'"
}

# every level 0.1 % above the ideal currents of the levels log
test direct_by_hand {
    set output [direct_passes pass]
    for {set level 0} {$level <= 8} {incr level} {
        expect {[string match "*direct_gap_k$level = 0.1000\n*" $output]} "level $level: $output"
    }
    expect {[string match "*\ndirect agreement passed" $output]} $output
}

# 0.201 % and 0.199 % from the levels bench, above and below
test direct_limits {
    direct_fails past_high "*direct failed: level 5 reads 0.2010 % from the levels bench, more than 0.2 %*"
    direct_passes inside_high
    direct_fails past_low "*direct failed: level 2 reads -0.2010 % from the levels bench, more than 0.2 %*"
    direct_passes inside_low
}

# the ideal source at 0.021 % and -0.019 %, either side of 0.02 %
test direct_method_limit {
    direct_fails method_past "*direct failed: the ideal source at level 3 reads 0.0210 % off, more than 0.02 %*"
    direct_passes method_inside
}

test direct_bad_logs {
    direct_fails missing "direct spec failed: direct_i_6 is missing from *direct_missing.txt*"
    direct_fails garbled "direct spec failed: direct_i_4 '2.5.1e-07' is not a number*"
    direct_fails twice "direct spec failed: direct_i_7 is printed more than once*"
    direct_fails negative "*direct failed: direct_i_0 = * A, where a current must be positive*"
    direct_fails absent "direct spec failed: no file *direct_absent.txt*"
}

# The failure of a log without ngspice's end line
proc direct_unfinished {name} {
    return "direct spec failed: *$name.txt stops before ngspice's end line 'Note: Simulation executed from .control section', so the run did not finish"
}

# the direct log of direct_by_hand, cut and without its end line
test direct_cut_direct_log {
    direct_fails pass_cut_number [direct_unfinished direct_pass_cut_number]
    direct_fails pass_cut_analysis [direct_unfinished direct_pass_cut_analysis]
    direct_fails pass_no_end [direct_unfinished direct_pass_no_end]
}

# the levels log of direct_by_hand, cut and without its end line
test direct_cut_levels_log {
    foreach kind {cut_number no_end} {
        lassign [direct_run pass spec_ideal_$kind.txt] code output
        expect {$code == 1 && [string match [direct_unfinished spec_ideal_$kind] $output]} "exit $code: $output"
    }
}

# a negative level in the levels log, as spec.tcl levels refuses it
test direct_negative_level {
    lassign [direct_run pass spec_ideal_negative_i_5.txt] code output
    expect {$code == 1 && $output eq "direct spec failed: i_5 = -3.2e-06 A, where a current into OUT must be positive"} "exit $code: $output"
}

# the levels log given in place of the direct log, and the reverse
test direct_swapped_logs {
    lassign [run tclsh $::direct_script [file join $::direct_cases direct_pass.txt] [file join $::direct_cases spec_ideal.txt]] code output
    expect {$code == 1 && [string match "direct spec failed: i_0 is missing from *" $output]} "exit $code: $output"
}

# the bench's own operating points and its direct levels in one log, given
# twice, as signoff's post script runs it
test direct_one_log {
    set log [file join $::direct_cases direct_one_log.txt]
    lassign [run tclsh $::direct_script $log $log] code output
    expect {$code == 0} "exit $code: $output"
    for {set level 0} {$level <= 8} {incr level} {
        expect {[string match "*direct_gap_k$level = 0.1000\n*" $output]} "level $level: $output"
    }
}

test direct_usage {
    lassign [run tclsh $::direct_script [file join $::direct_cases spec_ideal.txt]] code output
    expect {$code == 2 && [string match "usage: *" $output]} "exit $code: $output"
}
