# ------------------------------------------------------------------------------
# write_lef.tcl    LEF abstract of the DAC top cell
# ------------------------------------------------------------------------------

# Run by Magic in the folder of tiars_idac.mag, with TIARS_LEF the output.
set cell tiars_idac

proc fail {message} {
    puts stderr "write_lef: $message"
    exit 1
}

if {![info exists env(TIARS_LEF)] || $env(TIARS_LEF) eq ""} {
    fail "TIARS_LEF names no output file"
}
set lef $env(TIARS_LEF)

# Magic loads a name it cannot find as a new empty cell, and writes a LEF
# of 0.005 um square for it without a word.
if {![file isfile $cell.mag]} {
    fail "no $cell.mag in [pwd]"
}

drc off
addpath ../mag
if {[catch {load $cell -silent} message]} {
    fail "$cell: $message"
}
select top cell

# ports in index order
set ports {}
set index [port first]
while {$index != -1} {
    lappend ports [port $index name]
    set index [port $index next]
}
if {[llength $ports] == 0} {
    fail "$cell has no port"
}

# The pins keep their metal 4 and every other shape is covered by
# obstructions over the whole cell.
file delete -force $lef
if {[catch {lef write $lef -hide} message]} {
    fail $message
}
if {![file isfile $lef]} {
    fail "Magic wrote no $lef"
}

# every port a pin on metal 4 alone
set file [open $lef r]
set text [read $file]
close $file
foreach port $ports {
    set start [string first "\n  PIN $port\n" $text]
    set end [string first "\n  END $port\n" $text]
    if {$start < 0 || $end < $start} {
        file delete -force $lef
        fail "port $port of $cell is no PIN of the LEF"
    }
    set layers [lsort -unique [regexp -all -inline {LAYER \S+} [string range $text $start $end]]]
    if {$layers ne [list "LAYER met4"]} {
        file delete -force $lef
        fail "pin $port lies on [expr {$layers eq {} ? {no layer} : [join $layers {, }]}], not on met4 alone"
    }
}
if {[regexp -all {\n  PIN } $text] != [llength $ports]} {
    file delete -force $lef
    fail "the LEF holds [regexp -all {\n  PIN } $text] pins for the [llength $ports] ports of $cell"
}
puts "write_lef: $lef with [llength $ports] pins on met4"
quit -noprompt
