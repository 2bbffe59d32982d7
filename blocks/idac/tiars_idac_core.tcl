# ------------------------------------------------------------------------------
# tiars_idac_core.tcl    DAC unit array inside its tap rings
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root blocks idac segments.tcl]

# Built in build/idac beside the array. The tap cells' use lines keep the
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

# n-well tap ring on the array's edge, so that its well joins the array's,
# then the p-tap ring around it
set band $ring::band
set outer [expr {2 * $band}]
tiler::guard_ring [expr {-$band}] [expr {-$band}] [expr {$width + $band}] [expr {$height + $band}] \
    tiars_ntap_seg tiars_ntap_corner NT
tiler::guard_ring [expr {-$outer}] [expr {-$outer}] [expr {$width + $outer}] [expr {$height + $outer}] \
    tiars_ptap_seg tiars_ptap_corner PT

# The array's metal 3 VDD line runs on to both sides of the n-well ring and
# drops to its metal 1 there, so that the ring and the array share VDD in
# metal and not through the well.
lassign $idac::vdd_line y1 y2
set middle_y [expr {($y1 + $y2) / 2.0}]
lassign [ring::tap_span [expr {-$band}]] low high
paint::rect metal3 $low $y1 [expr {$width - $low}] $y2
foreach x [list $low [expr {$width - $high}]] {
    set middle [expr {$x + $ring::tap / 2.0}]
    paint::rect metal1 $x $y1 [expr {$x + $ring::tap}] $y2
    paint::rect metal2 $x $y1 [expr {$x + $ring::tap}] $y2
    paint::rect via1 [expr {$middle - 0.13}] [expr {$middle_y - 0.13}] [expr {$middle + 0.13}] [expr {$middle_y + 0.13}]
    paint::rect via2 [expr {$middle - 0.14}] [expr {$middle_y - 0.14}] [expr {$middle + 0.14}] [expr {$middle_y + 0.14}]
}
paint::pin VDD metal1 $low $y1 $high $y2 1

# VSS on the p-tap ring's metal 1
lassign [ring::tap_span [expr {-$outer}]] low high
paint::rect metal1 $low $y1 $high $y2
paint::pin VSS metal1 $low $y1 $high $y2 2
