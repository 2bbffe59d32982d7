# ------------------------------------------------------------------------------
# tiars_idac_decoder.tcl    thermometer decoder row and its channel
# ------------------------------------------------------------------------------

set root $env(TIARS_ROOT)
source [file join $root tcl gates.tcl]
source [file join $root tcl channel.tcl]
source [file join $root tcl ring.tcl]
source [file join $root tcl straps.tcl]
source [file join $root blocks idac segments.tcl]
source [file join $root blocks idac decoder.tcl]

addpath ../mag
load tiars_idac_decoder -silent

gates::check $gates::cells
set row     $decoder::row
set inputs  $decoder::inputs
set outputs $decoder::outputs

# ==============================================================================
# Floorplan
# ==============================================================================

# Input columns on metal 4 at the left, then the row. The gate line columns
# and the supply drops sit where the core's metal 4 joins of the same nets
# come down, so the top cell joins them with straight metal 4.
proc join_x {net} {
    lassign [straps::join_span 0 [idac::pin_column $net]] x1 x2
    expr {($x1 + $x2) / 2.0}
}

set row_x $decoder::row_x
set vss_x [join_x VSS]
set vdd_x [join_x VDD]

# The VDD drop's metal 2 pad sits on the upper rail, which the pins' metal 2
# lines cross, so no pin may lie within this of it (um).
set clearance 0.46

# ==============================================================================
# Gates
# ==============================================================================

lassign $gates::pin_y pin_y1 pin_y2
set pin_y [expr {($pin_y1 + $pin_y2) / 2.0}]
set points {}
set risers {}
set x $row_x
foreach {name kind pins} $row {
    set width [dict get $gates::cells $kind width]
    foreach {pin pin_x} [dict get $gates::cells $kind pins] {
        if {abs($x + $pin_x - $vdd_x) < $clearance} {
            set x [expr {$vdd_x + $clearance - $pin_x}]
        }
    }
    ring::place $kind 0 $width $gates::height $x 0
    identify $name
    select clear
    dict for {pin net} $pins {
        set pin_x [expr {$x + [dict get $gates::cells $kind pins $pin]}]
        dict lappend points $net $pin_x
        lappend risers $net $pin_x
    }
    set x [expr {$x + $width}]
}
set row_end [expr {max($x, $vss_x + 0.50, $vdd_x + 0.50)}]

# ==============================================================================
# Supplies
# ==============================================================================

# The rails and well run on under the supply drops, each a via stack from
# its rail up to a metal 4 pad that the core's join lands on.
lassign $gates::vss_rail vss_y1 vss_y2
lassign $gates::vdd_rail vdd_y1 vdd_y2
lassign $gates::well well_y1 well_y2
paint::rect metal1 $row_x $vss_y1 $row_end $vss_y2
paint::rect metal1 $row_x $vdd_y1 $row_end $vdd_y2
paint::rect nwell  $row_x $well_y1 $row_end $well_y2
foreach {net drop_x y1 y2} [list VSS $vss_x $vss_y1 $vss_y2 VDD $vdd_x $vdd_y1 $vdd_y2] {
    set middle_y [expr {($y1 + $y2) / 2.0}]
    foreach {layer half_x half_y} {metal2 0.17 0.19 metal3 0.17 0.36 metal4 0.17 0.36} {
        paint::rect $layer [expr {$drop_x - $half_x}] [expr {$middle_y - $half_y}] [expr {$drop_x + $half_x}] [expr {$middle_y + $half_y}]
    }
    foreach {layer half} {via1 0.13 via2 0.14 via3 0.16} {
        paint::rect $layer [expr {$drop_x - $half}] [expr {$middle_y - $half}] [expr {$drop_x + $half}] [expr {$middle_y + $half}]
    }
}
paint::pin VDD metal1 $row_x $vdd_y1 [expr {$row_x + 0.50}] $vdd_y2 [expr {[llength $inputs] + [llength $outputs] + 1}]
paint::pin VSS metal1 $row_x $vss_y1 [expr {$row_x + 0.50}] $vss_y2 [expr {[llength $inputs] + [llength $outputs] + 2}]

# The input pins reach the cell's lower edge, which the gates and the VSS
# drop may extend.
select top cell
set bottom [expr {min(0, [lindex [box values] 1] / 200.0)}]
select clear

# ==============================================================================
# Channel
# ==============================================================================

foreach net $inputs {
    lassign [decoder::input_span $net] x1 x2
    dict lappend points $net [expr {($x1 + $x2) / 2.0}]
}
foreach net $outputs {
    dict lappend points $net [join_x $net]
}
set tracks [channel::tracks $points]
set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
puts "tiars_idac_decoder: [dict size $tracks] nets on $count tracks"
set base [expr {$gates::height + 0.50}]
lassign [channel::track $base [expr {$count - 1}]] - top_track
set top [expr {$top_track + 0.40}]

channel::paint_tracks $points $tracks $base
foreach {net pin_x} $risers {
    channel::riser $pin_x $pin_y {*}[channel::track $base [dict get $tracks $net]]
}
set index 0
foreach net $inputs {
    lassign [decoder::input_span $net] x1 x2
    lassign [channel::track $base [dict get $tracks $net]] y1 y2
    channel::column [expr {($x1 + $x2) / 2.0}] $y1 $y2 $bottom
    paint::pin $net metal4 $x1 $bottom $x2 [expr {$bottom + $channel::column}] [expr {$index + 1}]
    incr index
}
foreach net $outputs {
    set column_x [join_x $net]
    lassign [channel::track $base [dict get $tracks $net]] y1 y2
    channel::column $column_x $y1 $y2 $top
    paint::pin $net metal4 [expr {$column_x - 0.17}] [expr {$top - $channel::column}] [expr {$column_x + 0.17}] $top [expr {$index + 1}]
    incr index
}
