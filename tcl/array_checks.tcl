# ------------------------------------------------------------------------------
# array_checks.tcl    centroid, dummy ring and guard ring layout checks
# ------------------------------------------------------------------------------

namespace eval array_check {
    variable gate_pin G

    # words of the centroid report: an array of segments, or a pair of devices
    variable centroid_words {
        array {label "centroid check failed" group segment groups segments unit unit units units
               pitch "site pitch" pitches "site pitches" centre "array centroid" done centroid}
        pair  {label "pair centroid check failed" group device groups devices unit finger units fingers
               pitch "finger pitch" pitches "finger pitches" centre "pair centroid" done "pair centroid"}
    }

    # tap kind: diffusion layers, tap contact
    variable taps {
        n {{nsubdiff nsubdiffcont} nsubdiffcont}
        p {{psubdiff psubdiffcont} psubdiffcont}
    }
}

# ==============================================================================
# Layout reader
# ==============================================================================

# A Magic .mag file as a dict: scale (internal units of 0.005 um per file
# unit), layers (layer name to a list of {x1 y1 x2 y2}) and uses (one dict per
# instance: cell, name, path, line, transform, box). Any line that is not
# understood fails the read, so a damaged file can never pass as a smaller
# layout.
proc array_check::read {path} {
    if {![file exists $path]} {
        error "layout $path does not exist"
    }
    set file [open $path r]
    set text [::read $file]
    close $file

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "layout $path is not a Magic file"
    }

    set scale 2
    set layers [dict create]
    set layer ""
    set uses {}
    set use {}
    set folders [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -inline -all {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "use"} {
            if {[llength $words] ni {3 4}} {
                error "layout $path line $number: a use line needs a cell and an instance name"
            }
            lappend uses {*}[finish $use $path]
            # Magic names a cell's folder on its first use only.
            lassign [lrange $words 1 3] cell name folder
            if {$folder ne ""} {
                dict set folders $cell $folder
            } elseif {[dict exists $folders $cell]} {
                set folder [dict get $folders $cell]
            }
            set use [dict create cell $cell name $name path $folder line $number]
            continue
        }
        if {$use ne "" && $key in {timestamp transform box}} {
            set values [lrange $words 1 end]
            set count [expr {$key eq "transform" ? 6 : ($key eq "box" ? 4 : 1)}]
            if {[llength $values] != $count || [llength [lsearch -all -not -regexp $values {^-?[0-9]+$}]] > 0} {
                error "layout $path line $number: '$line' is not a $key line"
            }
            dict set use $key $values
            continue
        }
        lappend uses {*}[finish $use $path]
        set use {}
        switch -regexp -matchvar match -- $line {
            {^#}                                 {}
            {^tech \S+$}                         {}
            {^magscale ([0-9]+) ([0-9]+)$} {
                lassign $match -> numerator denominator
                if {$denominator == 0 || (2 * $numerator) % $denominator} {
                    error "layout $path line $number: magscale $numerator $denominator is not a whole number of grid units"
                }
                set scale [expr {2 * $numerator / $denominator}]
            }
            {^timestamp -?[0-9]+$}               {}
            {^<< ([a-z0-9_]+) >>$} {
                set layer [lindex $match 1]
            }
            {^rect( -?[0-9]+){4}$} {
                if {$layer eq ""} {
                    error "layout $path line $number: a rect before any layer"
                }
                dict lappend layers $layer [lrange $words 1 end]
            }
            {^[rf]label }                        {}
            {^port [0-9]+ [a-z]+$}               {}
            {^string \S+}                        {}
            default {
                error "layout $path line $number: '$line' is not understood"
            }
        }
    }
    lappend uses {*}[finish $use $path]
    if {[lindex $lines end] ne "<< end >>"} {
        error "layout $path does not end with << end >>, so it may be cut short"
    }
    return [dict create scale $scale layers $layers uses $uses]
}

# One use block, checked
proc array_check::finish {use path} {
    if {$use eq ""} {
        return {}
    }
    foreach key {transform box} {
        if {![dict exists $use $key]} {
            error "layout $path line [dict get $use line]: instance [dict get $use name] has no $key"
        }
    }
    return [list $use]
}

