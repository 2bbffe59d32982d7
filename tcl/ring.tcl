# ------------------------------------------------------------------------------
# ring.tcl    tap ring cells and segment placement
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

namespace eval ring {
    namespace import ::paint::*

    # um; enclosure is the n-well margin around an n+ tap
    variable band      0.84
    variable segment   1.00
    variable tap       0.48
    variable contact   0.17
    variable enclosure 0.18

    # grid units per um, and the longest side taken (um)
    variable scale     200
    variable longest   10000

    # tap layer, contact layer, pin, well
    variable kinds {
        n {nsubdiff nsubdiffcont VDD nwell}
        p {psubdiff psubdiffcont VSS {}}
    }
}

# ==============================================================================
# Placement along a side
# ==============================================================================

# A plain decimal number, as the tilers take for um
proc ring::number {value} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value
}

# Start offsets (um) of the segments on a side of length L between two
# corners, measured from the inner edge of the first corner. The first offset
# is negative when the first segment laps over that corner.
proc ring::offsets {length} {
    variable scale
    variable segment
    variable longest

    if {![number $length]} {
        error "ring: side length '$length' is not a number"
    }
    if {$length < 0} {
        error "ring: side length $length um is negative"
    }
    if {$length > $longest} {
        error "ring: side length $length um is longer than $longest um"
    }
    set units [expr {round($length * $scale)}]
    if {abs($units - $length * $scale) > 1e-6} {
        error "ring: side length $length um is off the 0.005 um grid"
    }

    set pitch [expr {round($segment * $scale)}]
    set count [expr {($units + $pitch - 1) / $pitch}]
    if {$count == 0} {
        return {}
    }

    # spread the excess over the count + 1 joints, larger shares first
    set excess [expr {$count * $pitch - $units}]
    set share  [expr {$excess / ($count + 1)}]
    set extra  [expr {$excess % ($count + 1)}]

    set offsets {}
    set end 0
    for {set joint 0} {$joint < $count} {incr joint} {
        set lap [expr {$share + ($joint < $extra ? 1 : 0)}]
        set start [expr {$end - $lap}]
        lappend offsets [format %.3f [expr {$start / double($scale)}]]
        set end [expr {$start + $pitch}]
    }
    return $offsets
}

# ==============================================================================
# Cells
# ==============================================================================

# Lower and upper edge (um) of the tap across a band that starts at edge
proc ring::tap_span {{edge 0}} {
    variable band
    variable tap
    set low [expr {$edge + ($band - $tap) / 2.0}]
    list $low [expr {$low + $tap}]
}

proc ring::kind {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "ring: tap kind '$kind' is not n or p"
    }
    return [dict get $kinds $kind]
}

# Segment, drawn horizontal: the tap runs the whole length.
proc ring::segment {kind} {
    variable enclosure
    variable band
    variable segment
    variable contact
    lassign [ring::kind $kind] tap_layer contact_layer pin well

    lassign [tap_span] low high
    set cut_x [expr {($segment - $contact) / 2.0}]
    set cut_y [expr {($band - $contact) / 2.0}]

    # The well runs 0.18 um past both ends, to enclose the tap of a lone
    # segment. In a ring it falls on the neighbours' own well.
    if {$well ne ""} {
        rect $well [expr {-$enclosure}] 0 [expr {$segment + $enclosure}] $band
    }
    foreach layer [list $tap_layer locali metal1] {
        rect $layer 0 $low $segment $high
    }
    foreach layer [list $contact_layer viali] {
        rect $layer $cut_x $cut_y [expr {$cut_x + $contact}] [expr {$cut_y + $contact}]
    }
    pin $pin metal1 0 $low $segment $high 1
}

# Corner, drawn for the lower left of a ring: the tap runs from a square in
# the middle out to the right and top edges, where the segments join. A tap
# square alone leaves a gap under 0.27 um to a segment that laps over the
# corner by less than 0.18 um. The tiler flips the corner for the other three.
proc ring::corner {kind} {
    variable enclosure
    variable band
    variable contact
    lassign [ring::kind $kind] tap_layer contact_layer pin well

    lassign [tap_span] low high
    set cut   [expr {($band - $contact) / 2.0}]
    set reach [expr {$band + $enclosure}]

    # well past the two joined edges, as in the segment
    if {$well ne ""} {
        rect $well 0 0 $reach $band
        rect $well 0 0 $band $reach
    }
    foreach layer [list $tap_layer locali metal1] {
        rect $layer $low $low $band $high
        rect $layer $low $low $high $band
    }
    foreach layer [list $contact_layer viali] {
        rect $layer $cut $cut [expr {$cut + $contact}] [expr {$cut + $contact}]
    }
    pin $pin metal1 $low $low $high $high 1
}

# ==============================================================================
# Placement in Magic
# ==============================================================================

# Places a cell so that its outline, width x height um from the origin in its
# own frame, lands with its lower left corner at x y (um) after the Magic
# orientation. The outline leaves out the n-well that a tap cell draws past
# its joined edges, which the cell's bounding box would hold.
proc ring::place {cell orientation width height x y} {
    switch -- $orientation {
        0       { set origin [list $x $y] }
        h       { set origin [list [expr {$x + $width}] $y] }
        v       { set origin [list $x [expr {$y + $height}]] }
        180     { set origin [list [expr {$x + $width}] [expr {$y + $height}]] }
        90      { set origin [list $x [expr {$y + $width}]] }
        270     { set origin [list [expr {$x + $height}] $y] }
        default { error "ring: orientation $orientation not handled" }
    }
    lassign $origin origin_x origin_y
    getcell $cell $orientation child 0 0 parent \
        [paint::units $origin_x]i [paint::units $origin_y]i
}
