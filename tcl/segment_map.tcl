# ------------------------------------------------------------------------------
# segment_map.tcl    read and check a segment map
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] text.tcl]

namespace eval segment_map {
    variable dummy D
}

# Reads a map file against the expected units per segment (a dict). Returns
# a dict with rows, columns and sites, where sites lists the rows from the
# bottom of the array up, because the file shows the top row first.
proc segment_map::parse {path expected} {
    variable dummy

    if {![file exists $path]} {
        error "segment map: $path does not exist"
    }
    if {[dict size $expected] == 0} {
        error "segment map: no segments are expected"
    }
    dict for {name count} $expected {
        if {$name eq $dummy} {
            error "segment map: $dummy names the in-array dummy and cannot be a segment"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "segment map: segment $name expects '$count' units"
        }
    }

    set lines {}
    foreach entry [text::lines $path #] {
        lassign $entry number line
        lappend lines [list $number [regexp -inline -all {\S+} $line]]
    }
    if {[llength $lines] == 0} {
        error "segment map: $path holds no rows"
    }

    set columns [llength [lindex $lines 0 1]]
    set found {}
    set rows {}
    foreach entry $lines {
        lassign $entry number line
        if {[llength $line] != $columns} {
            error "segment map: $path line $number has [llength $line] sites, the first row has $columns"
        }
        foreach name $line {
            if {$name ne $dummy && ![dict exists $expected $name]} {
                error "segment map: $path line $number names an unknown segment '$name'"
            }
            dict incr found $name
        }
        set rows [linsert $rows 0 $line]
    }

    set wrong {}
    dict for {name count} $expected {
        set have [expr {[dict exists $found $name] ? [dict get $found $name] : 0}]
        if {$have != $count} {
            lappend wrong "$name has $have units, $count expected"
        }
    }
    if {[llength $wrong] > 0} {
        error "segment map: $path: [join $wrong {; }]"
    }

    return [dict create rows [llength $rows] columns $columns sites $rows]
}
