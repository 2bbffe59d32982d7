# ------------------------------------------------------------------------------
# test_rc_compare.tcl    RC against C extraction comparison script
# ------------------------------------------------------------------------------

set ::rc_script [file join $::root measure rc_compare.tcl]
set ::rc_cases  [file join $::root build tests rc_compare]

# The case folders are committed with run.txt in place of signoff's run.log,
# so that no log is committed; the tests read a copy
proc rc_copy_cases {} {
    set source [file join $::root tests cases rc_compare]
    file delete -force $::rc_cases
    file mkdir [file dirname $::rc_cases]
    file copy $source $::rc_cases
    foreach log [exec find $::rc_cases -name run.txt] {
        file rename $log [file join [file dirname $log] run.log]
    }
}
rc_copy_cases

# One script run; c and rc name case folders of tests/cases/rc_compare,
# several joined by ':'. Returns {exit_code output}.
proc rc_run {c rc pairs} {
    set runs {}
    foreach names [list $c $rc] {
        set folders {}
        foreach name [split $names :] {
            lappend folders [file join $::rc_cases $name]
        }
        lappend runs [join $folders :]
    }
    run tclsh $::rc_script {*}$runs {*}$pairs
}

# Figure lines of an output as a dict from "BENCH CORNER FIGURE" to a dict
# of the line's fields
proc rc_lines {output} {
    set lines [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+) +(relative|absolute) +(\S+) +(\S+) +(\S+) +(\S+) +(pass|miss)$} $line \
                -> bench corner figure c rc unit difference kind change measure bound bound_unit result]} {
            set key "$bench $corner $figure"
            expect {![dict exists $lines $key]} "$key printed twice: $output"
            dict set lines $key [dict create c $c rc $rc unit $unit difference $difference kind $kind \
                change $change measure $measure bound $bound result $result]
        }
    }
    return $lines
}

# The fields of one figure's line
proc rc_line {output key} {
    set lines [rc_lines $output]
    expect {[dict exists $lines $key]} "no line for $key: $output"
    dict get $lines $key
}

# The failure lines of an output, without their lead
proc rc_failures {output} {
    set failures {}
    foreach line [split $output \n] {
        if {[regexp {^rc_compare failed: (.*)$} $line -> failure]} {
            lappend failures $failure
        }
    }
    return $failures
}

# A passing run; returns its output
proc rc_passes {c rc pairs} {
    lassign [rc_run $c $rc $pairs] code output
    expect {$code == 0} "exit $code: $output"
    expect {[lindex [split $output \n] end] eq "rc_compare passed"} "last line: $output"
    expect {[llength [rc_failures $output]] == 0} "failures: $output"
    return $output
}

# Exit 1, exactly the failure lines that match patterns, no pass, and no
# figure line of the bench corners in broken; returns the output
proc rc_fails {c rc pairs broken patterns} {
    lassign [rc_run $c $rc $pairs] code output
    expect {$code == 1} "exit $code, 1 expected: $output"
    expect {[string first "rc_compare passed" $output] < 0} "a pass was printed: $output"
    set failures [rc_failures $output]
    expect {[lindex [split $output \n] end] eq "rc_compare failed: [lindex $failures end]"} "last line: $output"
    expect {[llength $failures] == [llength $patterns]} "[llength $failures] failures, [llength $patterns] expected: $output"
    foreach failure $failures pattern $patterns {
        expect {[string match $pattern $failure]} "'$failure' does not match '$pattern'"
    }
    foreach pair $broken {
        foreach key [dict keys [rc_lines $output]] {
            expect {![string match "$pair *" $key]} "$key of a broken run was compared: $output"
        }
    }
    return $output
}

# ==============================================================================
# Matching runs
# ==============================================================================

test rc_cases_present {
    set base [file join $::rc_cases base spec levels tt run.log]
    expect {[file isfile $base]} "no $base; run tclsh rc_compare_cases.tcl in tests/cases"
}

