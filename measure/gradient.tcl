#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gradient.tcl    DAC levels under threshold gradients, against the map
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. montecarlo montecarlo.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] .. tcl array_checks.tcl]
source [file join [file dirname [info script]] .. tcl segment_map.tcl]
source [file join [file dirname [info script]] .. tcl unit_site.tcl]
source [file join [file dirname [info script]] .. blocks idac segments.tcl]

namespace eval gradient {
    variable usage "usage: tclsh measure/gradient.tcl netlist EXTRACTED LAYOUT OUTPUT | run NETLIST FOLDER | compare MAP LOG"

    # gradients of the run: V/um along x and y, V/um^2 for the bowl
    variable gradients {x 4e-4 y 1e-4 bowl 1e-6}

    # the deck's cases: gradient and sense
    variable cases {none {none 0} x {x 1} y {y 1} x_minus {x -1} y_minus {y -1} bowl {bowl 1}}

    # the lone unit's gate shifts in V, in the deck's order
    variable shifts {-0.02 -0.01 0 0.01 0.02}

    # each level's change must lie within this share of the map's
    variable tolerance 2.0

    variable unit       tiars_unit_cs
    variable copy       tiars_unit_shift
    variable mirror_l   20
    variable gates      {tiars_nand2 tiars_nor2}
    variable init       {"set ng_nomodcheck" "set norefvalue" "set ngbehavior=hsa"}
}

# ==============================================================================
# Bench netlist
# ==============================================================================

# The text of a file
proc gradient::slurp {path} {
    if {![file readable $path]} {
        error "gradient: no file $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# Centre of every unit site of the array layout, in um from the array centre,
# as a dict from instance name to {x y}
proc gradient::places {layout} {
    variable unit
    set scale [dict get [array_check::read $layout] scale]
    set step [expr {$scale * 0.005}]
    set centres [dict create]
    foreach instance [array_check::instances $layout] {
        lassign $instance name cell x1 y1 x2 y2
        if {$cell eq $unit} {
            if {[dict exists $centres $name]} {
                error "gradient: $layout uses instance $name twice"
            }
            dict set centres $name [list [expr {($x1 + $x2) * $step / 2.0}] [expr {($y1 + $y2) * $step / 2.0}]]
        }
    }
    if {[dict size $centres] == 0} {
        error "gradient: $layout holds no $unit"
    }
    set xs {}
    set ys {}
    dict for {name centre} $centres {
        lappend xs [lindex $centre 0]
        lappend ys [lindex $centre 1]
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set middle_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set middle_y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    set places [dict create]
    dict for {name centre} $centres {
        lassign $centre x y
        dict set places $name [list [expr {$x - $middle_x}] [expr {$y - $middle_y}]]
    }
    return $places
}

# The bench copy of the unit: its two mirror gates move from VBP to a node
# that one polynomial source holds at VBP plus the unit's shift. With three
# controlled sources in series instead, source stepping failed at every
# operating point after the first of a run, and the transient fallback
# settled near ten times the level.
proc gradient::unit_copy {text} {
    variable unit
    variable copy
    variable mirror_l
    if {![regexp -line "^\\.subckt $unit (VDD VBP VBC G OUT)\\s*\$" $text -> ports]} {
        error "gradient: the netlist has no subcircuit $unit with ports VDD VBP VBC G OUT"
    }
    set lines [list ".subckt $copy $ports px=0 py=0 r2=0"]
    set inside 0
    set moved 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp "^\\.subckt $unit " $line]
            continue
        }
        if {[regexp {^\.ends} $line]} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words 2] eq "VBP" && "l=$mirror_l" in $words} {
            set line [join [lreplace $words 2 2 vbp_shifted]]
            incr moved
        }
        lappend lines $line
    }
    if {$moved != 2} {
        error "gradient: $unit has $moved mirror devices with their gates on VBP, 2 expected"
    }
    lappend lines "eshift vbp_shifted 0 poly(4) VBP 0 gx 0 gy 0 gb 0 0 1 {px} {py} {r2}"
    lappend lines ".ends"
    return [join $lines \n]
}

