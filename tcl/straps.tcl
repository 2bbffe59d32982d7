# ------------------------------------------------------------------------------
# straps.tcl    strap line geometry over the unit sites
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] unit_site.tcl]
source [file join [file dirname [info script]] tiedown.tcl]

namespace eval straps {
    # metal 3 row lines: lowest line's bottom edge above the site's, pitch
    # and width (um)
    variable first 6.25
    variable pitch 0.70
    variable width 0.34

    # metal 4 join over the VDD stripe of each site column (um)
    variable join {1.65 1.99}

    # tie-downs sit 0.10 um inside the row, below and above the lines
    variable inset 0.10
}

# y span (um) of line index within a site
proc straps::line {index} {
    variable first
    variable pitch
    variable width
    set y1 [expr {$first + $index * $pitch}]
    list $y1 [expr {$y1 + $width}]
}

# x span (um) of a unit stripe within a site
proc straps::stripe {name} {
    foreach {stripe x1 x2} $unit_site::stripes {
        if {$stripe eq $name} {
            return [list $x1 $x2]
        }
    }
    error "straps: the site has no $name stripe"
}

# via2 from a stripe onto a line, and via3 from a join onto a line (um)
proc straps::via2 {x1 x2 y1 y2} {
    paint::rect via2 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
}

proc straps::via3 {x1 x2 y1 y2} {
    paint::rect via3 [expr {$x1 + 0.01}] [expr {$y1 + 0.01}] [expr {$x2 - 0.01}] [expr {$y2 - 0.01}]
}

# Nets in the order of their first line, which is the array's port order
proc straps::nets {lines} {
    set nets {}
    foreach net $lines {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Indices of the lines that carry a segment's gate
proc straps::gate_lines {plan} {
    set gate_nets [lmap {segment net} [dict get $plan gates] {set net}]
    set found {}
    set index 0
    foreach net [dict get $plan lines] {
        if {$net in $gate_nets} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# Width (um) of the tie-down strip: the lower half of the gate lines, rounded
# up, take one cell each below the lines and the rest flipped cells above
proc straps::strip {plan} {
    expr {([llength [gate_lines $plan]] + 1) / 2 * $tiedown::width}
}

# x span (um) of the metal 4 join of a site column, from the array's left edge
proc straps::join_span {left column} {
    variable join
    lassign $join x1 x2
    set x [expr {$left + $column * $unit_site::width}]
    list [expr {$x + $x1}] [expr {$x + $x2}]
}
