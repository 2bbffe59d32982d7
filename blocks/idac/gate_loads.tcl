#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gate_loads.tcl    decoder gate line loads from the extracted core
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. measure coupling.tcl]
source [file join [file dirname [info script]] .. .. tcl kit.tcl]

namespace eval gate_loads {
    variable cell  tiars_idac_core
    variable ports {VDD VSS IREF OUT G0 G1 G2 G3 G4 G5 G6 G7 G8}
    variable lines {G0 G1 G2 G3 G4 G5 G6 G7 G8}

    # A gate line's edge lasts a few ns, so its load is read at 100 MHz. At
    # 1 MHz the on state reads up to 3 % more, through the units' inner nodes.
    variable frequency 1e8

    # units on (gate lines at 0 V) and off (at the supply)
    variable supply 1.8
    variable states {on 0 off 1.8}
}

# ==============================================================================
# Netlist
# ==============================================================================

# The core's port order, once its ports are the expected ones and every gate
# line has wiring capacitors
proc gate_loads::check_netlist {path} {
    variable cell
    variable ports
    variable lines

    set header {}
    set wiring [dict create]
    foreach entry [coupling::lines $path] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set header [lrange $words 2 end]
        }
        if {[string index $first 0] ne "c"} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path line $number: capacitor [lindex $words 0] has [llength $words] fields, 4 expected"
        }
        lassign $words name node_a node_b value
        if {[catch {coupling::farads $value} message]} {
            error "$path line $number: capacitor $name $message"
        }
        foreach node [list $node_a $node_b] {
            dict incr wiring $node
        }
    }

    if {[llength $header] == 0} {
        error "$path has no .subckt $cell line"
    }
    if {[lsort $header] ne [lsort $ports]} {
        error "$path: $cell has the ports $header, not $ports"
    }
    foreach line $lines {
        if {![dict exists $wiring $line]} {
            error "$path has no wiring capacitor on $line; give the extraction with parasitics"
        }
    }
    return $header
}

# ==============================================================================
# Deck
# ==============================================================================

proc gate_loads::deck {netlist header} {
    variable cell
    variable lines
    variable frequency
    variable supply
    variable states

    set nodes [lmap port $header {
        expr {$port eq "VSS" ? 0 : [string tolower $port]}
    }]
    set text "* gate line loads of $cell\n"
    append text ".lib \"[kit::library]\" tt\n"
    append text ".include \"[file normalize $netlist]\"\n"
    append text ".option gmin=1e-15 klu\n\n"
    append text "xcore [join $nodes] $cell\n"
    append text "vdd  vdd  0 $supply\n"
    append text "iref iref 0 1u\n"
    append text "vout out  0 0.5\n"
    foreach line $lines {
        set node [string tolower $line]
        append text "v$node $node 0 dc 0 ac 0\n"
    }

    append text "\n.control\n"
    foreach {state volts} $states {
        foreach line $lines {
            append text "alter v[string tolower $line] dc = $volts\n"
        }
        foreach line $lines {
            set source v[string tolower $line]
            append text "alter $source acmag = 1\n"
            append text "ac lin 1 $frequency $frequency\n"
            append text "let load = -imag(i($source)) / (2 * pi * $frequency)\n"
            append text "echo \"load $line $state \$&load\"\n"
            append text "alter $source acmag = 0\n"
        }
    }
    append text ".endc\n.end\n"
}

# ==============================================================================
# Run
# ==============================================================================

# The larger of each line's on and off loads, in farads, as a dict by line
proc gate_loads::measure {netlist folder} {
    set header [check_netlist $netlist]
    file delete -force $folder
    set text [lindex [kit::run_decks [list $folder] [list [deck $netlist $header]]] 0]
    set log [file join $folder run.log]
    parse $text $log
}

# The larger of each line's on and off loads from the lines "load LINE STATE
# FARADS" of a log
proc gate_loads::parse {text log} {
    variable lines
    variable states

    set found [dict create]
    foreach row [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $row] || [string match "*simulation(s) aborted*" $row]} {
            error "ngspice: [string trim $row] (see $log)"
        }
        if {![regexp {^load\M} $row]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $row]
        lassign $fields word line state value
        if {[llength $fields] != 4 || $line ni $lines || ![dict exists $states $state]
            || ![string is double -strict $value]} {
            error "unparsed line '$row' in $log"
        }
        if {[dict exists $found $line $state]} {
            error "$line $state read twice in $log"
        }
        if {!($value > 0 && $value < 1e-9)} {
            error "$line $state load of $value F in $log is not a capacitance"
        }
        dict set found $line $state $value
    }

    set loads [dict create]
    foreach line $lines {
        foreach state [dict keys $states] {
            if {![dict exists $found $line $state]} {
                error "no $state load of $line in $log"
            }
        }
        dict set loads $line [tcl::mathfunc::max {*}[dict values [dict get $found $line]]]
    }
    return $loads
}

# Whole fF, so that the last digits of a rerun cannot change the file
proc gate_loads::text {netlist loads} {
    set text "* Generated by blocks/idac/gate_loads.tcl from $netlist. Do not edit.\n"
    dict for {line farads} $loads {
        append text [format ".param load_%s = %.0ff\n" [string tolower $line] [expr {$farads * 1e15}]]
    }
    return $text
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh blocks/idac/gate_loads.tcl NETLIST OUTPUT"
        exit 2
    }
    lassign $argv netlist output
    set folder [file join [file dirname $output] gate_loads]
    file delete $output
    if {[catch {gate_loads::measure $netlist $folder} loads]} {
        puts stderr "gate loads failed: $loads"
        exit 1
    }
    set file [open $output w]
    puts -nonewline $file [gate_loads::text $netlist $loads]
    close $file
    dict for {line farads} $loads {
        puts [format "%s %.0f fF" $line [expr {$farads * 1e15}]]
    }
}