# The node between the two series devices of each two-input gate floats on
# leakage while both are off, and with the high-Vt pfets Newton cannot
# settle it, so each gets the 10 TOhm tie to VSS that the code include
# gives the flat netlists.
proc gradient::stack_ties {text} {
    variable gates
    set lines {}
    set gate {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] in $gates} {
            set gate [lindex $words 1]
            set ports [lrange $words 2 end]
            set inner {}
        } elseif {$gate ne "" && [regexp {^\.ends} $line]} {
            if {[llength $inner] != 1} {
                error "gradient: $gate has the inner nodes {$inner}, one expected"
            }
            lappend lines "Rstack [lindex $inner 0] VSS 1e13"
            set gate {}
        } elseif {$gate ne "" && [string match X* [lindex $words 0]]} {
            foreach node [lrange $words 1 4] {
                if {$node ni $ports && $node ni $inner} {
                    lappend inner $node
                }
            }
        }
        lappend lines $line
    }
    foreach gate $gates {
        if {![regexp -line "^\\.subckt $gate " $text]} {
            error "gradient: the netlist has no subcircuit $gate"
        }
    }
    return [join $lines \n]
}

# The hierarchical extraction with every unit of the array replaced by the
# bench copy at its place
proc gradient::netlist {extracted layout output} {
    variable unit
    variable copy
    set places [places $layout]
    set text [stack_ties [slurp $extracted]]
    set copied [unit_copy $text]
    set found [dict create]
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words end] eq $unit} {
            set name [string range [lindex $words 0] 1 end]
            if {![dict exists $places $name]} {
                error "gradient: instance $name of the netlist is not a site of $layout"
            }
            if {[dict exists $found $name]} {
                error "gradient: instance $name is in the netlist twice"
            }
            dict set found $name 1
            lassign [dict get $places $name] x y
            set line [format "%s px=%.4f py=%.4f r2=%.4f" [join [lreplace $words end end $copy]] $x $y [expr {$x * $x + $y * $y}]]
        }
        lappend lines $line
    }
    if {[dict size $found] != [dict size $places]} {
        error "gradient: the netlist places [dict size $found] of the [dict size $places] units of $layout"
    }
    file mkdir [file dirname $output]
    set file [open $output w]
    puts $file "* Written by measure/gradient.tcl from $extracted and $layout"
    puts $file [join $lines \n]
    puts $file $copied
    close $file
    return "[dict size $found] units placed"
}

# ==============================================================================
# Run
# ==============================================================================

proc gradient::run {netlist folder} {
    variable gradients
    variable init
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {![file readable $netlist]} {
        error "gradient: no netlist $netlist"
    }
    set deck [mc::fill [file join $root benches idac gradient.sp] [list \
        @LIBRARY@ [kit::library] \
        @DAC@ [file normalize $netlist] \
        @CODE@ [file join $root benches idac code.inc] \
        @GX@ [dict get $gradients x] \
        @GY@ [dict get $gradients y] \
        @GB@ [dict get $gradients bowl]]]
    kit::run_decks [list $folder] [list $deck] $init
    return "log in [file join $folder run.log]"
}

# ==============================================================================
# Figures
# ==============================================================================

# Sites of each segment from the map, as a dict from segment to a list of
# {x y} in um from the array centre
proc gradient::map_places {path} {
    set grid [segment_map::parse $path $idac::segments]
    set rows [dict get $grid sites]
    set count [llength $rows]
    set columns [llength [lindex $rows 0]]
    set segments [dict create]
    set row 0
    foreach line $rows {
        set column 0
        foreach name $line {
            dict lappend segments $name [list \
                [expr {($column - ($columns - 1) / 2.0) * $unit_site::width}] \
                [expr {($row - ($count - 1) / 2.0) * $unit_site::height}]]
            incr column
        }
        incr row
    }
    return $segments
}

# The lone unit's current over its gate shift, normalised to no shift, as
# {shifts ratios}
proc gradient::curve {shifts currents} {
    set middle [lsearch -exact -real $shifts 0]
    if {$middle < 0} {
        error "gradient: the unit's curve has no point at zero shift"
    }
    set base [lindex $currents $middle]
    if {$base <= 0} {
        error "gradient: the lone unit carries [expr {$base * 1e9}] nA at zero shift"
    }
    list $shifts [lmap current $currents {expr {$current / $base}}]
}