# A rectangle {x1 y1 x2 y2} moved by a use's transform, in the same units
proc array_check::transform {matrix rect} {
    lassign $matrix a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

# The instances of a Magic .mag file, each as {name cell x1 y1 x2 y2} in the
# file's own units
proc array_check::instances {path} {
    set found {}
    foreach use [dict get [read $path] uses] {
        lappend found [list [dict get $use name] [dict get $use cell] \
            {*}[transform [dict get $use transform] [dict get $use box]]]
    }
    return $found
}

# The one site size that every instance shares
proc array_check::pitch {instances} {
    set sizes {}
    foreach instance $instances {
        lassign $instance name cell x1 y1 x2 y2
        dict lappend sizes "[expr {$x2 - $x1}] [expr {$y2 - $y1}]" $name
    }
    if {[dict size $sizes] == 0} {
        error "the layout holds no sites"
    }
    if {[dict size $sizes] > 1} {
        set list {}
        dict for {size names} $sizes {
            lappend list "[join $size x] ([lindex $names 0] and [expr {[llength $names] - 1}] more)"
        }
        error "the sites differ in size: [join $list {, }]"
    }
    return [lindex [dict keys $sizes] 0]
}

# Three decimals, or six where three would print a failing offset as 1.000
proc array_check::offset {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    if {abs($value) > 1 && abs($text) == 1} {
        return [format %.6f $value]
    }
    return $text
}

# ==============================================================================
# Extracted netlist
# ==============================================================================

# A netlist that Magic's ext2spice wrote, as a dict of subcircuit name to a
# dict of ports and instances (name to {cell nets}). Continuation lines are
# joined first, and any line inside a subcircuit that is not understood
# fails the read.
proc array_check::netlist {path} {
    if {![file exists $path]} {
        error "netlist $path does not exist"
    }
    set file [open $path r]
    set text [::read $file]
    close $file

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist $path line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set subckts [dict create]
    set name ""
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -inline -all {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq "" || [string index $key 0] eq "*"} {
            continue
        }
        if {$key eq ".subckt"} {
            if {$name ne ""} {
                error "netlist $path line $number: subcircuit $name has no .ends"
            }
            set name [lindex $words 1]
            if {$name eq ""} {
                error "netlist $path line $number: a .subckt line needs a name"
            }
            dict set subckts $name [dict create ports [lrange $words 2 end] instances {}]
            continue
        }
        if {$key eq ".ends"} {
            if {$name eq ""} {
                error "netlist $path line $number: .ends outside a subcircuit"
            }
            set name ""
            continue
        }
        if {$name eq ""} {
            if {[string index $key 0] eq "."} {
                continue
            }
            error "netlist $path line $number: '$line' lies outside a subcircuit"
        }
        switch -glob -- $key {
            x* {
                if {[llength $words] < 3} {
                    error "netlist $path line $number: '$line' is not an instance line"
                }
                set instance [string range [lindex $words 0] 1 end]
                dict set subckts $name instances $instance [list [lindex $words end] [lrange $words 1 end-1]]
            }
            c* - r* - d* - m* - q* - v* {}
            default {
                error "netlist $path line $number: '$line' is not understood"
            }
        }
    }
    if {$name ne ""} {
        error "netlist $path: subcircuit $name has no .ends, so the file may be cut short"
    }
    return $subckts
}

# ==============================================================================
# Centroid
# ==============================================================================

