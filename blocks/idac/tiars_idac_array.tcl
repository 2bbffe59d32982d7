# ------------------------------------------------------------------------------
# tiars_idac_array.tcl    DAC unit array with its dummy border
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl tilers.tcl]
source [file join $root tcl unit_site.tcl]
source [file join $root blocks idac segments.tcl]

set map blocks/idac/segments.map
if {[info exists env(TIARS_MAP)]} {
    set map $env(TIARS_MAP)
}

load tiars_idac_array -silent
lassign [tiler::cc_array [file join $root $map] $idac::segments tiars_unit_cs tiars_unit_dummy \
    $unit_site::width $unit_site::height] rows columns
tiler::dummy_border tiars_unit_dummy

# Every column's VDD stripes abut. A metal 3 line across the bottom border
# row joins the columns, so that no unit reaches VDD through the well alone.
set index [lsearch -exact $unit_site::stripes VDD]
lassign [lrange $unit_site::stripes $index+1 $index+2] x1 x2
set last [expr {($columns + 1) * $unit_site::width}]
lassign $idac::vdd_line y1 y2
paint::rect metal3 [expr {$x1 - 0.03}] $y1 [expr {$last + $x2 + 0.03}] $y2
for {set column 0} {$column < $columns + 2} {incr column} {
    set x [expr {$column * $unit_site::width}]
    paint::rect via2 [expr {$x + $x1}] [expr {$y1 + 0.03}] [expr {$x + $x2}] [expr {$y2 - 0.03}]
}
paint::pin VDD metal3 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2 1