# The curve at one shift, by the polynomial through every point
proc gradient::evaluate {curve shift} {
    lassign $curve shifts ratios
    set sum 0.0
    foreach xi $shifts yi $ratios {
        set term $yi
        foreach xj $shifts {
            if {$xj != $xi} {
                set term [expr {$term * ($shift - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Shift in V of a unit at {x y} under one gradient
proc gradient::shift {case value place} {
    lassign $place x y
    switch -- $case {
        x    { return [expr {$value * $x}] }
        y    { return [expr {$value * $y}] }
        bowl { return [expr {$value * ($x * $x + $y * $y)}] }
    }
    error "gradient: no gradient named $case"
}

# Mean normalised current of a list of places under a gradient, with VBP
# moved by offset in gate terms
proc gradient::mean_current {curve case value places offset} {
    set sum 0.0
    foreach place $places {
        set sum [expr {$sum + [evaluate $curve [expr {[shift $case $value $place] + $offset}]]}]
    }
    return [expr {$sum / [llength $places]}]
}

# The VBP move, in gate terms, that keeps the reference units' mean current
# at its value with no gradient (secant steps to 1e-12 V)
proc gradient::reference_offset {curve case value places} {
    set low -0.01
    set high 0.01
    set f_low [expr {[mean_current $curve $case $value $places $low] - 1.0}]
    set f_high [expr {[mean_current $curve $case $value $places $high] - 1.0}]
    for {set step 0} {$step < 60} {incr step} {
        set next [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        set low $high
        set f_low $f_high
        set high $next
        set f_high [expr {[mean_current $curve $case $value $places $high] - 1.0}]
        if {abs($high - $low) < 1e-12} {
            return $high
        }
    }
    error "gradient: the reference offset under $case did not settle in 60 steps"
}

# Predicted ratio change in % of levels 1 to 8 against level 0 under one
# gradient, from the map's places and the unit's curve
proc gradient::predicted {segments curve case value} {
    foreach segment {R S0 S1 S2 S3 S4 S5 S6 S7 S8} {
        if {![dict exists $segments $segment]} {
            error "gradient: the map has no segment $segment"
        }
    }
    set offset [reference_offset $curve $case $value [dict get $segments R]]
    set places {}
    set changes [dict create]
    for {set level 0} {$level <= 8} {incr level} {
        lappend places {*}[dict get $segments S$level]
        set mean [mean_current $curve $case $value $places $offset]
        if {$level == 0} {
            set base $mean
            dict set changes 0 [expr {($mean - 1.0) * 100.0}]
        } else {
            dict set changes $level [expr {($mean / $base - 1.0) * 100.0}]
        }
    }
    return $changes
}

# Simulated change in % of each case against none: level 0's own current,
# and the ratio of each level 1 to 8 to level 0
proc gradient::simulated {currents case} {
    set changes [dict create]
    set base_none [dict get $currents none 0]
    set base_case [dict get $currents $case 0]
    dict set changes 0 [expr {($base_case / $base_none - 1.0) * 100.0}]
    for {set level 1} {$level <= 8} {incr level} {
        set none [expr {[dict get $currents none $level] / $base_none}]
        set moved [expr {[dict get $currents $case $level] / $base_case}]
        dict set changes $level [expr {($moved / $none - 1.0) * 100.0}]
    }
    return $changes
}

# Gradients, unit curve and level currents from the run's log
proc gradient::read_log {path} {
    variable shifts
    variable cases
    if {![file isfile $path]} {
        return [list {} {} {} {} [list "no file $path"]]
    }
    lassign [spec::read_figures $path gradient {x y bowl} gradient "of the gradient bench" 0] gradients failures
    set points {}
    for {set point 1} {$point <= [llength $shifts]} {incr point} {
        lappend points p$point
    }
    lassign [spec::read_figures $path shift $points "shift point" "of the gradient bench" 0] read more
    lappend failures {*}$more
    set found_shifts {}
    foreach point $points expected $shifts {
        if {[dict exists $read $point]} {
            set value [dict get $read $point]
            if {$value != $expected} {
                lappend failures "shift_$point = $value V, $expected V expected"
            }
            lappend found_shifts $value
        }
    }
    # one read of the unit's and the levels' currents, so that a transient
    # fallback is named at the reading that follows it
    set names [lmap point $points {string cat unit_ $point}]
    foreach case [dict keys $cases] {
        for {set level 0} {$level <= 8} {incr level} {
            lappend names ${case}_$level
        }
    }
    lassign [spec::read_figures $path i $names reading "of the gradient bench"] read more
    lappend failures {*}$more
    if {[llength $failures]} {
        return [list {} {} {} {} $failures]
    }
    set currents [dict create]
    foreach case [dict keys $cases] {
        for {set level 0} {$level <= 8} {incr level} {
            set value [dict get $read ${case}_$level]
            if {$value <= 0} {
                lappend failures [format "i_%s_%d is %g A, so no ratio can be taken" $case $level $value]
            }
            dict set currents $case $level $value
        }
    }
    set unit_currents [lmap point $points {dict get $read unit_$point}]
    return [list $gradients $found_shifts $unit_currents $currents $failures]
}

# Gap in % of a simulated change from the map's. A change that the map puts
# at zero by symmetry is held instead to the largest change of its gradient.
proc gradient::gap {simulated map largest} {
    if {abs($map) < 1e-6 * $largest} {
        return [expr {($simulated - $map) / $largest * 100.0}]
    }
    expr {($simulated / $map - 1.0) * 100.0}
}

# The map's lever in um of each level 1 to 8 on one axis: the centroid of
# its units less that of S0
proc gradient::levers {segments axis} {
    set index [expr {$axis eq "x" ? 0 : 1}]
    set origin [lindex [dict get $segments S0] 0 $index]
    set places {}
    set levers [dict create]
    for {set level 0} {$level <= 8} {incr level} {
        lappend places {*}[dict get $segments S$level]
        if {$level > 0} {
            set sum 0.0
            foreach place $places {
                set sum [expr {$sum + [lindex $place $index]}]
            }
            dict set levers $level [expr {$sum / [llength $places] - $origin}]
        }
    }
    return $levers
}

# The table of simulated against predicted changes, and each level's
# sensitivity and lever from the odd part of the two senses. Returns
# {code text}.
proc gradient::compare {map log} {
    variable tolerance
    variable cases
    if {[catch {map_places $map} segments]} {
        return [list 1 $segments]
    }
    lassign [read_log $log] gradients shifts units currents failures
    if {[llength $failures]} {
        return [spec::failed gradient $failures]
    }
    if {[catch {curve $shifts $units} curve]} {
        return [list 1 $curve]
    }
    set slope [expr {([evaluate $curve 1e-4] - [evaluate $curve -1e-4]) / 2e-4}]
    set lines [list [format "unit slope %+.5f per V at no shift" $slope]]
    set misses {}
    set worst_gap 0.0
    set worst_at ""
    set changes [dict create]
    dict for {case form} $cases {
        if {$case eq "none"} {
            continue
        }
        lassign $form kind sense
        set value [expr {$sense * [dict get $gradients $kind]}]
        if {$value == 0} {
            return [list 1 "gradient: the $kind gradient is zero, so nothing is compared"]
        }
        if {[catch {predicted $segments $curve $kind $value} predicted]} {
            return [list 1 $predicted]
        }
        set simulated [simulated $currents $case]
        dict set changes $case $simulated
        set largest 0.0
        dict for {level change} $predicted {
            set largest [expr {max($largest, abs($change))}]
        }
        for {set level 0} {$level <= 8} {incr level} {
            set sim [dict get $simulated $level]
            set map [dict get $predicted $level]
            set gap [gap $sim $map $largest]
            lappend lines [format "%-7s level %d simulated %+.5f %% map %+.5f %% gap %+.3f %%" $case $level $sim $map $gap]
            if {$worst_at eq "" || abs($gap) > abs($worst_gap)} {
                set worst_gap $gap
                set worst_at "$case level $level"
            }
            if {abs($gap) > $tolerance} {
                lappend misses [format "%s level %d is %+.3f %% off the map (limit %g %%)" $case $level $gap $tolerance]
            }
        }
    }
    foreach axis {x y} {
        set value [dict get $gradients $axis]
        set levers [levers $segments $axis]
        for {set level 1} {$level <= 8} {incr level} {
            set odd [expr {([dict get $changes $axis $level] - [dict get $changes ${axis}_minus $level]) / 2.0}]
            set lever [expr {$odd / (100.0 * $slope * $value)}]
            set map [dict get $levers $level]
            set gap [expr {($lever / $map - 1.0) * 100.0}]
            lappend lines [format "lever %s level %d sensitivity %+.7f %%/(uV/um) lever %+.3f um map %+.3f um gap %+.3f %%" \
                $axis $level [expr {$odd / ($value * 1e6)}] $lever $map $gap]
            if {abs($gap) > $tolerance} {
                lappend misses [format "the %s lever of level %d is %+.3f %% off the map (limit %g %%)" $axis $level $gap $tolerance]
            }
        }
    }
    lappend lines [format "worst gap %+.3f %% at %s" $worst_gap $worst_at]
    if {[llength $misses]} {
        lappend lines "gradient check failed: [join $misses {; }]"
        return [list 1 [join $lines \n]]
    }
    return [list 0 [join $lines \n]]
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv command]
    if {$command eq "netlist" && [llength $arguments] == 3} {
        set code [catch {gradient::netlist {*}$arguments} text]
    } elseif {$command eq "run" && [llength $arguments] == 2} {
        set code [catch {gradient::run {*}$arguments} text]
    } elseif {$command eq "compare" && [llength $arguments] == 2} {
        lassign [gradient::compare {*}$arguments] code text
    } else {
        puts stderr $gradient::usage
        exit 2
    }
    puts $text
    exit [expr {$code ? 1 : 0}]
}