# Each segment's units, found by the net on their gate pin in the netlist
# extracted from the layout, must have their centroid within one site pitch
# of the array centroid in x and in y. Positions come from the layout and
# are matched to the netlist's instances by name; the segment never comes
# from the name. The array centroid is the mean of every site, which is that
# of the core sites while the dummy ring is whole. Sums are kept in whole
# file units, doubled for the site centres, so that a segment exactly one
# pitch off passes. groups is a list of SEGMENT=NET. Returns the report;
# fails with it when a segment is off.
#
# In mode pair the groups are the two devices of a matched pair, the
# reference is the mean of their fingers alone, leaving the dummies out,
# and the two must have as many fingers each.
proc array_check::centroid {path netlist unit groups {mode array}} {
    variable gate_pin
    variable centroid_words

    if {![dict exists $centroid_words $mode]} {
        error "centroid mode '$mode' is not array or pair"
    }
    set words [dict get $centroid_words $mode]
    set label [dict get $words label]
    if {[llength $groups] == 0} {
        error "no [dict get $words groups] given"
    }
    if {$mode eq "pair" && [llength $groups] != 2} {
        error "a pair has two devices, not [llength $groups]"
    }
    set segments {}
    set nets [dict create]
    set groups_by_segment [dict create]
    foreach group $groups {
        if {![regexp {^([^=\s]+)=([^=\s]+)$} $group -> segment net]} {
            error "'$group' is not [string toupper [dict get $words group]]=NET"
        }
        if {$segment in $segments || [dict exists $nets $net]} {
            error "'$group' repeats a [dict get $words group] or a net"
        }
        lappend segments $segment
        dict set nets $net $segment
        dict set groups_by_segment $segment $net
    }

    set instances [instances $path]
    lassign [pitch $instances] width height
    set top [file rootname [file tail $path]]
    set subckts [netlist $netlist]
    foreach cell [list $unit $top] {
        if {![dict exists $subckts $cell]} {
            error "netlist $netlist holds no subcircuit $cell"
        }
    }
    set pin [lsearch -exact [dict get $subckts $unit ports] $gate_pin]
    if {$pin < 0} {
        error "subcircuit $unit in $netlist has no $gate_pin pin"
    }
    set wired [dict get $subckts $top instances]

    array set count {"" 0}
    array set sum {,x 0 ,y 0}
    set failures {}
    set units {}
    foreach instance $instances {
        lassign $instance name cell x1 y1 x2 y2
        set groups_of [expr {$mode eq "array" ? [list ""] : {}}]
        if {$cell eq $unit} {
            lappend units $name
            if {![dict exists $wired $name]} {
                error "[dict get $words unit] $name of the layout is not in $netlist"
            }
            lassign [dict get $wired $name] wired_cell wired_nets
            if {$wired_cell ne $unit || [llength $wired_nets] != [llength [dict get $subckts $unit ports]]} {
                error "instance $name in $netlist is not a $unit with its pins"
            }
            set net [lindex $wired_nets $pin]
            if {[dict exists $nets $net]} {
                if {$mode eq "pair"} {
                    lappend groups_of ""
                }
                lappend groups_of [dict get $nets $net]
            } else {
                lappend failures "$label: [dict get $words unit] $name has its gate on $net, which is no [dict get $words group]'s gate line"
            }
        }
        foreach group $groups_of {
            incr count($group)
            incr sum($group,x) [expr {$x1 + $x2}]
            incr sum($group,y) [expr {$y1 + $y2}]
        }
    }
    dict for {name entry} $wired {
        if {[lindex $entry 0] eq $unit && $name ni $units} {
            error "[dict get $words unit] $name of $netlist is not in the layout"
        }
    }

    set report [list [format "%-8s %6s %10s %10s" [dict get $words group] [dict get $words units] "x offset" "y offset"]]
    set worst {}
    foreach segment $segments {
        if {![info exists count($segment)]} {
            lappend failures "$label: [dict get $words group] $segment has no [dict get $words unit] wired to its gate line [dict get $groups_by_segment $segment]"
            continue
        }
        set n $count($segment)
        set offsets {}
        foreach axis {x y} size [list $width $height] {
            # n * N * 2 * (segment mean - array mean), against n * N * 2 * pitch
            set numerator [expr {$sum($segment,$axis) * $count() - $sum(,$axis) * $n}]
            set limit [expr {2 * $size * $n * $count()}]
            set value [expr {double($numerator) / $limit}]
            lappend offsets $value
            if {abs($numerator) > $limit} {
                lappend failures "$label: $segment lies [offset [expr {abs($value)}]] [dict get $words pitches] from the [dict get $words centre] in $axis (limit 1)"
            }
            if {$worst eq "" || abs($value) > [lindex $worst 1]} {
                set worst [list $segment [expr {abs($value)}] $axis]
            }
        }
        lappend report [format "%-8s %6d %10s %10s" $segment $n {*}[lmap value $offsets {offset $value}]]
    }
    if {$worst ne ""} {
        lassign $worst segment value axis
        lappend report "worst: $segment at [offset $value] [dict get $words pitches] in $axis"
    }
    if {$mode eq "pair" && [info exists count([lindex $segments 0])] && [info exists count([lindex $segments 1])]} {
        lassign $segments first second
        if {$count($first) != $count($second)} {
            lappend failures "$label: $first has $count($first) fingers and $second has $count($second), a pair needs as many of each"
        }
    }
    if {[llength $failures] > 0} {
        error [join [concat $report $failures] \n]
    }
    lappend report "[dict get $words done]: every [dict get $words group]'s [dict get $words units], grouped by the net on their gate, lie within one [dict get $words pitch] of the [dict get $words centre]"
    return [join $report \n]
}

