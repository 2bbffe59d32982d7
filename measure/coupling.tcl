#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# coupling.tcl    extracted wiring capacitance between two nets
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl text.tcl]

namespace eval coupling {
    # SPICE scale suffixes taken on a capacitor value; any other is refused
    variable suffixes {
        a  1e-18
        f  1e-15
        p  1e-12
        n  1e-9
        u  1e-6
    }
}

# ==============================================================================
# Netlist reader
# ==============================================================================

# Logical lines of a netlist as {line_number text}, with '+' continuations
# joined and comments dropped
proc coupling::lines {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    if {![file isfile $path]} {
        error "$path is not a file"
    }
    set lines {}
    foreach entry [text::lines $path *] {
        lassign $entry number line
        # Magic ends floating capacitors with "$ **FLOATING"
        regsub {\s[$;].*$} $line {} line

        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# A capacitor value in farads
proc coupling::farads {text} {
    variable suffixes
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        error "value '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    set suffix [string tolower $suffix]
    if {![dict exists $suffixes $suffix]} {
        error "value '$text' has a suffix other than [join [dict keys $suffixes] {, }]"
    }
    expr {$number * [dict get $suffixes $suffix]}
}

# ==============================================================================
# Coupling between two nets
# ==============================================================================

# Sum of every capacitor between net_a and net_b, as a dict of farads and
# names
proc coupling::measure {path net_a net_b} {
    if {$net_a eq $net_b} {
        error "$net_a is named twice; two different nets are needed"
    }
    set lines [lines $path]

    set starts 0
    set ends 0
    set nets [dict create]
    set farads 0.0
    set names {}
    set zeros {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        foreach word $words {
            dict set nets $word 1
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr starts
        } elseif {$first eq ".ends"} {
            incr ends
        }
        if {[string index $first 0] ne "c"} {
            continue
        }

        # capacitor line
        set name [lindex $words 0]
        if {[llength $words] != 4} {
            error "$path line $number: capacitor $name has [llength $words] fields, 4 expected (name, node, node, value)"
        }
        lassign $words name node_a node_b value
        if {[catch {farads $value} value]} {
            error "$path line $number: capacitor $name $value"
        }
        if {!(($node_a eq $net_a && $node_b eq $net_b) || ($node_a eq $net_b && $node_b eq $net_a))} {
            continue
        }
        if {$value == 0} {
            lappend zeros $name
            continue
        }
        set farads [expr {$farads + $value}]
        lappend names $name
    }

    if {$starts == 0} {
        error "$path has no .subckt line"
    }
    if {$ends == 0} {
        error "$path has no .ends line"
    }
    foreach net [list $net_a $net_b] {
        if {![dict exists $nets $net]} {
            error "net $net appears in no line of $path"
        }
    }
    if {[llength $names] == 0} {
        set message "no capacitor between $net_a and $net_b in $path"
        if {[llength $zeros]} {
            append message ", only zero-valued [join $zeros { }]"
        }
        error $message
    }
    if {$farads == 0} {
        error "capacitors [join $names { }] between $net_a and $net_b in $path sum to zero"
    }
    dict create farads $farads names $names
}

# fF to the aF, and to three significant digits below 1 fF
proc coupling::femtofarads {farads} {
    set value [expr {$farads * 1e15}]
    set decimals 3
    if {$value != 0} {
        set decimals [expr {max(3, 2 - int(floor(log10(abs($value)))))}]
    }
    format %.*f $decimals $value
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv path net_a net_b figure
    if {[llength $argv] ni {3 4} || $path eq "" || $net_a eq "" || $net_b eq ""
            || ([llength $argv] == 4 && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $figure])} {
        puts stderr "usage: tclsh measure/coupling.tcl NETLIST NET_A NET_B \[FIGURE\]"
        exit 2
    }
    if {[catch {coupling::measure $path $net_a $net_b} result]} {
        puts stderr "coupling failed: $result"
        exit 1
    }
    set names [dict get $result names]
    set count [llength $names]
    set femtofarads [coupling::femtofarads [dict get $result farads]]
    puts "coupling $net_a $net_b = $femtofarads fF"
    puts "summed $count capacitor[expr {$count == 1 ? "" : "s"}]: [join $names { }]"

    # a bench figure in fF, for signoff
    if {$figure ne ""} {
        puts "$figure = $femtofarads"
    }
}
