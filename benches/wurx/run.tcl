#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl    comparator benches on a chosen netlist
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl kit.tcl]
source [file join $root measure comparator.tcl]

namespace eval wurx {
    # corners of the baseband specification: process, temperature, supply
    variable corners {
        tt      {tt  27  1.8}
        ss_cold {ss  -40 1.8}
        ff_hot  {ff  125 1.8}
    }
    variable gates {cells/tiars_inv.spice cells/tiars_nand2.spice cells/tiars_nor2.spice}
    variable init  {"set ngbehavior=hsa" "set ng_nomodcheck"}
    variable usage "usage: run.tcl trim|offset|timing ?-corners LIST? ?-seeds FIRST-LAST? ?-netlist FILE? ?-workers N? ?-out FOLDER?"
}

# ==============================================================================
# Decks
# ==============================================================================

# Model section, seed, temperature and supply as signoff writes them; a
# seed of 0 runs the nominal devices
proc wurx::header {corner seed} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "wurx: no corner $corner, only [join [dict keys $corners] {, }]"
    }
    lassign [dict get $corners $corner] process temp vdd
    set section [expr {$seed > 0 ? "${process}_mm" : $process}]
    list ".lib [kit::library] $section" \
         ".option seed=[expr {max($seed, 1)}]" \
         ".temp $temp" \
         ".param vdd=$vdd"
}

# The bench deck with the header and the netlists in place of its title
proc wurx::deck {bench corner seed netlists} {
    set path [file join $::root benches wurx comparator_$bench.sp]
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set text "* comparator_$bench at $corner, seed $seed\n"
    append text [join [header $corner $seed] \n] \n
    foreach netlist $netlists {
        append text ".include [file normalize [file join $::root $netlist]]\n"
    }
    append text [join [lrange $lines 1 end] \n]
    return $text
}

# ==============================================================================
# Runs
# ==============================================================================

# Runs of {corner seed} in batches of workers; returns the log paths
proc wurx::run {bench runs netlists workers out} {
    variable init
    set logs {}
    for {set first 0} {$first < [llength $runs]} {incr first $workers} {
        set folders {}
        set decks {}
        foreach item [lrange $runs $first [expr {$first + $workers - 1}]] {
            lassign $item corner seed
            set name [expr {$seed > 0 ? "${corner}_s$seed" : $corner}]
            lappend folders [file join $out $bench $name]
            lappend decks [deck $bench $corner $seed $netlists]
        }
        kit::run_decks $folders $decks $init
        foreach folder $folders {
            lappend logs [file join $folder run.log]
        }
    }
    return $logs
}

proc wurx::main {argv} {
    variable gates
    variable usage
    set bench [lindex $argv 0]
    if {$bench ni {trim offset timing}} {
        puts stderr $usage
        exit 2
    }
    set options [dict create -corners {tt ss_cold ff_hot} -seeds {} -workers 2 \
                     -netlist cells/tiars_comparator.spice -out build/wurx]
    foreach {key value} [lrange $argv 1 end] {
        if {![dict exists $options $key] || $value eq ""} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    set runs {}
    if {[dict get $options -seeds] ne ""} {
        if {![regexp {^(\d+)-(\d+)$} [dict get $options -seeds] -> first last] || $first < 1 || $last < $first} {
            puts stderr $usage
            exit 2
        }
        for {set seed $first} {$seed <= $last} {incr seed} {
            lappend runs [list tt $seed]
        }
    } else {
        foreach corner [dict get $options -corners] {
            lappend runs [list $corner 0]
        }
    }
    set netlists [concat $gates [list [dict get $options -netlist]]]
    set logs [run $bench $runs $netlists [dict get $options -workers] [file normalize [dict get $options -out]]]

    # figures of each log, then the spread over the samples
    set code 0
    foreach log $logs item $runs {
        lassign [comparator::command [list $bench $log]] status text
        puts "[join $item { }]: [join [split $text \n] {, }]"
        set code [expr {max($code, $status)}]
    }
    if {[dict get $options -seeds] ne ""} {
        lassign [comparator::command [concat samples $logs]] status text
        puts $text
        set code [expr {max($code, $status)}]
    }
    exit $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wurx::main $argv
}