# The centroid check of a matched pair: two devices, DEVICE=NET each, whose
# fingers are instances of the finger cell
proc array_check::pair_centroid {path netlist finger groups} {
    centroid $path $netlist $finger $groups pair
}

# ==============================================================================
# Dummy ring
# ==============================================================================

# The sites of a layout's bounding box: a dict of columns, rows and names
# and cells (COLUMN,ROW to the instance's name and cell, from the lower
# left). Every instance must sit on the site grid, one to a site.
proc array_check::sites {path} {
    set instances [instances $path]
    lassign [pitch $instances] width height

    set left   [lindex [lsort -integer -index 2 $instances] 0 2]
    set bottom [lindex [lsort -integer -index 3 $instances] 0 3]
    set right  [lindex [lsort -integer -index 4 $instances] end 4]
    set top    [lindex [lsort -integer -index 5 $instances] end 5]
    set names [dict create]
    set cells [dict create]
    foreach instance $instances {
        lassign $instance name cell x1 y1
        if {($x1 - $left) % $width || ($y1 - $bottom) % $height} {
            error "instance $name is off the site grid"
        }
        set key [expr {($x1 - $left) / $width}],[expr {($y1 - $bottom) / $height}]
        if {[dict exists $names $key]} {
            error "instances [dict get $names $key] and $name share site $key"
        }
        dict set names $key $name
        dict set cells $key $cell
    }
    dict create columns [expr {($right - $left) / $width}] rows [expr {($top - $bottom) / $height}] \
        names $names cells $cells
}

