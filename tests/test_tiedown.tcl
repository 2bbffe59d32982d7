# ------------------------------------------------------------------------------
# test_tiedown.tcl    antenna tie-down cell
# ------------------------------------------------------------------------------

source [file join $::root tcl tiedown.tcl]
source [file join $::root tcl array_checks.tcl]

set ::tiedown_text [generated tiars_tiedown]

proc tiedown_layout {} {
    set path [file join $::root build tests generate_tiars_tiedown tiars_tiedown.mag]
    array_check::read $path
}

# um of a rect in a layout of the given scale
proc tiedown_um {rect scale} {
    lmap value $rect {expr {$value * $scale / 200.0}}
}

test tiedown_view_is_committed {
    set file [open [file join $::root cells tiars_tiedown.mag] r]
    set committed [read $file]
    close $file
    expect {$committed eq $::tiedown_text} "cells/tiars_tiedown.mag differs from its generator's output"
}

# The well fills the outline that the strip tiler steps by
test tiedown_outline {
    set layout [tiedown_layout]
    set scale [dict get $layout scale]
    set wells [dict get $layout layers nwell]
    expect {[llength $wells] == 1} $wells
    expect {[tiedown_um [lindex $wells 0] $scale] eq "0.0 0.0 $tiedown::width $tiedown::height"} $wells
}

# The pins sit where tcl/tiedown.tcl says, so the tiler's stubs land on them
test tiedown_pins {
    set text $::tiedown_text
    set scale [dict get [tiedown_layout] scale]
    expect {[regexp -line {^rlabel metal2 (\S+) (\S+) (\S+) (\S+) \S+ D$} $text -> x1 y1 x2 y2]} $text
    expect {[tiedown_um [list $x1 $y1 $x2 $y2] $scale] eq [lmap value $tiedown::pad {expr {double($value)}}]}
    expect {[regexp -line {^rlabel metal1 \S+ (\S+) \S+ (\S+) \S+ VDD$} $text -> y1 y2]} $text
    expect {[tiedown_um [list $y1 $y2] $scale] eq [lmap value $tiedown::rail {expr {double($value)}}]}
}

# One off pfet of W 0.42 um and L 0.5 um with gate and source on VDD
test tiedown_schematic {
    set file [open [file join $::root cells tiars_tiedown.spice] r]
    set text [read $file]
    close $file
    expect {[string match "*\n.subckt tiars_tiedown D VDD\n*" $text]}
    expect {[regexp -line {^XM\s+D\s+VDD\s+VDD\s+VDD\s+sky130_fd_pr__pfet_01v8\s+w=0.42\s+l=0.5$} $text]} $text
}