# Names no rule takes: iref_gain of levels (1); i_max, i_min, i_mid,
# on_low, on_change, off_change and level0_hand_error of compliance (7);
# off_unit_pa, leakage_hand, leakage_hand_error, floor_pa and gmin_change
# of leakage at each corner (5); decoder_k0 to decoder_k8, decoder_off,
# tiedown_pa and iref_slope of bias (12); final_, last_ and tight_last_ of
# 13 steps and ideal_settle of settling (40).
test rc_matching_runs {
    set output [rc_passes base base {levels tt compliance tt leakage tt leakage ss_cold leakage ff_hot leakage ff_85 bias tt settling tt}]
    set lines [rc_lines $output]
    expect {[dict size $lines] == 67} "[dict size $lines] figure lines"
    dict for {key fields} $lines {
        expect {[dict get $fields result] eq "pass" && [dict get $fields change] == 0} "$key: $fields"
    }
    expect {[string match "*\n67 figures compared in 8 of 8 bench corners, 80 ignored that no rule names, 0 miss their rule\n*" $output]} "summary: $output"
}

# ==============================================================================
# Rule edges
# ==============================================================================

# Inside then past a rule above and below, by the folders NAME_EDGE_SIDE
proc rc_edges {name key kind inside past unit} {
    lassign $key bench corner figure
    foreach side {high low} sign {1 -1} {
        set output [rc_passes base ${name}_inside_$side [list $bench $corner]]
        set fields [rc_line $output $key]
        set change [expr {$sign * $inside}]
        expect {[dict get $fields result] eq "pass"} "$side inside: $fields"
        expect {[near [dict get $fields change] $change 0.000002]} "$side inside change [dict get $fields change], $change expected"
        expect {[dict get $fields kind] eq $kind && [dict get $fields measure] eq $unit} "$side inside: $fields"

        set change [expr {$sign * $past}]
        set output [rc_fails base ${name}_past_$side [list $bench $corner] {} \
            [list "$key differs by [format %+.6f $change] $unit, more than *"]]
        set fields [rc_line $output $key]
        expect {[dict get $fields result] eq "miss"} "$side past: $fields"
        expect {[near [dict get $fields change] $change 0.000002]} "$side past change [dict get $fields change], $change expected"
        expect {[string match "*\n* figures compared in 1 of 1 bench corners, * 1 miss their rule\n*" $output]} "$side past summary: $output"
    }
}

# Each rule's figure just inside and just past its bound, above and below.
# A relative change is in percent of the C value. The off leakage at tt
# and ss_cold is held to 825 shunts of 1e14 Ohm at 0.9 V, 7.425 pA.
foreach {name key kind inside past unit} {
    level        {levels tt i_3}                  relative  0.0099   0.0101   %
    compliance   {compliance tt compliance_k4}    absolute  0.0099   0.0101   %
    leakage_k8   {leakage ff_hot off_leakage_k8}  relative  1.99     2.01     %
    leakage      {leakage ff_85 off_leakage}      relative  1.99     2.01     %
    floor_k0     {leakage tt off_leakage_k0}      absolute  0.00742  0.00743  nA
    floor        {leakage ss_cold off_leakage}    absolute  0.00742  0.00743  nA
    overhead_k7  {bias tt overhead_k7}            relative  1.99     2.01     %
    overhead_off {bias tt overhead_off}           relative  1.99     2.01     %
    vref         {bias tt vref}                   absolute  0.0009   0.0011   V
    settle       {settling tt settle_3to0}        absolute  0.99     1.01     us
    tight        {settling tt tight_2to3}         absolute  0.99     1.01     us
} {
    test rc_edge_$name [list rc_edges $name $key $kind $inside $past $unit]
}

# ==============================================================================
# Floor corners
# ==============================================================================

