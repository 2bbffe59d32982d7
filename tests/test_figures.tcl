# ------------------------------------------------------------------------------
# test_figures.tcl    bench figure parsing and agreement
# ------------------------------------------------------------------------------

source [file join $::root measure figures.tcl]

set ::sim_output "unit tt: unit_current=99.995, vbp=0.38589, dummy_current=7.6328e-08
unit tt vdd=1.62: unit_current=99.988, vbp=0.20578
unit ss_cold: unit_current=99.982, vbp=0.326
row unit_compliance, met: 0.0371119 % (at most 1) at tt"

# ==============================================================================
# Parsing
# ==============================================================================

test figures_parse_good {
    set figures [figures::parse $::sim_output unit tt]
    expect {[dict size $figures] == 3}
    expect {[figures::get $figures vbp] == 0.38589}
    expect {[figures::get $figures dummy_current] == 7.6328e-08}
}

test figures_parse_picks_corner {
    set figures [figures::parse $::sim_output unit ss_cold]
    expect {[figures::get $figures unit_current] == 99.982}
}

test figures_parse_missing_bench {
    expect_error "*no figures for mim at tt*" {figures::parse $::sim_output mim tt}
    expect_error "*no figures for unit at ff_hot*" {figures::parse $::sim_output unit ff_hot}
    expect_error "*no figures*" {figures::parse "" unit tt}
}

test figures_parse_garbled {
    expect_error "*unparsed figure 'vbp=*'*" {figures::parse "unit tt: vbp=" unit tt}
    expect_error "*unparsed figure 'vbp 0.3'*" {figures::parse "unit tt: vbp 0.3" unit tt}
    expect_error "*unparsed figure 'vbp=nan'*" {figures::parse "unit tt: vbp=nan" unit tt}
    expect_error "*unparsed figure 'vbp=0.3V'*" {figures::parse "unit tt: vbp=0.3V" unit tt}
    expect_error "*unparsed figure ''*" {figures::parse "unit tt: a=1, , b=2" unit tt}
}

test figures_parse_twice {
    expect_error "*printed twice*" {figures::parse "unit tt: a=1\nunit tt: a=1" unit tt}
    expect_error "*a printed twice*" {figures::parse "unit tt: a=1, a=2" unit tt}
}

test figures_get_missing {
    expect_error "*no figure vdd*" {figures::get [figures::parse $::sim_output unit tt] vdd}
}

# ==============================================================================
# Agreement
# ==============================================================================

test figures_agree_limit {
    expect {[figures::agree 1.099 1.0 0.1]}
    expect {![figures::agree 1.101 1.0 0.1]}
    expect {[figures::agree 0.901 1.0 0.1]}
    expect {![figures::agree 0.899 1.0 0.1]}
}

test figures_agree_negative_values {
    expect {[figures::agree -1.95 -2.0 0.05]}
    expect {![figures::agree -2.2 -2.0 0.05]}
    expect {![figures::agree 2.0 -2.0 0.05]}
}

test figures_agree_bad_input {
    expect_error "*not a number*" {figures::agree abc 1 0.1}
    expect_error "*not a number*" {figures::agree 1 "" 0.1}
    expect_error "*zero*" {figures::agree 1 0 0.1}
    expect_error "*tolerance*" {figures::agree 1 1 0}
}