# The outermost row and column on every side must be whole, each site
# holding exactly one instance of the dummy cell. Every instance must sit on
# the site grid of the array's bounding box.
proc array_check::dummy_ring {path dummy_cell} {
    set grid [sites $path]
    set columns [dict get $grid columns]
    set rows    [dict get $grid rows]
    if {$columns < 3 || $rows < 3} {
        error "a $columns x $rows array has no sites inside its border"
    }
    foreach key [dict keys [dict get $grid names]] {
        set site($key) [dict get $grid names $key]
        set kind($key) [dict get $grid cells $key]
    }

    set ring {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend ring $column,0 $column,[expr {$rows - 1}]
    }
    for {set row 1} {$row < $rows - 1} {incr row} {
        lappend ring 0,$row [expr {$columns - 1}],$row
    }
    set failures {}
    foreach key $ring {
        lassign [split $key ,] column row
        if {![info exists site($key)]} {
            lappend failures "dummy ring check failed: border site column $column, row $row is empty"
        } elseif {$kind($key) ne $dummy_cell} {
            lappend failures "dummy ring check failed: border site column $column, row $row holds $site($key), a $kind($key)"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return "dummy ring: all [llength $ring] border sites of the $columns x $rows array hold $dummy_cell"
}

# Row ends of a matched pair: every site of the layout's bounding box holds
# an instance, and the first and last site of every row hold the dummy
# finger, so that every finger of the pair has a finger on either side.
proc array_check::row_ends {path dummy_cell} {
    set grid [sites $path]
    set columns [dict get $grid columns]
    set rows    [dict get $grid rows]
    if {$columns < 3} {
        error "a row of $columns sites has no finger between its ends"
    }
    set failures {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $grid names $column,$row]} {
                lappend failures "row ends check failed: site column $column, row $row is empty"
            }
        }
        foreach column [list 0 [expr {$columns - 1}]] side {left right} {
            if {![dict exists $grid names $column,$row]} {
                continue
            }
            set cell [dict get $grid cells $column,$row]
            if {$cell ne $dummy_cell} {
                lappend failures "row ends check failed: the $side end of row $row holds [dict get $grid names $column,$row], a $cell"
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return "row ends: both ends of every row of the $rows x $columns sites hold $dummy_cell"
}

# ==============================================================================
# Guard ring
# ==============================================================================

# Cells of a layout's instances, read once each from the instance's own path,
# or from the layout's folder where the use line names none
proc array_check::cell {use folder cache_name} {
    upvar 1 $cache_name cache
    set file [file join $folder [dict get $use path] [dict get $use cell].mag]
    if {![info exists cache($file)]} {
        if {![file exists $file]} {
            error "cell [dict get $use cell] of instance [dict get $use name] is not found at $file"
        }
        set cache($file) [read $file]
    }
    return $cache($file)
}

# A use's transform with its offsets in internal units, from a parent file of
# the given scale
proc array_check::matrix {use scale} {
    lassign [dict get $use transform] a b c d e f
    list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]
}

# Rectangles of some layers of a cell, placed by a use (internal units)
proc array_check::placed {cell layers use scale} {
    set matrix [matrix $use $scale]
    set factor [dict get $cell scale]
    set rects {}
    foreach layer $layers {
        if {![dict exists $cell layers $layer]} {
            continue
        }
        foreach rect [dict get $cell layers $layer] {
            lappend rects [transform $matrix [lmap value $rect {expr {$value * $factor}}]]
        }
    }
    return $rects
}

proc array_check::overlap {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    expr {$a1 < $c2 && $c1 < $a2 && $b1 < $d2 && $d1 < $b2}
}

# Topology of the union of rectangles, row by row between their own edges,
# in runs of shape and of space. Shapes join only along an edge, so runs of
# shape in neighbouring rows join where they overlap, and runs of space join
# where they touch, even at one point. A frame of space one unit wide goes
# round everything. Returns pieces (shapes), openings (spaces enclosed by the
# shapes) and outside (indices of boxes that do not lie wholly in one
# opening).
proc array_check::topology {rects boxes} {
    set xs {}
    set ys {}
    foreach rect [concat $rects $boxes] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set left  [expr {[tcl::mathfunc::min {*}$xs] - 1}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1}]
    set ys [lsort -integer -unique $ys]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set rows [expr {[llength $ys] - 1}]
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }
    for {set j 0} {$j < $rows} {incr j} {
        set spans($j) {}
    }
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            lappend spans($j) [list $x1 $x2]
        }
    }

    # runs of each row: {kind x1 x2 id}, kind 1 for shape and 0 for space
    set count 0
    for {set j 0} {$j < $rows} {incr j} {
        set merged {}
        foreach span [lsort -integer -index 0 $spans($j)] {
            lassign $span x1 x2
            if {[llength $merged] > 0 && $x1 <= [lindex $merged end 1]} {
                if {$x2 > [lindex $merged end 1]} {
                    lset merged end 1 $x2
                }
            } else {
                lappend merged [list $x1 $x2]
            }
        }
        set runs {}
        set edge $left
        foreach span $merged {
            lassign $span x1 x2
            if {$x1 > $edge} {
                lappend runs [list 0 $edge $x1 $count]
                set parent($count) $count
                incr count
            }
            lappend runs [list 1 $x1 $x2 $count]
            set parent($count) $count
            incr count
            set edge $x2
        }
        lappend runs [list 0 $edge $right $count]
        set parent($count) $count
        incr count
        set line($j) $runs
    }

    # join runs of one kind across each pair of neighbouring rows
    for {set j 1} {$j < $rows} {incr j} {
        foreach upper $line($j) {
            lassign $upper kind a1 a2 a
            foreach lower $line([expr {$j - 1}]) {
                lassign $lower other b1 b2 b
                if {$other != $kind} {
                    continue
                }
                if {$kind ? ($a1 < $b2 && $b1 < $a2) : ($a1 <= $b2 && $b1 <= $a2)} {
                    set parent([root parent $a]) [root parent $b]
                }
            }
        }
    }

    set shapes {}
    set spaces {}
    for {set j 0} {$j < $rows} {incr j} {
        foreach run $line($j) {
            lassign $run kind x1 x2 id
            dict set [expr {$kind ? "shapes" : "spaces"}] [root parent $id] 1
        }
    }
    set outside_space [root parent [lindex $line(0) 0 3]]

    set outside {}
    set index 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set seen {}
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            foreach run $line($j) {
                lassign $run kind a1 a2 id
                if {$a1 < $x2 && $x1 < $a2} {
                    dict set seen [expr {$kind ? "shape" : [root parent $id]}] 1
                }
            }
        }
        set marks [dict keys $seen]
        if {[llength $marks] != 1 || [lindex $marks 0] in [list shape $outside_space]} {
            lappend outside $index
        }
        incr index
    }
    return [dict create pieces [dict size $shapes] openings [expr {[dict size $spaces] - 1}] outside $outside]
}

