# ------------------------------------------------------------------------------
# test_mc_segment.tcl    segment Monte Carlo against the hand figure
# ------------------------------------------------------------------------------

source [file join $::root montecarlo mc_segment.tcl]

set ::segment_netlist [file join $::root build extracted tiars_rxhp_seg.spice]

proc segment_summary {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
        error "summary has no $name"
    }
    return $value
}

# ==============================================================================
# Figures
# ==============================================================================

# ratios 1.02 and 1.0 over two pairs: sigma of the ratio 0.014142 of mean
# 1.01, so one segment 100 * 0.014142 / 1.01 / sqrt(2) = 0.990 %
test segment_sigma_by_hand {
    set samples [dict create 1 {1.02 1.0 1.0 1.0}]
    expect {[near [mc_segment::sigma_segment $samples] 0.990099 1e-5]}
}

test segment_sigma_both_orders {
    set first [mc_segment::sigma_segment [dict create 1 {1.02 1.0} 2 {1.0 1.0}]]
    set second [mc_segment::sigma_segment [dict create 1 {1.0 1.0} 2 {1.0 1.02}]]
    expect {$first > 0 && $second > 0}
    expect {abs($first / $second - 1) < 0.03} "$first % against $second %"
}

test segment_sigma_odd_count {
    expect_error "*odd count*" {mc_segment::sigma_segment [dict create 1 {1.0 1.0 1.0}]}
}

# body 99,802 Ohm at 4.64 % / sqrt(0.35 x 13.59), two heads of 111.9 Ohm
# each at 6.3 % / sqrt(0.35), drawn apart: 2.123 %
test segment_hand_sigma {
    expect {[near [mc_segment::hand_sigma 0.35 13.59 13.43] 2.123 0.001]}
}

test segment_hand_sigma_bad_input {
    expect_error "*positive*" {mc_segment::hand_sigma 0 13.59 13.43}
    expect_error "*positive*" {mc_segment::hand_sigma 0.35 -1 13.43}
    expect_error "*positive*" {mc_segment::hand_sigma 0.35 13.59 abc}
}

# ==============================================================================
# 200 seeds on the extracted segment
# ==============================================================================

set ::segment_folder [file join $::root build tests mc_segment]
set ::segment_result [run tclsh [file join $::root montecarlo mc_segment.tcl] \
    -runs 200 -workers 2 -segment $::segment_netlist -out $::segment_folder]

test mc_segment_runs {
    lassign $::segment_result code output
    expect {$code == 0} $output
    expect {[segment_summary $output runs] == 200}
    set file [open [file join $::segment_folder samples.csv] r]
    set rows [llength [split [string trim [read $file]] \n]]
    close $file
    expect {$rows == 201} "samples.csv has $rows rows"
}

# 2,000 ratios leave the sigma within about 2 % (one sigma), so 10 % holds
# it and catches a head or body coefficient taken from another card
test mc_segment_against_hand {
    set output [lindex $::segment_result 1]
    set simulated [segment_summary $output sigma_seg]
    set hand [segment_summary $output sigma_seg_hand]
    puts "      sigma_seg simulated $simulated %, by hand $hand %"
    expect {abs($simulated / $hand - 1) <= 0.10} "simulated $simulated %, hand $hand %"
    set mean [segment_summary $output r_mean]
    expect {abs($mean / 100.03 - 1) <= 0.005} "mean $mean kOhm"
}

# ==============================================================================
# Bad inputs
# ==============================================================================

test mc_segment_missing_netlist {
    lassign [run tclsh [file join $::root montecarlo mc_segment.tcl] -runs 4 \
        -segment [file join $::root build no_such.spice] \
        -out [file join $::root build tests mc_segment_missing]] code output
    expect {$code == 1} $output
    expect {[string match "*no extracted segment netlist*" $output]} $output
}

test mc_segment_bad_runs {
    lassign [run tclsh [file join $::root montecarlo mc_segment.tcl] -runs 0] code output
    expect {$code == 2} $output
    lassign [run tclsh [file join $::root montecarlo mc_segment.tcl] -runs few] code output
    expect {$code == 2} $output
}

test mc_segment_garbled_netlist {
    set folder [file join $::root build tests mc_segment_garbled]
    file mkdir $folder
    set netlist [file join $folder garbled.spice]
    set file [open $netlist w]
    puts $file ".subckt tiars_rxhp_seg A B SUB\nX0 B A SUB no_such_resistor l=13.59\n.ends"
    close $file
    lassign [run tclsh [file join $::root montecarlo mc_segment.tcl] -runs 2 -segment $netlist \
        -out [file join $folder out]] code output
    expect {$code == 1} $output
}
