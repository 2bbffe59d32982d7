# ------------------------------------------------------------------------------
# tiars_idac_core.tcl    DAC array with tie-downs, tap rings and pins
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root blocks idac segments.tcl]

# Built in build/idac beside the array. The leaf cells' use lines keep the
# relative path, so that the layout reads the same from a copy of the project.
addpath ../mag
load tiars_idac_core -silent

# array at the origin
box values 0 0 0 0
getcell tiars_idac_array child 0 0 parent 0 0
identify array
lassign [box values] x1 y1 x2 y2
select clear
if {"$x1 $y1" ne "0 0"} {
    error "tiars_idac_array does not start at its origin ($x1 $y1)"
}
set width  [expr {$x2 / 200.0}]
set height [expr {$y2 / 200.0}]
set rows   [expr {$idac::rows + 2}]
set plan   [idac::plan]
set lines  $idac::lines
set band   $ring::band
set outer  [expr {2 * $band}]

# ==============================================================================
# Tie-downs
# ==============================================================================

# The strip's width is known before the ring, so its rails can be run on to
# the n-well ring's metal 1.
set inner [expr {$width + [straps::strip $plan]}]
lassign [ring::tap_span $inner] low high
tiler::tiedowns tiars_tiedown $plan $width 0 $rows $unit_site::height $high

# ==============================================================================
# Guard rings
# ==============================================================================

# n-well tap ring on the array's and strip's edge, so that the wells join,
# then the p-tap ring around it
tiler::guard_ring [expr {-$band}] [expr {-$band}] [expr {$inner + $band}] [expr {$height + $band}] \
    tiars_ntap_seg tiars_ntap_corner NT
tiler::guard_ring [expr {-$outer}] [expr {-$outer}] [expr {$inner + $outer}] [expr {$height + $outer}] \
    tiars_ptap_seg tiars_ptap_corner PT

# The bottom row's first VDD line runs on to both sides of the n-well ring
# and drops to its metal 1 there, so that the ring and the array share VDD
# in metal and not through the well.
lassign [straps::line [lsearch -exact $lines VDD]] y1 y2
set middle_y [expr {($y1 + $y2) / 2.0}]
lassign [ring::tap_span [expr {-$band}]] low high
paint::rect metal3 $low $y1 [expr {$inner - $low}] $y2
foreach x [list $low [expr {$inner - $high}]] {
    set middle [expr {$x + $ring::tap / 2.0}]
    paint::rect metal1 $x $y1 [expr {$x + $ring::tap}] $y2
    paint::rect metal2 $x $y1 [expr {$x + $ring::tap}] $y2
    paint::rect via1 [expr {$middle - 0.13}] [expr {$middle_y - 0.13}] [expr {$middle + 0.13}] [expr {$middle_y + 0.13}]
    paint::rect via2 [expr {$middle - 0.14}] [expr {$middle_y - 0.14}] [expr {$middle + 0.14}] [expr {$middle_y + 0.14}]
}

# ==============================================================================
# Pins
# ==============================================================================

# Each pin's metal 4 join runs down across both rings to the core's lower
# edge. VBC stops short and meets VBP there, so that a filter can be put
# between them later without touching the array. VSS also drops to the
# p-tap ring's metal 1.
set edge [expr {-$outer}]
set pins {VDD VDD VSS VSS OUT OUT VBP IREF G0 G0 G1 G1 G2 G2 G3 G3 G4 G4 G5 G5 G6 G6 G7 G7 G8 G8}
set number 1
foreach {net pin} $pins {
    lassign [straps::join_span 0 [idac::pin_column $net]] x1 x2
    paint::rect metal4 $x1 $edge $x2 0
    paint::pin $pin metal4 $x1 $edge $x2 [expr {$edge + $straps::width}] $number
    incr number
}

lassign [straps::join_span 0 [idac::pin_column VBC]] x1 x2
lassign [straps::join_span 0 [idac::pin_column VBP]] x3 x4
set bridge [expr {-$band + 0.14}]
paint::rect metal4 $x1 $bridge $x2 0
paint::rect metal4 $x1 $bridge $x4 [expr {$bridge + $straps::width}]

lassign [straps::join_span 0 [idac::pin_column VSS]] x1 x2
lassign [ring::tap_span $edge] low high
set middle_x [expr {($x1 + $x2) / 2.0}]
set middle_y [expr {($low + $high) / 2.0}]
foreach {layer half_y} {metal2 0.19 metal3 0.36} {
    paint::rect $layer [expr {$middle_x - 0.17}] [expr {$middle_y - $half_y}] [expr {$middle_x + 0.17}] [expr {$middle_y + $half_y}]
}
foreach {layer half} {via1 0.13 via2 0.14 via3 0.16} {
    paint::rect $layer [expr {$middle_x - $half}] [expr {$middle_y - $half}] [expr {$middle_x + $half}] [expr {$middle_y + $half}]
}
