# ------------------------------------------------------------------------------
# test_pnp.tcl    pnp unit generator, bench and hand figure
# ------------------------------------------------------------------------------

source [file join $::root hand hand_pnp.tcl]
source [file join $::root measure figures.tcl]

set ::pnp_room 300.15

# ==============================================================================
# Hand figure
# ==============================================================================

test pnp_hand_values {
    expect {[near [hand::pnp_vbe 1e-6 $::pnp_room] 0.738245 1e-5]}
    expect {[near [hand::pnp_slope 1e-6 $::pnp_room] -1.74245 1e-4]}
    expect {[near [hand::pnp_vbe 1e-6 233.15 high] 0.853764 1e-5]}
    expect {[near [hand::pnp_vbe 1e-6 398.15 low] 0.555173 1e-5]}
}

# IS at the model's tnom, and one decade of current at 27 C
test pnp_hand_parts {
    expect {[near [hand::pnp_log_saturation_current 303.15] [expr {log(1.39956e-18)}] 1e-9]}
    expect {[near [hand::pnp_emission 303.15] 1.028 1e-12]}
    set step [expr {[hand::pnp_vbe 1e-5 $::pnp_room] - [hand::pnp_vbe 1e-6 $::pnp_room]}]
    set decade [expr {[hand::pnp_emission $::pnp_room] * [hand::pnp_thermal_voltage $::pnp_room] * log(10)}]
    expect {[near $step $decade 1e-12]}
}

test pnp_hand_res_corner {
    set nom  [hand::pnp_vbe 1e-6 $::pnp_room nom]
    set high [hand::pnp_vbe 1e-6 $::pnp_room high]
    set low  [hand::pnp_vbe 1e-6 $::pnp_room low]
    expect {$high > $nom && $nom > $low}
    expect_error "*no pnp sw_rdp for res corner 'typical'*" {hand::pnp_vbe 1e-6 $::pnp_room typical}
    expect_error "*no pnp sw_rdp for res corner ''*" {hand::pnp_slope 1e-6 $::pnp_room ""}
}

test pnp_hand_current_limit {
    expect {[string is double -strict [hand::pnp_vbe 1e-15 $::pnp_room]]}
    expect_error "*current 0 A is not positive*" {hand::pnp_vbe 0 $::pnp_room}
    expect_error "*current -1e-6 A is not positive*" {hand::pnp_vbe -1e-6 $::pnp_room}
    expect_error "*current 0 A is not positive*" {hand::pnp_slope 0 $::pnp_room}
}

test pnp_hand_temperature_limit {
    expect {[hand::pnp_vbe 1e-6 0.01] > 0}
    expect_error "*temperature 0 K is not positive*" {hand::pnp_vbe 1e-6 0}
    expect_error "*temperature -40 K is not positive*" {hand::pnp_vbe 1e-6 -40}
    expect_error "*temperature 0 K is not positive*" {hand::pnp_slope 1e-6 0}
    expect_error "*temperature -1 K is not positive*" {hand::pnp_emission -1}
}

test pnp_hand_not_a_number {
    expect_error "*current 'one' is not a number*" {hand::pnp_vbe one $::pnp_room}
    expect_error "*current '1uA' is not a number*" {hand::pnp_vbe 1uA $::pnp_room}
    expect_error "*current '' is not a number*" {hand::pnp_slope "" $::pnp_room}
    expect_error "*temperature 'nan' is not a number*" {hand::pnp_vbe 1e-6 nan}
    expect_error "*temperature 'Inf' is not a number*" {hand::pnp_slope 1e-6 Inf}
    expect_error "*temperature '27C' is not a number*" {hand::pnp_vbe 1e-6 27C}
}

# ==============================================================================
# Bench against the hand figure
# ==============================================================================

# The simulated Vbe lies about 0.6 % above the hand figure at tt, mostly from
# the model's reverse Early voltage (VAR 4.3 V), which diode connection puts
# Vbe across. 1 % still catches a doubled IS (2.5 %). The slope lies 1 % off.
test pnp_bench_tt {
    set figures [figures::simulate pnp tt]
    expect {[figures::agree [figures::get $figures vbe] [hand::pnp_vbe 1e-6 $::pnp_room] 0.01]}
    expect {[figures::agree [figures::get $figures vbe_slope] [hand::pnp_slope 1e-6 $::pnp_room] 0.03]}
}

# ==============================================================================
# Generator
# ==============================================================================

test pnp_generate {
    set lines [split [generated tiars_pnp_unit] \n]
    expect {[lsearch -exact $lines "timestamp 1"] > 0}
}