# Union-find root, with the path halved on the way
proc array_check::root {name id} {
    upvar 1 $name parent
    while {$parent($id) != $id} {
        set parent($id) $parent($parent($id))
        set id $parent($id)
    }
    return $id
}

# Each ring of the given tap kinds (n, p) must be one closed loop of tap
# diffusion, li and metal 1, around every instance that is not part of a
# ring, and every piece of it must carry a tap contact under an mcon. A ring
# piece is an instance whose cell draws that kind of tap diffusion itself.
# Returns the report; fails with every finding.
proc array_check::guard_ring {path kinds} {
    variable taps
    if {[llength $kinds] == 0} {
        error "no ring kinds given"
    }
    foreach kind $kinds {
        if {![dict exists $taps $kind] || [llength [lsearch -all -exact $kinds $kind]] > 1} {
            error "ring kind '$kind' is not n or p, or is given twice"
        }
    }
    set layout [read $path]
    set folder [file dirname $path]
    set scale [dict get $layout scale]
    if {[llength [dict get $layout uses]] == 0} {
        error "$path holds no instances"
    }

    set boxes {}
    set names {}
    foreach use [dict get $layout uses] {
        set child [cell $use $folder cache]
        set kind ""

        # A cell with a transistor, such as a tie-down with its own tap, is
        # enclosed by the rings and never a piece of one.
        set devices [lsearch -all -inline -glob [dict keys [dict get $child layers]] *mos*]
        dict for {tap layers} $taps {
            if {[llength $devices] > 0} {
                break
            }
            if {[llength [placed $child [lindex $layers 0] $use $scale]] > 0} {
                if {$kind ne ""} {
                    error "instance [dict get $use name] of [dict get $use cell] draws both n and p taps"
                }
                set kind $tap
            }
        }
        if {$kind eq ""} {
            lappend boxes [transform [matrix $use $scale] [lmap value [dict get $use box] {expr {$value * $scale}}]]
            lappend names [dict get $use name]
            continue
        }
        if {[llength [dict get $child uses]] > 0} {
            error "ring piece [dict get $use name] of [dict get $use cell] holds instances of its own, which are not read"
        }
        dict lappend pieces $kind [list $use $child]
    }

    set report [list [format "%-5s %7s %13s %7s" ring pieces "tap contacts" mcons]]
    set failures {}
    foreach kind $kinds {
        if {![info exists pieces] || ![dict exists $pieces $kind]} {
            lappend failures "$path holds no $kind ring"
            continue
        }
        lassign [dict get $taps $kind] diffusion contact
        set groups [dict create \
            "tap diffusion" $diffusion \
            li              [list locali viali $contact] \
            "metal 1"       {metal1 viali via1}]
        set shapes [dict create]
        set contacts 0
        set mcons 0
        foreach piece [dict get $pieces $kind] {
            lassign $piece use child
            set cuts [placed $child $contact $use $scale]
            set tops [placed $child viali $use $scale]
            set stacked 0
            foreach cut $cuts {
                foreach top $tops {
                    if {[overlap $cut $top]} {
                        incr stacked
                        break
                    }
                }
            }
            incr contacts [llength $cuts]
            incr mcons $stacked
            set name "[dict get $use name] ([dict get $use cell])"
            if {[llength $cuts] == 0} {
                lappend failures "$kind ring piece $name carries no tap contact"
            } elseif {$stacked == 0} {
                lappend failures "$kind ring piece $name has no mcon on its tap contact"
            }
            dict for {group layers} $groups {
                dict lappend shapes $group {*}[placed $child $layers $use $scale]
            }
        }
        dict for {group rects} $shapes {
            set found [topology $rects $boxes]
            set count [dict get $found pieces]
            set openings [dict get $found openings]
            if {$count > 1} {
                lappend failures "the $kind ring's $group falls into $count separate pieces"
            } elseif {$openings == 0} {
                lappend failures "the $kind ring's $group encloses nothing, so the ring is open"
            } elseif {$openings > 1} {
                lappend failures "the $kind ring's $group encloses $openings separate openings, not one"
            } else {
                foreach index [dict get $found outside] {
                    lappend failures "instance [lindex $names $index] is not inside the $kind ring's $group"
                }
            }
        }
        lappend report [format "%-5s %7d %13d %7d" $kind [llength [dict get $pieces $kind]] $contacts $mcons]
    }
    if {[llength $failures] > 0} {
        error [join [concat $report [lmap failure $failures {string cat "guard ring check failed: " $failure}]] \n]
    }
    lappend report "guard ring: each ring is one closed loop of tap diffusion, li and metal 1 around [llength $boxes] instances, and every piece carries a tap contact under an mcon"
    return [join $report \n]
}

