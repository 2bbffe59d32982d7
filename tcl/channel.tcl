# ------------------------------------------------------------------------------
# channel.tcl    track assignment and painting of a routing channel
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

namespace eval channel {
    # metal 3 tracks (um)
    variable width 0.34
    variable pitch 0.70

    # A track runs this far past its outermost via, which gives the via2 and
    # via3 cuts at a track's end their enclosure on two adjacent edges, and
    # two nets that share a track keep at least gap between their metal 3 (um).
    variable overhang 0.20
    variable gap      0.30

    # metal 2 risers from the pins and metal 4 columns (um)
    variable riser  0.28
    variable column 0.34
}

proc channel::number {value} {
    expr {[string is double -strict $value] && $value eq [string trim $value]}
}

# x span (um) of a net's metal 3 over its points
proc channel::span {points} {
    variable overhang
    set sorted [lsort -real $points]
    list [expr {[lindex $sorted 0] - $overhang}] [expr {[lindex $sorted end] + $overhang}]
}

# Track of each net, numbered from 0 at the bottom. points is a dict of
# net -> the x (um) of every via that the net's track carries. Nets are
# packed from the left, each onto the lowest track that is free for it.
proc channel::tracks {points} {
    variable gap
    if {[catch {dict size $points}] || [dict size $points] == 0} {
        error "channel: no nets to route"
    }
    set spans {}
    dict for {net xs} $points {
        if {[llength $xs] < 2} {
            error "channel: net $net has [llength $xs] point, and a track needs two"
        }
        foreach x $xs {
            if {![number $x]} {
                error "channel: net $net has a point '$x' that is not a number"
            }
        }
        if {[llength [lsort -unique -real $xs]] != [llength $xs]} {
            error "channel: net $net has two points at one x"
        }
        lappend spans [list $net {*}[span $xs]]
    }

    set ends {}
    set assigned {}
    foreach item [lsort -real -index 1 [lsort -dictionary -index 0 $spans]] {
        lassign $item net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $gap > $x1 + 1e-9} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        dict set assigned $net $track
    }
    return $assigned
}

# y span (um) of a track in a channel whose lowest track starts at base
proc channel::track {base index} {
    variable width
    variable pitch
    set y1 [expr {$base + $index * $pitch}]
    list $y1 [expr {$y1 + $width}]
}

# ==============================================================================
# Painting
# ==============================================================================

# Metal 3 track of each net over its points
proc channel::paint_tracks {points tracks base} {
    dict for {net xs} $points {
        lassign [span $xs] x1 x2
        lassign [track $base [dict get $tracks $net]] y1 y2
        paint::rect metal3 $x1 $y1 $x2 $y2
    }
}

# Metal 2 riser from a via1 centred at (x, y) up to the net's track
proc channel::riser {x y track_y1 track_y2} {
    variable riser
    set half [expr {$riser / 2.0}]
    paint::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint::rect metal2 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$track_y2 + 0.02}]
    paint::rect via2   [expr {$x - $half}] [expr {$track_y1 + 0.03}] [expr {$x + $half}] [expr {$track_y2 - 0.03}]
}

# Metal 4 column centred at x from the net's track to y_end, which may lie
# above or below the track
proc channel::column {x track_y1 track_y2 y_end} {
    variable column
    set half [expr {$column / 2.0}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    if {$y_end > $track_y2} {
        paint::rect metal4 $x1 $track_y1 $x2 $y_end
    } else {
        paint::rect metal4 $x1 $y_end $x2 $track_y2
    }
    paint::rect via3 [expr {$x1 + 0.01}] [expr {$track_y1 + 0.01}] [expr {$x2 - 0.01}] [expr {$track_y2 - 0.01}]
}
