#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mc_unit.tcl    unit mismatch Monte Carlo on the extracted cell
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] montecarlo.tcl]

namespace eval mc_unit {
    # Pelgrom coefficient of pfet_01v8 threshold voltage, V um, from the
    # kit's sw_mm_vth0_sky130_fd_pr__pfet_01v8
    variable avt_pfet 5.856e-3

    variable mirror_width  0.5
    variable mirror_length 20.0
    variable sigma_bound   0.63
}

# ==============================================================================
# Figures
# ==============================================================================

proc mc_unit::parse_gmid {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^gmid\M} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set value [lindex $fields 1]
            if {[llength $fields] != 2 || ![string is double -strict $value] || !($value > 0)} {
                error "mc: unparsed gm/Id line '$line'"
            }
            lappend found [expr {double($value)}]
        }
    }
    if {[llength $found] != 1} {
        error "mc: expected one gm/Id line, found [llength $found]"
    }
    return [lindex $found 0]
}

# sigma_u in %: the ratio of two units spreads by sqrt(2) sigma_u
proc mc_unit::sigma_u {samples} {
    set ratios {}
    dict for {seed currents} $samples {
        lassign $currents first second
        lappend ratios [expr {$first / $second}]
    }
    lassign [mc::mean_sigma $ratios] mean sigma
    return [expr {100.0 * $sigma / $mean / sqrt(2.0)}]
}

# Hand figure in %: gm/Id times the stack's threshold spread. Each device of
# the series pair carries half the gate drive, so the stack sees the mean of
# the two thresholds.
proc mc_unit::hand_sigma {gmid} {
    variable avt_pfet
    variable mirror_width
    variable mirror_length
    if {!($gmid > 0)} {
        error "mc: gm/Id must be positive, not '$gmid'"
    }
    set device [expr {$avt_pfet / sqrt($mirror_width * $mirror_length)}]
    set stack [expr {sqrt(2.0 * $device ** 2) / 2.0}]
    return [expr {100.0 * $gmid * $stack}]
}

proc mc_unit::verdict {sigma} {
    variable sigma_bound
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "mc: bad sigma '$sigma'"
    }
    expr {$sigma <= $sigma_bound ? "met" : "missed"}
}

# ==============================================================================
# Command line
# ==============================================================================

proc mc_unit::usage {} {
    return "usage: mc_unit.tcl ?-runs N? ?-workers N? ?-first SEED? ?-unit NETLIST? ?-out FOLDER?"
}

proc mc_unit::main {argv} {
    variable sigma_bound
    set root [file normalize [file join [file dirname [info script]] ..]]
    set defaults [dict create \
        -runs    200 \
        -workers 2 \
        -first   1 \
        -unit    [file join $root build extracted tiars_unit_cs.spice] \
        -out     [file join $root build mc-unit]]
    set options [mc::seed_options mc_unit [usage] $defaults $argv]
    dict with options {}
    set unit [file normalize ${-unit}]
    set out [file normalize ${-out}]
    set last [expr {${-first} + ${-runs} - 1}]

    # mismatch samples, one seed slice a worker, then gm/Id alone
    if {[catch {
        set library [kit::library]
        if {![file readable $unit]} {
            error "mc: no extracted unit netlist at $unit (run make extract)"
        }
        file mkdir $out
        file delete -force {*}[glob -nocomplain -directory $out worker_*] \
            [file join $out gmid] [file join $out samples.csv] [file join $out summary.txt]
        set samples [mc::run [file join $root benches cells unit_mc.sp] \
            [list @LIBRARY@ $library @UNIT@ $unit] ${-first} $last ${-workers} $out 2]
        set deck [mc::fill [file join $root benches cells unit_gmid.sp] [list @LIBRARY@ $library @UNIT@ $unit]]
        set gmid [parse_gmid [lindex [kit::run_decks [list [file join $out gmid]] [list $deck]] 0]]
        set sigma [sigma_u $samples]
        set hand [hand_sigma $gmid]
        set verdict [verdict $sigma]
    } message]} {
        puts stderr $message
        exit 1
    }

    set lines [list \
        "runs          = ${-runs}" \
        "seeds         = ${-first} to $last" \
        "netlist       = [file tail $unit]" \
        "sigma_u       = [format %.3f $sigma] %" \
        "gm_id         = [format %.3f $gmid] /V" \
        "sigma_u_hand  = [format %.3f $hand] %" \
        "bound         = $sigma_bound % ($verdict)"]
    mc::write_results $out "seed,i1_A,i2_A" $samples $lines
    exit [expr {$verdict eq "met" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mc_unit::main $argv
}
