# ------------------------------------------------------------------------------
# pair_pattern.tcl    read and check a matched-pair pattern
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] text.tcl]

namespace eval pair_pattern {
    variable devices {A B}
    variable most_rows 2
}

# Checks a pattern string such as ABBA, ABBAABBA or ABBA/BAAB, whose rows
# are separated by a slash with the top row first. Returns a dict with rows
# (from the bottom up), columns and fingers (of each device).
proc pair_pattern::parse {pattern} {
    variable devices
    variable most_rows

    set pattern [string trim $pattern]
    if {$pattern eq ""} {
        error "pair pattern: the pattern is empty"
    }
    set lines [split $pattern /]
    if {[llength $lines] > $most_rows} {
        error "pair pattern: '$pattern' has [llength $lines] rows, a pair takes one or two"
    }

    set count [dict create]
    foreach device $devices {
        dict set count $device 0
    }
    set number 0
    foreach line $lines {
        incr number
        if {$line eq ""} {
            error "pair pattern: row $number of '$pattern' is empty"
        }
        foreach letter [split $line ""] {
            if {$letter ni $devices} {
                error "pair pattern: row $number of '$pattern' holds '$letter', which is neither A nor B"
            }
            dict incr count $letter
        }
        if {[string length $line] != [string length [lindex $lines 0]]} {
            error "pair pattern: row $number of '$pattern' has [string length $line] fingers, row 1 has [string length [lindex $lines 0]]"
        }
    }
    lassign [dict values $count] a b
    if {$a != $b} {
        error "pair pattern: '$pattern' holds $a A and $b B fingers, a pair needs as many of each"
    }

    set rows {}
    foreach line $lines {
        set rows [linsert $rows 0 [split $line ""]]
    }
    return [dict create rows $rows columns [string length [lindex $lines 0]] fingers $a]
}

# The one pattern line of a file, where # starts a comment line
proc pair_pattern::read {path} {
    if {![file exists $path]} {
        error "pair pattern: $path does not exist"
    }
    set lines [text::lines $path #]
    if {[llength $lines] != 1} {
        error "pair pattern: $path holds [llength $lines] pattern lines, one expected"
    }
    return [lindex $lines 0 1]
}