# RC's extra shunt current of 5.128 pA passes at tt and ss_cold, where the
# floor rule holds it, and misses at ff_85, where it is 2.26 % of 227 pA
test rc_floor_corners {
    set output [rc_fails base shunts {leakage tt leakage ss_cold leakage ff_85} {} \
        [list "leakage ff_85 off_leakage_k0 differs by +2.25* %, more than 2 %" \
            "leakage ff_85 off_leakage_k8 differs by +2.25* %, more than 2 %" \
            "leakage ff_85 off_leakage differs by +2.25* %, more than 2 %"]]
    foreach corner {tt ss_cold} {
        foreach figure {off_leakage_k0 off_leakage_k8 off_leakage} {
            set fields [rc_line $output "leakage $corner $figure"]
            expect {[dict get $fields kind] eq "absolute" && [dict get $fields result] eq "pass"} "$corner $figure: $fields"
            expect {[near [dict get $fields change] 0.005128 1e-9]} "$corner $figure change [dict get $fields change]"
        }
    }
    set fields [rc_line $output "leakage ff_85 off_leakage"]
    expect {[dict get $fields kind] eq "relative" && [dict get $fields result] eq "miss"} "ff_85: $fields"
    expect {[near [dict get $fields change] 2.259 0.00001]} "ff_85 change [dict get $fields change]"
}

# the floor note at tt and ss_cold only
test rc_floor_note {
    set output [rc_passes base base {leakage tt leakage ss_cold leakage ff_hot}]
    set notes [regexp -all -inline -line {^note .*$} $output]
    expect {[llength $notes] == 2} "notes: $notes"
    foreach note $notes corner {tt ss_cold} {
        expect {[string match "note leakage $corner: off leakage at the simulator's floor, *825 shunts*" $note]} "note: $note"
    }
}

test rc_floor_missing {
    rc_fails base floor_missing {leakage ss_cold} {{leakage ss_cold}} \
        [list "leakage ss_cold: off_leakage_k8 is missing from */floor_missing/spec/leakage/ss_cold/run.log"]
}

test rc_floor_garbled {
    rc_fails floor_garbled base {leakage ss_cold} {{leakage ss_cold}} \
        [list "leakage ss_cold: off_leakage '1.36.10238804e-02' is not a number"]
}

# ==============================================================================
# Hand figures
# ==============================================================================

# off_leakage reads 5.99707 nA on C and 6.08702605 nA on RC at ff_hot, so
# by hand rc - c = 6.08702605 - 5.99707 = +0.08995605 nA, which over
# 5.99707 nA is +1.5 %. settle_2to0 reads 30.637 us on C and 30.137 us on
# RC, so by hand rc - c = 30.137 - 30.637 = -0.5 us, and tight_2to0 31.249
# us and 31.749 us, +0.5 us. A factor of 2 or a swapped sign in either is
# far outside the tolerances.
test rc_hand_figures {
    set output [rc_passes base hand {leakage ff_hot settling tt}]
    set fields [rc_line $output "leakage ff_hot off_leakage"]
    expect {[near [dict get $fields difference] 0.08995605 1e-7]} "off_leakage rc - c [dict get $fields difference]"
    expect {[near [dict get $fields change] 1.5 1e-5]} "off_leakage change [dict get $fields change]"
    expect {[dict get $fields unit] eq "nA" && [dict get $fields measure] eq "%"} "off_leakage: $fields"
    foreach figure {settle_2to0 tight_2to0} hand {-0.5 0.5} {
        set fields [rc_line $output "settling tt $figure"]
        expect {[near [dict get $fields difference] $hand 1e-7]} "$figure rc - c [dict get $fields difference]"
        expect {[near [dict get $fields change] $hand 1e-7]} "$figure change [dict get $fields change]"
        expect {[dict get $fields unit] eq "us" && [dict get $fields measure] eq "us"} "$figure: $fields"
    }
}

