#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mc_unit.tcl    unit mismatch Monte Carlo on the extracted cell
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts montecarlo.tcl]

proc usage {} {
    puts stderr "usage: mc_unit.tcl ?-runs N? ?-workers N? ?-first SEED? ?-unit NETLIST? ?-out FOLDER?"
    exit 2
}

# ==============================================================================
# Arguments
# ==============================================================================

set options [dict create \
    -runs    200 \
    -workers 2 \
    -first   1 \
    -unit    [file join $root build extracted tiars_unit_cs.spice] \
    -out     [file join $root build mc-unit]]
if {[llength $argv] % 2} {
    usage
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage
    }
    dict set options $key $value
}
dict with options {}
foreach {name value} [list runs ${-runs} first ${-first}] {
    if {![string is integer -strict $value] || $value < 1} {
        puts stderr "mc_unit: $name must be a positive integer, not '$value'"
        exit 2
    }
}
set unit [file normalize ${-unit}]
set out [file normalize ${-out}]

# ==============================================================================
# Runs
# ==============================================================================

if {[catch {
    set library [kit::library]
    if {![file readable $unit]} {
        error "mc: no extracted unit netlist at $unit (run make extract)"
    }
    file mkdir $out
    file delete -force {*}[glob -nocomplain -directory $out worker_*] \
        [file join $out gmid] [file join $out samples.csv] [file join $out summary.txt]
    set last [expr {${-first} + ${-runs} - 1}]

    # mismatch samples, one seed slice a worker
    set folders {}
    set decks {}
    set worker 0
    foreach slice [mc::slices ${-first} $last ${-workers}] {
        lassign $slice from to
        lappend folders [file join $out worker_$worker]
        lappend decks [mc::fill [file join $root benches unit_mc.sp] \
            [list @LIBRARY@ $library @UNIT@ $unit @FIRST@ $from @LAST@ $to]]
        incr worker
    }
    lappend folders [file join $out gmid]
    lappend decks [mc::fill [file join $root benches unit_gmid.sp] \
        [list @LIBRARY@ $library @UNIT@ $unit]]
    set logs [kit::run_decks $folders $decks]

    set samples [dict create]
    foreach log [lrange $logs 0 end-1] slice [mc::slices ${-first} $last ${-workers}] {
        lassign $slice from to
        set samples [dict merge $samples [mc::parse_samples $log $from $to]]
    }
    set gmid [mc::parse_gmid [lindex $logs end]]
    set sigma [mc::sigma_u $samples]
    set hand [mc::hand_sigma $gmid]
    set verdict [mc::verdict $sigma]
} message]} {
    puts stderr $message
    exit 1
}

# ==============================================================================
# Report
# ==============================================================================

set csv [open [file join $out samples.csv] w]
puts $csv "seed,i1_A,i2_A"
dict for {seed currents} $samples {
    puts $csv "$seed,[join $currents ,]"
}
close $csv

set lines [list \
    "runs          = ${-runs}" \
    "seeds         = ${-first} to $last" \
    "netlist       = [file tail $unit]" \
    "sigma_u       = [format %.3f $sigma] %" \
    "gm_id         = [format %.3f $gmid] /V" \
    "sigma_u_hand  = [format %.3f $hand] %" \
    "bound         = $mc::sigma_bound % ($verdict)"]
set file [open [file join $out summary.txt] w]
puts $file [join $lines \n]
close $file
puts [join $lines \n]
exit [expr {$verdict eq "met" ? 0 : 1}]
