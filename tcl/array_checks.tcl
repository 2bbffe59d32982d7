# ------------------------------------------------------------------------------
# array_checks.tcl    centroid and dummy ring checks on a built array
# ------------------------------------------------------------------------------

namespace eval array_check {
    variable dummy  D
    variable border B
}

# ==============================================================================
# Layout reader
# ==============================================================================

# The instances of a Magic .mag file, each as {name cell x1 y1 x2 y2} in the
# file's own units. Any line that is not understood fails the read, so a
# damaged file can never pass as a smaller array.
proc array_check::instances {path} {
    if {![file exists $path]} {
        error "layout $path does not exist"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "layout $path is not a Magic file"
    }

    set found {}
    set use {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -inline -all {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "use"} {
            if {[llength $words] != 3} {
                error "layout $path line $number: a use line needs a cell and an instance name"
            }
            lappend found {*}[finish $use $path]
            set use [dict create cell [lindex $words 1] name [lindex $words 2] line $number]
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
        lappend found {*}[finish $use $path]
        set use {}
        switch -regexp -- $line {
            {^#}                                 {}
            {^tech \S+$}                         {}
            {^magscale [0-9]+ [0-9]+$}           {}
            {^timestamp -?[0-9]+$}               {}
            {^<< [a-z0-9_]+ >>$}                 {}
            {^rect( -?[0-9]+){4}$}               {}
            {^[rf]label }                        {}
            {^port [0-9]+ [a-z]+$}               {}
            {^string \S+}                        {}
            default {
                error "layout $path line $number: '$line' is not understood"
            }
        }
    }
    lappend found {*}[finish $use $path]
    if {[lindex $lines end] ne "<< end >>"} {
        error "layout $path does not end with << end >>, so it may be cut short"
    }
    return $found
}

# One instance from its use block, placed by its transform
proc array_check::finish {use path} {
    if {$use eq ""} {
        return {}
    }
    foreach key {transform box} {
        if {![dict exists $use $key]} {
            error "layout $path line [dict get $use line]: instance [dict get $use name] has no $key"
        }
    }
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use box] x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    return [list [list [dict get $use name] [dict get $use cell] \
        [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]]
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
# Centroid
# ==============================================================================

# Each segment's centroid must lie within one site pitch of the array
# centroid in x and in y. A core site is named SEGMENT_rROW_cCOLUMN, with D
# for an in-array dummy, and a border site B_SIDE_INDEX. The array centroid
# is the mean of every core site. Sums are kept in whole file units, doubled
# for the site centres, so that a segment exactly one pitch off passes.
# Returns the report; fails with it when a segment is off.
proc array_check::centroid {path segments} {
    variable dummy
    variable border

    if {[llength $segments] == 0} {
        error "no segments given"
    }
    set instances [instances $path]
    lassign [pitch $instances] width height

    array set count {"" 0}
    array set sum {,x 0 ,y 0}
    foreach instance $instances {
        lassign $instance name cell x1 y1 x2 y2
        if {[regexp "^${border}_\[SNWE\]_\[0-9\]+\$" $name]} {
            continue
        }
        if {![regexp {^(.+)_r[0-9]+_c[0-9]+$} $name -> segment]} {
            error "instance $name is neither a core site nor a border site"
        }
        if {$segment ne $dummy && $segment ni $segments} {
            error "instance $name belongs to no expected segment"
        }
        foreach group [list "" $segment] {
            incr count($group)
            incr sum($group,x) [expr {$x1 + $x2}]
            incr sum($group,y) [expr {$y1 + $y2}]
        }
    }

    set report [list [format "%-8s %6s %10s %10s" segment units "x offset" "y offset"]]
    set failures {}
    set worst {}
    foreach segment $segments {
        if {![info exists count($segment)]} {
            error "segment $segment has no site in $path"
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
                lappend failures "centroid check failed: $segment lies [offset [expr {abs($value)}]] site pitches from the array centroid in $axis (limit 1)"
            }
            if {$worst eq "" || abs($value) > [lindex $worst 1]} {
                set worst [list $segment [expr {abs($value)}] $axis]
            }
        }
        lappend report [format "%-8s %6d %10s %10s" $segment $n {*}[lmap value $offsets {offset $value}]]
    }
    lassign $worst segment value axis
    lappend report "worst: $segment at [offset $value] site pitches in $axis"
    if {[llength $failures] > 0} {
        error [join [concat $report $failures] \n]
    }
    lappend report "centroid: every segment lies within one site pitch of the array centroid"
    return [join $report \n]
}

# ==============================================================================
# Dummy ring
# ==============================================================================

# The outermost row and column on every side must be whole, each site
# holding exactly one instance of the dummy cell. Every instance must sit on
# the site grid of the array's bounding box.
proc array_check::dummy_ring {path dummy_cell} {
    set instances [instances $path]
    lassign [pitch $instances] width height

    set left   [lindex [lsort -integer -index 2 $instances] 0 2]
    set bottom [lindex [lsort -integer -index 3 $instances] 0 3]
    set right  [lindex [lsort -integer -index 4 $instances] end 4]
    set top    [lindex [lsort -integer -index 5 $instances] end 5]
    foreach instance $instances {
        lassign $instance name cell x1 y1
        if {($x1 - $left) % $width || ($y1 - $bottom) % $height} {
            error "instance $name is off the site grid"
        }
        set key [expr {($x1 - $left) / $width}],[expr {($y1 - $bottom) / $height}]
        if {[info exists site($key)]} {
            error "instances $site($key) and $name share site $key"
        }
        set site($key) $name
        set kind($key) $cell
    }
    set columns [expr {($right - $left) / $width}]
    set rows    [expr {($top - $bottom) / $height}]
    if {$columns < 3 || $rows < 3} {
        error "a $columns x $rows array has no sites inside its border"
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

# ==============================================================================
# Command line
# ==============================================================================

# tclsh tcl/array_checks.tcl centroid LAYOUT SEGMENT ...
# tclsh tcl/array_checks.tcl dummy_ring LAYOUT DUMMY_CELL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv check path]
    if {$check eq "centroid" && [llength $arguments] > 0} {
        set code [catch {array_check::centroid $path $arguments} message]
    } elseif {$check eq "dummy_ring" && [llength $arguments] == 1} {
        set code [catch {array_check::dummy_ring $path [lindex $arguments 0]} message]
    } else {
        puts stderr "usage: tclsh tcl/array_checks.tcl centroid LAYOUT SEGMENT ... | dummy_ring LAYOUT DUMMY_CELL"
        exit 2
    }
    if {$code} {
        set label "[string map {_ { }} $check] check failed"
        if {![string match "$label*" $message]} {
            set message "$label: $message"
        }
        puts $message
        exit 1
    }
    puts $message
}
