# ------------------------------------------------------------------------------
# gradient_cases.tcl    writes the gradient bench logs of tests/test_gradient.tcl
# ------------------------------------------------------------------------------
# Every unit of blocks/idac/segments.map carries 100 nA x f(dv), with
# f(dv) = 1 - 4 dv unless a case gives another curve, and dv its gate shift
# under the case's gradient plus the VBP move that holds the mean of f over
# the R units at 1. Level k sums the units of S0 to Sk. A case then changes,
# sets, drops or garbles lines. Run it with tclsh after a change; it writes
# beside itself.

set folder [file dirname [file normalize [info script]]]
set map    [file join $folder .. .. blocks idac segments.map]

set pitch_x 2.60
set pitch_y 22.65
set points  {-0.02 -0.01 0 0.01 0.02}
set values  {x 4e-4 y 1e-4 bowl 1e-6}
set cases   {none {none 0} x {x 1} y {y 1} x_minus {x -1} y_minus {y -1} bowl {bowl 1}}
set header  "* Written by tests/cases/gradient_cases.tcl; edit the generator, not this file."

# ==============================================================================
# Map and physics
# ==============================================================================

# Rows of the map, top row first
proc map_rows {path} {
    set file [open $path r]
    set rows {}
    foreach line [split [read $file] \n] {
        if {[string trim $line] ne "" && ![string match #* [string trim $line]]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $file
    return $rows
}

# Site centres of each segment in um, the bottom row as row 0
proc sites {rows} {
    set count   [llength $rows]
    set columns [llength [lindex $rows 0]]
    set sites [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set row [expr {$count - 1 - $index}]
        for {set column 0} {$column < $columns} {incr column} {
            dict lappend sites [lindex $rows $index $column] [list \
                [expr {($column - ($columns - 1) / 2.0) * $::pitch_x}] \
                [expr {($row - ($count - 1) / 2.0) * $::pitch_y}]]
        }
    }
    return $sites
}

# f(dv) = 1 + a dv + b dv^2
proc unit {curve shift} {
    lassign $curve a b
    expr {1.0 + $a * $shift + $b * $shift * $shift}
}

proc gate_shift {kind value site} {
    lassign $site x y
    switch -- $kind {
        none { return 0.0 }
        x    { return [expr {$value * $x}] }
        y    { return [expr {$value * $y}] }
        bowl { return [expr {$value * ($x * $x + $y * $y)}] }
    }
}

# The VBP move that sets the mean of f over the R units to 1, the root
# nearest zero of b o^2 + (a + 2 b m1) o + (a m1 + b m2) = 0 with m1 and m2
# the mean shift and mean square shift
proc offset {curve kind value sites} {
    lassign $curve a b
    set m1 0.0
    set m2 0.0
    foreach site $sites {
        set shift [gate_shift $kind $value $site]
        set m1 [expr {$m1 + $shift / [llength $sites]}]
        set m2 [expr {$m2 + $shift * $shift / [llength $sites]}]
    }
    set linear   [expr {$a + 2.0 * $b * $m1}]
    set constant [expr {$a * $m1 + $b * $m2}]
    set root [expr {sqrt($linear * $linear - 4.0 * $b * $constant)}]
    expr {-2.0 * $constant / ($linear - ($linear < 0 ? $root : -$root))}
}

# Level currents in A of one case, as a dict from level
proc levels {curve sites kind value} {
    set move [offset $curve $kind $value [dict get $sites R]]
    set sum 0.0
    set currents [dict create]
    for {set level 0} {$level <= 8} {incr level} {
        foreach site [dict get $sites S$level] {
            set sum [expr {$sum + [unit $curve [expr {[gate_shift $kind $value $site] + $move}]]}]
        }
        dict set currents $level [expr {1e-7 * $sum}]
    }
    return $currents
}

# Ratio change in % of a level against none
proc change {currents case level} {
    set moved [expr {[dict get $currents $case $level] / [dict get $currents $case 0]}]
    set none  [expr {[dict get $currents none $level] / [dict get $currents none 0]}]
    expr {($moved / $none - 1.0) * 100.0}
}

# The current that gives a level a ratio change of percent
proc with_change {currents case level percent} {
    expr {[dict get $currents $case 0] * [dict get $currents none $level] / [dict get $currents none 0] * (1.0 + $percent / 100.0)}
}

# Centroid on one axis of S0 to Sk, less that of S0
proc lever {sites axis level} {
    set index [expr {$axis eq "x" ? 0 : 1}]
    set origin [lindex [dict get $sites S0] 0 $index]
    set sum 0.0
    set count 0
    for {set segment 0} {$segment <= $level} {incr segment} {
        foreach site [dict get $sites S$segment] {
            set sum [expr {$sum + [lindex $site $index]}]
            incr count
        }
    }
    expr {$sum / $count - $origin}
}

# ==============================================================================
# Logs
# ==============================================================================

# Options: curve {a b}; scale {case level factor ...} multiplies a level's
# ratio change; lever {axis level gap} moves the minus sense of a level so
# that the lever read from the two senses is gap % off the map; set {name
# value ...}; drop name; garble name; extra line; before {name line}.
proc write_case {name args} {
    set options [dict merge {curve {-4.0 0.0} scale {} lever {} set {} drop {} garble {} extra {} before {}} $args]
    set curve [dict get $options curve]
    set sites [sites [map_rows $::map]]

    set currents [dict create]
    dict for {case form} $::cases {
        lassign $form kind sense
        set value [expr {$kind eq "none" ? 0.0 : $sense * [dict get $::values $kind]}]
        dict set currents $case [levels $curve $sites $kind $value]
    }
    set exact $currents
    foreach {case level factor} [dict get $options scale] {
        dict set currents $case $level [with_change $exact $case $level [expr {$factor * [change $exact $case $level]}]]
    }
    foreach {axis level gap} [dict get $options lever] {
        set value [dict get $::values $axis]
        set target [expr {(1.0 + $gap / 100.0) * [lever $sites $axis $level] * 100.0 * [lindex $curve 0] * $value}]
        set minus [expr {[change $exact $axis $level] - 2.0 * $target}]
        dict set currents ${axis}_minus $level [with_change $exact ${axis}_minus $level $minus]
    }

    set figures {}
    set point 0
    foreach shift $::points {
        incr point
        lappend figures [list shift_p$point $shift] \
            [list i_unit_p$point [format %.10e [expr {1e-7 * [unit $curve $shift]}]]]
    }
    foreach kind {x y bowl} {
        lappend figures [list gradient_$kind [dict get $::values $kind]]
    }
    dict for {case form} $::cases {
        for {set level 0} {$level <= 8} {incr level} {
            lappend figures [list i_${case}_$level [format %.10e [dict get $currents $case $level]]]
        }
    }

    set lines [list $::header "" "Circuit: * tiars gradient deck, filled in by measure/gradient.tcl" ""]
    foreach figure $figures {
        lassign $figure figure value
        if {$figure eq [dict get $options drop]} {
            continue
        }
        if {[dict exists [dict get $options set] $figure]} {
            set value [dict get [dict get $options set] $figure]
        }
        if {$figure eq [dict get $options garble]} {
            set value 1.2.5e-07
        }
        if {[string match shift_* $figure] || [string match i_* $figure]} {
            lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" "No. of Data Rows : 1"
        }
        lassign [dict get $options before] target line
        if {$figure eq $target} {
            lappend lines $line
        }
        lappend lines "$figure = $value"
    }
    if {[dict get $options extra] ne ""} {
        lappend lines [dict get $options extra]
    }
    lappend lines "Note: Simulation executed from .control section "

    set file [open [file join $::folder gradient_$name.txt] w]
    puts $file [join $lines \n]
    close $file
}

# The DAC map with one site left off its third row
proc write_ragged {name} {
    set rows [map_rows $::map]
    lset rows 2 [lrange [lindex $rows 2] 0 end-1]
    set file [open [file join $::folder gradient_$name.map] w]
    puts $file "# Written by tests/cases/gradient_cases.tcl; edit the generator, not this file."
    foreach row $rows {
        puts $file [join $row " "]
    }
    close $file
}

# ==============================================================================
# Cases
# ==============================================================================

write_case exact
write_case curved        curve {-4.0 20.0}

write_case past_high     scale {y 5 1.0201}
write_case inside_high   scale {y 5 1.0199}
write_case past_low      scale {x 3 0.9799}
write_case inside_low    scale {x 3 0.9801}

write_case worst_early   scale {x 1 1.03 bowl 8 0.975}
write_case worst_late    scale {x 1 0.975 bowl 8 1.03}

# With this curvature the minus sense of level 8 along x carries a large
# even part, so the lever moves past 2 % while each level stays inside.
write_case lever_past    curve {-4.0 30.0} lever {x 8 -2.01}
write_case lever_inside  curve {-4.0 30.0} lever {x 8 -1.99}

write_case missing       drop i_y_4
write_case repeated      extra "i_x_2 = 3.9900000000e-07"
write_case garbled       garble i_bowl_3
write_case zero          set {i_x_0 0}
write_case negative      set {i_none_6 -6.4000000000e-06}
write_case unit_zero     set {i_unit_p3 0}
write_case no_point      drop shift_p4
write_case moved_point   set {shift_p2 -0.015}
write_case fallback      before {i_x_3 "Note: Transient op started"}
write_case zero_gradient set {gradient_y 0}

write_ragged ragged