# off_leakage_k0 reads -5 nA on C and -5.05 nA on RC, so by hand rc - c is
# -0.05 nA, which over the C value's magnitude is -1 %
test rc_negative_c_value {
    set output [rc_passes negative negative_rc {leakage ff_hot}]
    set fields [rc_line $output "leakage ff_hot off_leakage_k0"]
    expect {[near [dict get $fields difference] -0.05 1e-7]} "rc - c [dict get $fields difference]"
    expect {[near [dict get $fields change] -1.0 1e-6]} "change [dict get $fields change]"
}

# ==============================================================================
# Worst figure
# ==============================================================================

# i_3 at +0.02 %, twice its bound, against settle_1to3 at +1.5 us, 1.5 times
# its bound; the worst is level 3 whether its bench comes first or last.
test rc_worst_orders {
    set worst "worst levels tt i_3 at 2.000 of its bound, +0.020000 % against 0.01 %"
    set levels   "levels tt i_3 differs by +0.020000 %, more than 0.01 %"
    set settling "settling tt settle_1to3 differs by +1.500000 us, more than 1 us"
    foreach pairs {{levels tt settling tt} {settling tt levels tt}} misses [list [list $levels $settling] [list $settling $levels]] {
        set output [rc_fails base miss_levels:miss_settling $pairs {} $misses]
        expect {[string match "*\n$worst\n*" $output]} "order $pairs: $output"
        expect {[string match "*\n35 figures compared in 2 of 2 bench corners, * 2 miss their rule\n*" $output]} "order $pairs summary: $output"
    }
}

# The study's bench levels_long takes the rules of levels
test rc_long_bench {
    set output [rc_passes long long {levels_long tt}]
    expect {[dict size [rc_lines $output]] == 9} "[dict size [rc_lines $output]] figure lines: $output"
    rc_fails long long_miss {levels_long tt} {} \
        [list "levels_long tt i_3 differs by +0.020000 %, more than 0.01 %"]
}

# ==============================================================================
# Runs that cannot be compared
# ==============================================================================

test rc_missing_run_log {
    rc_fails base level_inside_high {bias tt} {{bias tt}} \
        [list "bias tt: no file */level_inside_high/spec/bias/tt/run.log"]
    rc_fails level_inside_high base {bias tt} {{bias tt}} \
        [list "bias tt: no file */level_inside_high/spec/bias/tt/run.log"]
}

test rc_missing_figure {
    rc_fails base missing {levels tt} {{levels tt}} \
        [list "levels tt: i_4 is missing from */missing/spec/levels/tt/run.log"]
    rc_fails missing base {levels tt} {{levels tt}} \
        [list "levels tt: i_4 is missing from */missing/spec/levels/tt/run.log"]
}

# a figure no rule names, such as compliance's i_max, may repeat
test rc_repeated_figure {
    rc_fails base repeated {compliance tt} {{compliance tt}} \
        [list "compliance tt: compliance_k3 is printed more than once"]
}

test rc_tight_missing {
    rc_fails base tight_missing {settling tt} {{settling tt}} \
        [list "settling tt: tight_2to3 is missing from */tight_missing/spec/settling/tt/run.log"]
}

test rc_tight_garbled {
    rc_fails base tight_garbled {settling tt} {{settling tt}} \
        [list "settling tt: tight_3to0 '3.8.671e+01' is not a number"]
}

# a settling run of the deck before tight_* cannot be compared
test rc_no_tight {
    rc_fails no_tight no_tight {settling tt} {{settling tt}} \
        [list "settling tt: no figure tight_?0-9?to?0-9? in either run of settling tt"]
}

test rc_garbled_number {
    rc_fails base garbled {levels tt} {{levels tt}} \
        [list "levels tt: i_5 '3.1.98411949e-06' is not a number"]
}

test rc_fallback_c {
    rc_fails fallback_c base {levels tt} {{levels tt}} \
        [list "levels tt: ngspice's transient fallback comes before i_3, so an operating point did not converge"]
}