# ==============================================================================
# Command line
# ==============================================================================

# tclsh tcl/array_checks.tcl centroid LAYOUT NETLIST UNIT_CELL SEGMENT=NET ...
# tclsh tcl/array_checks.tcl dummy_ring LAYOUT DUMMY_CELL
# tclsh tcl/array_checks.tcl guard_ring LAYOUT KIND ...
# tclsh tcl/array_checks.tcl pair_centroid LAYOUT NETLIST FINGER_CELL A=NET B=NET
# tclsh tcl/array_checks.tcl row_ends LAYOUT DUMMY_CELL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv check path]
    if {$check eq "centroid" && [llength $arguments] > 2} {
        set code [catch {array_check::centroid $path {*}[lrange $arguments 0 1] [lrange $arguments 2 end]} message]
    } elseif {$check eq "pair_centroid" && [llength $arguments] > 2} {
        set code [catch {array_check::pair_centroid $path {*}[lrange $arguments 0 1] [lrange $arguments 2 end]} message]
    } elseif {$check eq "dummy_ring" && [llength $arguments] == 1} {
        set code [catch {array_check::dummy_ring $path [lindex $arguments 0]} message]
    } elseif {$check eq "row_ends" && [llength $arguments] == 1} {
        set code [catch {array_check::row_ends $path [lindex $arguments 0]} message]
    } elseif {$check eq "guard_ring" && [llength $arguments] > 0} {
        set code [catch {array_check::guard_ring $path $arguments} message]
    } else {
        puts stderr "usage: tclsh tcl/array_checks.tcl centroid LAYOUT NETLIST UNIT_CELL SEGMENT=NET ... | dummy_ring LAYOUT DUMMY_CELL | guard_ring LAYOUT KIND ... | pair_centroid LAYOUT NETLIST FINGER_CELL A=NET B=NET | row_ends LAYOUT DUMMY_CELL"
        exit 2
    }
    if {$code} {
        set label "[string map {_ { }} $check] check failed"
        if {![string match "*$label*" $message]} {
            set message "$label: $message"
        }
        puts $message
        exit 1
    }
    puts $message
}
