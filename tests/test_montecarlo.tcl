# ------------------------------------------------------------------------------
# test_montecarlo.tcl    seed slices, sample parsing, statistics and runs
# ------------------------------------------------------------------------------

source [file join $::root montecarlo montecarlo.tcl]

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

# nine currents, as the DAC's samples have, and a line of eight
test parse_nine_currents {
    set line "sample 4 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 6.4e-6 1.28e-5 2.55e-5"
    set samples [mc::parse_samples $line 4 4 9]
    expect {[llength [dict get $samples 4]] == 9 && [lindex [dict get $samples 4] 8] == 2.55e-5}
    expect_error "*unparsed*" {mc::parse_samples "sample 4 1e-7 2e-7 4e-7 8e-7 1.6e-6 3.2e-6 6.4e-6 1.28e-5" 4 4 9}
}

# .spiceinit lines beyond the thread count
test run_decks_init {
    set folder [file join $::root build tests run_decks_init]
    file delete -force $folder
    kit::run_decks [list $folder] [list "* good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"] [list "set ngbehavior=hsa"]
    set file [open [file join $folder .spiceinit] r]
    set text [read $file]
    close $file
    expect {$text eq "set num_threads=1\nset ngbehavior=hsa\n"} $text
}

# two slices of a deck that echoes each seed of its slice
test run_slices {
    set folder [file join $::root build tests mc_run]
    file delete -force $folder
    file mkdir $folder
    set template [file join $folder template.sp]
    set file [open $template w]
    puts $file "* slice deck\nv1 a 0 @VOLTS@\nr1 a 0 1k\n.control\nlet seed = @FIRST@\nwhile seed <= @LAST@\n  op\n  echo \"sample \$&seed \$&i(v1) \$&seed\"\n  let seed = seed + 1\nend\n.endc\n.end"
    close $file
    set samples [mc::run $template [list @VOLTS@ -1] 3 7 2 $folder 2]
    expect {[dict keys $samples] eq {3 4 5 6 7}} [dict keys $samples]
    expect {[near [lindex [dict get $samples 6] 0] 1e-3 1e-12] && [lindex [dict get $samples 6] 1] == 6}
    expect {[file isdirectory [file join $folder worker_1]] && ![file exists [file join $folder worker_2]]}
}

test fill_unfilled_token {
    expect_error "*@UNIT@ unfilled*" {
        mc::fill [file join $::root benches cells unit_gmid.sp] [list @LIBRARY@ lib]
    }
}

test fill_missing_template {
    expect_error "*couldn't open*" {mc::fill [file join $::root benches idac no_such.sp] {}}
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
    set logs [kit::run_decks [list $folder] [list "* good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"sample 1 2.5e-07 2.5e-07\"\n.endc\n.end\n"]]
    set currents [dict get [mc::parse_samples [lindex $logs 0] 1 1] 1]
    expect {[llength $currents] == 2 && [lindex $currents 0] == 2.5e-7 && [lindex $currents 1] == 2.5e-7} $currents
    expect {[file exists [file join $folder .spiceinit]]}
}

# ==============================================================================
# Options
# ==============================================================================

test options_over_defaults {
    expect {[mc::options {-runs 200 -first 1} {-runs 4}] eq {-runs 4 -first 1}}
    expect {[mc::options {-runs 200 -first 1} {}] eq {-runs 200 -first 1}}
    expect_error "*lacks its value*" {mc::options {-runs 200} {-runs}}
    expect_error "*unknown option -seeds*" {mc::options {-runs 200} {-seeds 4}}
}
