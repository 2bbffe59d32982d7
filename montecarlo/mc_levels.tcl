#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mc_levels.tcl    levels Monte Carlo on the extracted DAC
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] montecarlo.tcl]
source [file join [file dirname [info script]] .. measure spec.tcl]

namespace eval mc_levels {
    # the DAC's levels, as the spec script counts them
    variable levels $spec::levels

    # the setup of the extracted DAC takes ten times as long without the
    # compatibility mode that signoff runs ngspice in
    variable init {"set ng_nomodcheck" "set norefvalue" "set ngbehavior=hsa"}
}

# ==============================================================================
# Figures
# ==============================================================================

# Ratio errors in % of levels 1 to 8 of every sample, as the spec script
# takes them, as a dict from level to the list of errors in seed order
proc mc_levels::errors {samples} {
    variable levels
    set errors [dict create]
    foreach seed [lsort -integer [dict keys $samples]] {
        set currents [dict get $samples $seed]
        if {[llength $currents] != $levels} {
            error "mc: seed $seed has [llength $currents] currents, $levels expected"
        }
        set by_level [dict create]
        for {set level 0} {$level < $levels} {incr level} {
            dict set by_level $level [lindex $currents $level]
        }
        dict for {level error} [spec::ratio_errors $by_level] {
            dict lappend errors $level $error
        }
    }
    return $errors
}

# Mean, sigma and |mean| + 3 sigma of each level, as a dict from level to
# {mean sigma bound}
proc mc_levels::figures {errors} {
    set figures [dict create]
    dict for {level values} $errors {
        lassign [mc::mean_sigma $values] mean sigma
        dict set figures $level [list $mean $sigma [expr {abs($mean) + 3.0 * $sigma}]]
    }
    return $figures
}

# The level of largest |mean| + 3 sigma; a tie goes to the lower level
proc mc_levels::worst {figures} {
    set worst {}
    dict for {level figure} $figures {
        if {$worst eq "" || [lindex $figure 2] > [lindex [dict get $figures $worst] 2]} {
            set worst $level
        }
    }
    return $worst
}

# ==============================================================================
# Arguments
# ==============================================================================

# The runs and workers of the command line, checked before any run;
# returns the failures
proc mc_levels::check {runs workers first cores} {
    set failures {}
    foreach {name value} [list RUNS $runs WORKERS $workers first $first] {
        if {![string is integer -strict $value] || $value < 1} {
            lappend failures "$name must be a positive integer, not '$value'"
        }
    }
    if {[string is integer -strict $workers] && [string is integer -strict $cores] && $workers > $cores} {
        lappend failures "WORKERS = $workers is more than the $cores cores of this machine"
    }
    return $failures
}

proc mc_levels::cores {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        error "mc: the number of cores could not be read (nproc: $cores)"
    }
    return $cores
}

# ==============================================================================
# Command line
# ==============================================================================

proc mc_levels::usage {} {
    puts stderr "usage: mc_levels.tcl -runs N -workers N ?-first SEED? ?-dac NETLIST? ?-out FOLDER? ?-python PYTHON? ?-check yes?"
    exit 2
}

proc mc_levels::main {argv} {
    variable levels
    variable init
    set root [file normalize [file join [file dirname [info script]] ..]]
    set defaults [dict create \
        -runs    {} \
        -workers {} \
        -first   1 \
        -dac     [file join $root build extracted tiars_idac.spice] \
        -out     [file join $root build mc] \
        -python  [file join $root build venv bin python] \
        -check   no]
    if {[catch {mc::options $defaults $argv} options]} {
        usage
    }
    dict with options {}
    if {[catch {cores} cores]} {
        puts stderr "mc_levels: $cores"
        exit 2
    }
    set failures [check ${-runs} ${-workers} ${-first} $cores]
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "mc_levels: $failure"
        }
        exit 2
    }
    if {${-check} eq "yes"} {
        exit 0
    }
    set dac [file normalize ${-dac}]
    set out [file normalize ${-out}]
    set last [expr {${-first} + ${-runs} - 1}]

    if {[catch {
        if {![file readable $dac]} {
            error "mc: no extracted DAC netlist at $dac (run make mc, which extracts it)"
        }
        file mkdir $out
        file delete -force {*}[glob -nocomplain -directory $out worker_*] \
            [file join $out samples.csv] [file join $out summary.txt] [file join $out worst_level.png]
        set values [list @LIBRARY@ [kit::library] @DAC@ $dac @CODE@ [file join $root benches idac code.inc]]
        set samples [mc::run [file join $root benches idac levels_mc.sp] $values ${-first} $last ${-workers} $out $levels $init]
        set errors [errors $samples]
        set figures [figures $errors]
        set worst [worst $figures]
    } message]} {
        puts stderr $message
        exit 1
    }

    # samples, one row a seed
    set csv [open [file join $out samples.csv] w]
    set header seed
    for {set level 0} {$level < $levels} {incr level} {
        append header ",i${level}_A"
    }
    puts $csv $header
    foreach seed [lsort -integer [dict keys $samples]] {
        puts $csv "$seed,[join [dict get $samples $seed] ,]"
    }
    close $csv

    set lines [list "runs          = ${-runs}" "seeds         = ${-first} to $last" \
        "netlist       = [file tail $dac]" "level  mean (%)  sigma (%)  |mean| + 3 sigma (%)"]
    dict for {level figure} $figures {
        lassign $figure mean sigma bound
        lappend lines [format "%-6d %8.4f  %8.4f   %8.4f" $level $mean $sigma $bound]
    }
    lappend lines "worst level   = $worst"
    set file [open [file join $out summary.txt] w]
    puts $file [join $lines \n]
    close $file
    puts [join $lines \n]

    # histogram of the worst level's errors
    set list [file join $out worst_errors.txt]
    set file [open $list w]
    puts $file [join [dict get $errors $worst] \n]
    close $file
    set plot [file join $out worst_level.png]
    if {[catch {exec ${-python} [file join $root montecarlo mc_plot.py] $list $worst $plot 2>@1} message]} {
        puts stderr "mc_levels: the histogram was not drawn: $message"
        exit 1
    }
    puts "histogram     = $plot"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mc_levels::main $argv
}