# the fallback point prints only a figure no rule names, and still fails
test rc_fallback_rc {
    rc_fails base fallback_rc {leakage tt} {{leakage tt}} \
        [list "leakage tt: ngspice's transient fallback comes before gmin_change, so an operating point did not converge"]
}

test rc_zero_c_value {
    rc_fails zero base {levels tt} {{levels tt}} \
        [list "levels tt: i_2 is 0 in */zero/spec/levels/tt/run.log, so no relative change can be taken"]
}

# ==============================================================================
# Runs that did not finish, and values that cannot be
# ==============================================================================

# The failure of a case's log without ngspice's end line
proc rc_unfinished {case bench} {
    return "$bench tt: */$case/spec/$bench/tt/run.log stops before ngspice's end line 'Note: Simulation executed from .control section', so the run did not finish"
}

# levels cut inside i_8's last digit, and settling inside 3.0100000000e+01,
# which read 3.01 us before
test rc_cut_inside_number {
    rc_fails cut_number base {levels tt settling tt} {{levels tt} {settling tt}} \
        [list [rc_unfinished cut_number levels] [rc_unfinished cut_number settling]]
}

test rc_cut_between_analyses {
    rc_fails base cut_analysis {levels tt} {{levels tt}} [list [rc_unfinished cut_analysis levels]]
}

test rc_no_end_line {
    rc_fails unended base {compliance tt} {{compliance tt}} [list [rc_unfinished unended compliance]]
}

test rc_negative_values {
    rc_fails negative_level base {levels tt} {{levels tt}} \
        [list "levels tt: i_5 = -3.19984e-06 A in */negative_level/spec/levels/tt/run.log, where it cannot be negative"]
    rc_fails base negative_compliance {compliance tt} {{compliance tt}} \
        [list "compliance tt: compliance_k3 = -0.0372393 % in */negative_compliance/spec/compliance/tt/run.log, where it cannot be negative"]
    rc_fails negative_settle base {settling tt} {{settling tt}} \
        [list "settling tt: settle_2to3 = -27.1948 us in */negative_settle/spec/settling/tt/run.log, where it cannot be negative"]
}

test rc_rule_without_figure {
    rc_fails no_vref no_vref {bias tt} {{bias tt}} [list "bias tt: no figure vref in either run of bias tt"]
}

test rc_bench_without_rule {
    rc_fails base base {decoder tt} {{decoder tt}} [list "decoder tt: no rule for bench decoder"]
}

# bias compares and passes, levels cannot be read, and the run fails
test rc_one_broken_run {
    set output [rc_fails base garbled:vref_inside_high {bias tt levels tt} {{levels tt}} \
        [list "levels tt: i_5 '3.1.98411949e-06' is not a number"]]
    expect {[dict get [rc_line $output "bias tt vref"] result] eq "pass"} "bias: $output"
    expect {[string match "*\n11 figures compared in 1 of 2 bench corners, *" $output]} "summary: $output"
}

# ==============================================================================
# Run folders and usage
# ==============================================================================

# the settling run in a folder of its own
test rc_run_folders {
    set output [rc_passes base level_inside_high:settle_inside_high {levels tt settling tt}]
    expect {[dict get [rc_line $output "levels tt i_3"] result] eq "pass"}
    expect {[dict get [rc_line $output "settling tt settle_3to0"] result] eq "pass"}
}

test rc_run_folders_overlap {
    rc_fails base base:level_inside_high {levels tt} {{levels tt}} \
        [list "levels tt: more than one run folder holds it: */base, */level_inside_high"]
}

test rc_pair_twice {
    rc_fails base base {levels tt levels tt} {} [list "levels tt: given more than once"]
}

test rc_usage {
    foreach arguments [list {} [list $::rc_cases $::rc_cases levels] [list $::rc_cases $::rc_cases levels tt bias]] {
        lassign [run tclsh $::rc_script {*}$arguments] code output
        expect {$code == 2} "exit $code for '$arguments'"
        expect {[string match "usage: *" $output]} "got: $output"
    }
}
