# ------------------------------------------------------------------------------
# tiars_idac.tcl    DAC top cell: core, decoder strip and pins
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root blocks idac segments.tcl]
source [file join $root blocks idac decoder.tcl]

addpath ../mag
load tiars_idac -silent

# bounding box of a placed instance (um)
proc instance_box {name} {
    select cell $name
    set box [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $box
}

# ==============================================================================
# Core and decoder
# ==============================================================================

box values 0 0 0 0
getcell tiars_idac_core child 0 0 parent 0 0
identify core
select clear
lassign [instance_box core] - edge

# The decoder's upper edge abuts the core's lower edge, so that each gate
# line column meets its core pin.
box values 0 0 0 0
getcell tiars_idac_decoder child 0 0 parent 0 0
identify decoder
select clear
lassign [instance_box decoder] - - - decoder_top
select cell decoder
delete
select clear
set shift [paint::units [expr {$edge - $decoder_top}]]
box values 0 0 0 0
getcell tiars_idac_decoder child 0 0 parent 0 ${shift}i
identify decoder
select clear
lassign [instance_box decoder] - bottom - top
if {abs($top - $edge) > 1e-9} {
    error "tiars_idac: the decoder ends at $top um, not at the core's edge $edge um"
}

# ==============================================================================
# Joins and pins
# ==============================================================================

# gate lines, across the abutment
foreach net {G0 G1 G2 G3 G4 G5 G6 G7 G8} {
    lassign [straps::join_span 0 [idac::pin_column $net]] x1 x2
    paint::rect metal4 $x1 [expr {$edge - $straps::width}] $x2 [expr {$edge + $straps::width}]
}

# The core's supply and analog pins run down over the decoder to the block
# edge. VDD and VSS land on the decoder's supply drops on the way.
set number 1
foreach {net pin} {VDD VDD VSS VSS VBP IREF OUT OUT} {
    lassign [straps::join_span 0 [idac::pin_column $net]] x1 x2
    paint::rect metal4 $x1 $bottom $x2 [expr {$edge + $straps::width}]
    paint::pin $pin metal4 $x1 $bottom $x2 [expr {$bottom + $straps::width}] $number
    incr number
}

# decoder inputs, labelled on their own columns at the block edge
foreach pin $decoder::inputs {
    lassign [decoder::input_span $pin] x1 x2
    paint::rect metal4 $x1 $bottom $x2 [expr {$bottom + $straps::width}]
    paint::pin $pin metal4 $x1 $bottom $x2 [expr {$bottom + $straps::width}] $number
    incr number
}
