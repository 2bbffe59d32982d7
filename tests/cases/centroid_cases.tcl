# ------------------------------------------------------------------------------
# centroid_cases.tcl    writes the DAC map copies with unit exchanges
# ------------------------------------------------------------------------------
# Rows count from the bottom of the array and columns from the left. Each
# exchange names the two sites it swaps, so a change to the DAC's map that
# moves one of them stops the run instead of writing a different case. Run
# it with tclsh from any folder after a change.

set here [file dirname [file normalize [info script]]]
set source [file join $here .. .. blocks idac segments.map]

# DAC map, bottom row first
set file [open $source r]
set rows {}
foreach line [split [read $file] \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        set rows [linsert $rows 0 [regexp -inline -all {\S+} $line]]
    }
}
close $file

# Each exchange is {segment row column other row column}
proc write_case {name notes exchanges} {
    global here rows
    set sites $rows
    foreach exchange $exchanges {
        lassign $exchange first first_row first_column second second_row second_column
        foreach {segment row column} [list $first $first_row $first_column $second $second_row $second_column] {
            set found [lindex $sites $row $column]
            if {$found ne $segment} {
                error "$name: row $row, column $column holds $found, not $segment"
            }
        }
        lset sites $first_row $first_column $second
        lset sites $second_row $second_column $first
    }

    set lines [list "# Written by tests/cases/centroid_cases.tcl; edit the generator, not this file." \
        "# The first line is the top row of the array and column 0 is at the left."]
    foreach note $notes {
        lappend lines "# $note"
    }
    foreach row [lreverse $sites] {
        lappend lines [string trimright [join [lmap site $row {format %-2s $site}]]]
    }
    set file [open [file join $here $name.map] w]
    puts $file [join $lines \n]
    close $file
}

# S4 lifted
write_case centroid_s4_lift {
    "The DAC's map with one exchange. S4's unit at row 0, column 7 swaps with"
    "the S7 unit at row 7 in the same column (rows from the bottom), which"
    "moves S4 up by 7/8 = 0.875 site pitch and S7 down by 7/64."
} {
    {S4 0 7 S7 7 7}
}

# Level 4 lever
write_case centroid_lever {
    "The DAC's map with three exchanges, each in one column (rows from the"
    "bottom). S2 row 5 swaps with S8 row 6 in column 27 (S2 up 1/2 pitch),"
    "S3 row 2 with S7 row 5 in column 20 (S3 up 3/4) and S4 row 0 with S7"
    "row 7 in column 7 (S4 up 7/8). Level 4 then sits 11/16 pitch above the"
    "array centroid and its lever over S0 grows from 0.5 to 1.1875 pitch."
} {
    {S2 5 27 S8 6 27}
    {S3 2 20 S7 5 20}
    {S4 0 7  S7 7 7}
}
