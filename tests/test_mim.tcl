# ------------------------------------------------------------------------------
# test_mim.tcl    MIM unit generator, bench and hand figure
# ------------------------------------------------------------------------------

source [file join $::root hand hand_mim.tcl]
source [file join $::root measure figures.tcl]

# ==============================================================================
# Hand figure
# ==============================================================================

test mim_hand_unit {
    expect {[near [hand::mim_capacitance 10 10] 206.0 1e-9]}
    expect {[near [hand::mim_capacitance 10 10 high] 233.927 1e-9]}
    expect {[near [hand::mim_capacitance 10 10 low] 179.958 1e-9]}
}

test mim_hand_rectangle {
    expect {[near [hand::mim_capacitance 5 20] 207.5 1e-9]}
    expect {[near [hand::mim_capacitance 20 5] 207.5 1e-9]}
}

test mim_hand_smallest {
    expect {[near [hand::mim_capacitance 1.0 1.0] 2.6 1e-9]}
    expect_error "*width 0.995 um is below*" {hand::mim_capacitance 0.995 10}
    expect_error "*length 0.995 um is below*" {hand::mim_capacitance 10 0.995}
}

test mim_hand_zero_negative {
    expect_error "*width 0 um is below*" {hand::mim_capacitance 0 10}
    expect_error "*length 0 um is below*" {hand::mim_capacitance 10 0}
    expect_error "*width -10 um is below*" {hand::mim_capacitance -10 10}
    expect_error "*length -10 um is below*" {hand::mim_capacitance 10 -10}
}

test mim_hand_not_a_number {
    expect_error "*width 'ten' is not a number*" {hand::mim_capacitance ten 10}
    expect_error "*length '' is not a number*" {hand::mim_capacitance 10 ""}
    expect_error "*width '10um' is not a number*" {hand::mim_capacitance 10um 10}
    expect_error "*length 'nan' is not a number*" {hand::mim_capacitance 10 nan}
    expect_error "*width 'Inf' is not a number*" {hand::mim_capacitance Inf 10}
}

test mim_hand_unknown_corner {
    expect_error "*no mim constants for cap corner 'typical'*" {hand::mim_capacitance 10 10 typical}
    expect_error "*no mim constants for cap corner ''*" {hand::mim_capacitance 10 10 ""}
}

# ==============================================================================
# Generator
# ==============================================================================

test mim_generate_builds {
    set text [generated tiars_mim_unit]
    foreach layer {metal3 mimcap mimcapcontact metal4} {
        expect {[string first "<< $layer >>" $text] >= 0} "no $layer in the unit"
    }
    expect {[regexp {rlabel metal4 [-0-9 ]+ TOP\nport 1 } $text]} "TOP is not port 1 on metal 4"
    expect {[regexp {rlabel metal3 [-0-9 ]+ BOT\nport 2 } $text]} "BOT is not port 2 on metal 3"
}

# ==============================================================================
# Bench against hand figure
# ==============================================================================

test mim_simulated_tt {
    set figures [figures::simulate mim tt]
    set simulated [figures::get $figures mim_c]
    set hand [hand::mim_capacitance 10 10]
    expect {[figures::agree $simulated $hand 0.10]} "simulated $simulated fF, hand $hand fF"
}
