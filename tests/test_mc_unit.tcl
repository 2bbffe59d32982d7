# ------------------------------------------------------------------------------
# test_mc_unit.tcl    unit Monte Carlo against hand and second simulation
# ------------------------------------------------------------------------------

source [file join $::root montecarlo mc_unit.tcl]

set ::unit_netlist [file join $::root build extracted tiars_unit_cs.spice]

proc summary_value {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
        error "summary has no $name"
    }
    return $value
}

# ==============================================================================
# Unit figures
# ==============================================================================

test parse_gmid {
    expect {[mc_unit::parse_gmid "x\ngmid 3.98\n"] == 3.98}
    expect_error "*unparsed*" {mc_unit::parse_gmid "gmid "}
    expect_error "*found 0*" {mc_unit::parse_gmid "nothing here"}
    expect_error "*found 2*" {mc_unit::parse_gmid "gmid 4\ngmid 4"}
    expect_error "*unparsed*" {mc_unit::parse_gmid "gmid -4"}
}

# ratios 1.01 and 0.99: sigma 0.0141421, over sqrt 2 gives exactly 1 %
test sigma_u_known {
    set samples [dict create 1 {1.01 1.0} 2 {0.99 1.0}]
    expect {[near [mc_unit::sigma_u $samples] 1.0 1e-9]}
}

# the same spread in the other unit gives the same figure
test sigma_u_either_unit {
    set first [mc_unit::sigma_u [dict create 1 {1.02 1.0} 2 {1.0 1.0}]]
    set second [mc_unit::sigma_u [dict create 1 {1.0 1.0} 2 {1.0 1.02}]]
    expect {[near $first $second 0.01]}
}

# by hand: 5.856 mV um / sqrt(0.5 um x 20 um) = 1.8518 mV a device,
# 1.3094 mV for the stack, times 5 /V = 0.6547 %
test hand_sigma_by_hand {
    expect {[near [mc_unit::hand_sigma 5.0] 0.6547 0.0001]}
    expect {[near [mc_unit::hand_sigma 2.5] 0.32736 0.0001]}
}

test hand_sigma_bad_gmid {
    expect_error "*positive*" {mc_unit::hand_sigma 0}
    expect_error "*positive*" {mc_unit::hand_sigma -3}
}

test verdict_at_and_past_bound {
    expect {[mc_unit::verdict 0.63] eq "met"}
    expect {[mc_unit::verdict 0.62] eq "met"}
    expect {[mc_unit::verdict 0.631] eq "missed"}
    expect {[mc_unit::verdict 0.7] eq "missed"}
}

test verdict_garbled {
    expect_error "*bad sigma*" {mc_unit::verdict abc}
    expect_error "*bad sigma*" {mc_unit::verdict -0.1}
}

# ==============================================================================
# 200 seeds on the extracted unit
# ==============================================================================

set ::mc_folder [file join $::root build tests mc_unit]
set ::mc_result [run tclsh [file join $::root montecarlo mc_unit.tcl] \
    -runs 200 -workers 2 -unit $::unit_netlist -out $::mc_folder]

test mc_unit_runs {
    lassign $::mc_result code output
    expect {$code == 0} $output
    expect {[summary_value $output runs] == 200}
    set file [open [file join $::mc_folder samples.csv] r]
    set rows [llength [split [string trim [read $file]] \n]]
    close $file
    expect {$rows == 201} "samples.csv has $rows rows"
}

# The hand figure uses the simulated gm/Id, so it catches a factor of 2 in the
# spread or a wrong pair of devices, not an error in gm/Id.
test mc_unit_against_hand {
    set output [lindex $::mc_result 1]
    set simulated [summary_value $output sigma_u]
    set hand [summary_value $output sigma_u_hand]
    puts "      sigma_u simulated $simulated %, by hand $hand %"
    expect {abs($simulated / $hand - 1) <= 0.25} "simulated $simulated %, hand $hand %"
}

# gm/Id again, from the reference branch's VBP against its current
test mc_unit_gmid_second_simulation {
    set output [lindex $::mc_result 1]
    set probe [summary_value $output gm_id]
    set folder [file join $::root build tests gmid_reference]
    file delete -force $folder
    set deck [mc::fill [file join $::root tests cases unit_gmid_reference.sp] \
        [list @LIBRARY@ [kit::library] @UNIT@ $::unit_netlist]]
    set reference [mc_unit::parse_gmid [lindex [kit::run_decks [list $folder] [list $deck]] 0]]
    puts "      gm/Id from the probe step $probe /V, from the reference branch [format %.3f $reference] /V"
    expect {abs($probe / $reference - 1) <= 0.05} "probe $probe /V, reference $reference /V"
}

# ==============================================================================
# Bad inputs
# ==============================================================================

test mc_unit_missing_netlist {
    lassign [run tclsh [file join $::root montecarlo mc_unit.tcl] -runs 4 \
        -unit [file join $::root build no_such.spice] -out [file join $::root build tests mc_missing]] code output
    expect {$code == 1} $output
    expect {[string match "*no extracted unit netlist*" $output]} $output
}

test mc_unit_bad_runs {
    lassign [run tclsh [file join $::root montecarlo mc_unit.tcl] -runs 0] code output
    expect {$code == 2} $output
    lassign [run tclsh [file join $::root montecarlo mc_unit.tcl] -runs many] code output
    expect {$code == 2} $output
}

test mc_unit_unknown_option {
    lassign [run tclsh [file join $::root montecarlo mc_unit.tcl] -seeds 4] code output
    expect {$code == 2} $output
}

test mc_unit_garbled_netlist {
    set folder [file join $::root build tests mc_garbled]
    file mkdir $folder
    set netlist [file join $folder garbled.spice]
    set file [open $netlist w]
    puts $file ".subckt tiars_unit_cs VDD VBP VBC G OUT\nX0 OUT VBC c VDD no_such_model w=1 l=0.2\n.ends"
    close $file
    lassign [run tclsh [file join $::root montecarlo mc_unit.tcl] -runs 2 -unit $netlist \
        -out [file join $folder out]] code output
    expect {$code == 1} $output
}
