#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# coupling_ac.tcl    AC coupling runs against the netlist's wiring figure
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] coupling.tcl]

namespace eval coupling_ac {
    variable agree_max 15.0
    variable usage     "usage: tclsh measure/coupling_ac.tcl EXTRACTED_LOG SCHEMATIC_LOG NETLIST"
}

# The OUT-to-IREF capacitance of one run of benches/idac/coupling.sp, in fF;
# returns {value failures}
proc coupling_ac::read_run {path} {
    lassign [spec::read_figures $path out_iref {ac loss} figure "of the coupling bench"] values failures
    if {[llength $failures] > 0} {
        return [list {} $failures]
    }
    set value [dict get $values ac]
    if {$value <= 0} {
        return [list {} [list "out_iref_ac = $value fF in $path, where a capacitance must be positive"]]
    }
    list $value {}
}

# The wiring share, the extracted run less the schematic run, against the
# capacitors of the extracted netlist; returns {exit_code text}
proc coupling_ac::compare {extracted schematic netlist} {
    variable agree_max
    set failures {}
    lassign [read_run $extracted] with_wiring found
    lappend failures {*}$found
    lassign [read_run $schematic] devices found
    lappend failures {*}$found
    if {[catch {coupling::measure $netlist OUT IREF} result]} {
        lappend failures $result
    }
    if {[llength $failures] > 0} {
        return [spec::failed coupling $failures]
    }

    set wiring [expr {[dict get $result farads] * 1e15}]
    set share [expr {$with_wiring - $devices}]
    set lines [list [format "out_iref_extracted = %.3f" $with_wiring] \
                   [format "out_iref_schematic = %.3f" $devices] \
                   [format "wiring_share = %.3f" $share] \
                   [format "wiring_netlist = %.3f" $wiring]]
    if {$share <= 0} {
        lappend lines "coupling failed: the extracted run reads $with_wiring fF, no more than the schematic's $devices fF"
        return [list 1 [join $lines \n]]
    }
    set error [expr {($share / $wiring - 1) * 100}]
    lappend lines [format "wiring_error = %.3f" $error]
    if {abs($error) > $agree_max} {
        lappend lines [format "coupling failed: the wiring share differs from the netlist's capacitors by %.3f %%, more than %g %%" $error $agree_max]
        return [list 1 [join $lines \n]]
    }
    list 0 [join $lines \n]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || "" in $argv} {
        puts stderr $coupling_ac::usage
        exit 2
    }
    lassign [coupling_ac::compare {*}$argv] code text
    puts $text
    exit $code
}
