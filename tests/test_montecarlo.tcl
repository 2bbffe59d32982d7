# ------------------------------------------------------------------------------
# test_montecarlo.tcl    Monte Carlo library: parsing, figures, failures
# ------------------------------------------------------------------------------

source [file join $::root scripts montecarlo.tcl]

# ==============================================================================
# Seed slices
# ==============================================================================

test slices_even {
    expect {[mc::slices 1 200 4] eq {{1 50} {51 100} {101 150} {151 200}}}
}

test slices_uneven {
    expect {[mc::slices 1 5 2] eq {{1 3} {4 5}}}
}

test slices_more_workers_than_seeds {
    expect {[mc::slices 7 8 4] eq {{7 7} {8 8}}}
}

test slices_bad_workers {
    expect_error "*positive integer*" {mc::slices 1 10 0}
    expect_error "*positive integer*" {mc::slices 1 10 two}
}

test slices_no_seeds {
    expect_error "*no seeds*" {mc::slices 5 4 2}
}

# ==============================================================================
# Sample parsing
# ==============================================================================

set good "banner line\nsample 1 1.0E-07 1.01E-07\nsample 2 9.9e-08 1e-07\nNote: done"

test parse_good {
    set samples [mc::parse_samples $::good 1 2]
    expect {[dict size $samples] == 2}
    expect {[lindex [dict get $samples 2] 0] == 9.9e-08}
}

test parse_garbled_line {
    expect_error "*unparsed*" {mc::parse_samples "sample 1 1e-07" 1 1}
    expect_error "*unparsed*" {mc::parse_samples "sample one 1e-07 1e-07" 1 1}
}

test parse_bad_current {
    expect_error "*bad current*" {mc::parse_samples "sample 1 nan 1e-07" 1 1}
    expect_error "*bad current*" {mc::parse_samples "sample 1 1e-07 -1e-07" 1 1}
    expect_error "*bad current*" {mc::parse_samples "sample 1 1e-07 0" 1 1}
}

test parse_missing_seed {
    expect_error "*seed 3 has no sample*" {mc::parse_samples $::good 1 3}
}

test parse_duplicate_seed {
    expect_error "*twice*" {mc::parse_samples "sample 1 1e-7 1e-7\nsample 1 1e-7 1e-7" 1 1}
}

test parse_stray_seed {
    expect_error "*outside*" {mc::parse_samples $::good 2 2}
}

test parse_empty_log {
    expect_error "*no sample*" {mc::parse_samples "" 1 1}
}

test parse_gmid {
    expect {[mc::parse_gmid "x\ngmid 3.98\n"] == 3.98}
    expect_error "*unparsed*" {mc::parse_gmid "gmid "}
    expect_error "*found 0*" {mc::parse_gmid "nothing here"}
    expect_error "*found 2*" {mc::parse_gmid "gmid 4\ngmid 4"}
    expect_error "*unparsed*" {mc::parse_gmid "gmid -4"}
}

# ==============================================================================
# Figures
# ==============================================================================

test mean_sigma_known {
    lassign [mc::mean_sigma {1 2 3 4}] mean sigma
    expect {[near $mean 2.5 1e-12]}
    expect {[near $sigma 1.2909944 1e-6]}
}

test mean_sigma_one_value {
    expect_error "*two values*" {mc::mean_sigma {1.0}}
}

# ratios 1.01 and 0.99: sigma 0.0141421, over sqrt 2 gives exactly 1 %
test sigma_u_known {
    set samples [dict create 1 {1.01 1.0} 2 {0.99 1.0}]
    expect {[near [mc::sigma_u $samples] 1.0 1e-9]}
}

# the same spread in the other unit gives the same figure
test sigma_u_either_unit {
    set first [mc::sigma_u [dict create 1 {1.02 1.0} 2 {1.0 1.0}]]
    set second [mc::sigma_u [dict create 1 {1.0 1.0} 2 {1.0 1.02}]]
    expect {[near $first $second 0.01]}
}

# by hand: 5.856 mV um / sqrt(0.5 um x 20 um) = 1.8518 mV a device,
# 1.3094 mV for the stack, times 5 /V = 0.6547 %
test hand_sigma_by_hand {
    expect {[near [mc::hand_sigma 5.0] 0.6547 0.0001]}
    expect {[near [mc::hand_sigma 2.5] 0.32736 0.0001]}
}

test hand_sigma_bad_gmid {
    expect_error "*positive*" {mc::hand_sigma 0}
    expect_error "*positive*" {mc::hand_sigma -3}
}

test verdict_at_and_past_bound {
    expect {[mc::verdict 0.63] eq "met"}
    expect {[mc::verdict 0.62] eq "met"}
    expect {[mc::verdict 0.631] eq "missed"}
    expect {[mc::verdict 0.7] eq "missed"}
}

test verdict_garbled {
    expect_error "*bad sigma*" {mc::verdict abc}
    expect_error "*bad sigma*" {mc::verdict -0.1}
}

# ==============================================================================
# Kit, templates and runs
# ==============================================================================

test library_wrong_kit {
    set saved [array get ::env PDK]
    set ::env(PDK) nokit
    set code [catch {kit::library} message]
    unset ::env(PDK)
    array set ::env $saved
    expect {$code == 1}
    expect {[string match "*kit nokit*" $message]} $message
}

test library_no_pdk_root {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set code [catch {kit::library} message]
    set ::env(PDK_ROOT) $saved
    expect {$code == 1}
    expect {[string match "*PDK_ROOT*" $message]} $message
}

test fill_unfilled_token {
    expect_error "*@UNIT@ unfilled*" {
        mc::fill [file join $::root benches unit_gmid.sp] [list @LIBRARY@ lib]
    }
}

test fill_missing_template {
    expect_error "*couldn't open*" {mc::fill [file join $::root benches no_such.sp] {}}
}

test run_decks_ngspice_error {
    set folder [file join $::root build tests run_decks_error]
    file delete -force $folder
    expect_error "*error*" {
        kit::run_decks [list $folder] [list "* broken deck\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\nprint v(b)\n.endc\n.end\n"]
    }
}

test run_decks_good {
    set folder [file join $::root build tests run_decks_good]
    file delete -force $folder
    set logs [kit::run_decks [list $folder] [list "* good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"gmid 2.5\"\n.endc\n.end\n"]]
    expect {[mc::parse_gmid [lindex $logs 0]] == 2.5}
    expect {[file exists [file join $folder .spiceinit]]}
}
