# ------------------------------------------------------------------------------
# ring_rule.tcl    tap ring joints built for sign-off, outside CI
# ------------------------------------------------------------------------------
# From the project root, after make builds the four tap cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc studies/ring_rule.tcl
# then: signoff run studies/ring_rule.toml --only drc

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl ring.tcl]

namespace eval ring_study {
    variable root $::root
    variable cells [file join $root build mag]
    variable folder [file join $root build study]

    # name, side length (um), segment offsets by hand or empty for ring::offsets
    variable cases {
        abut     0      {}
        lap0p5   0.005  {}
        lap0p255 0.49   {}
        lap0p005 0.995  {}
        lap0     1.00   {}
        two      1.005  {}
        three    2.50   {}
        joint0p5 1.50   {0 0.5}
    }

    # tap kind: segment, corner, pin
    variable kinds {
        n {tiars_ntap_seg tiars_ntap_corner VDD}
        p {tiars_ptap_seg tiars_ptap_corner VSS}
    }
}

# ==============================================================================
# Placement
# ==============================================================================

# One step of a ring: a bottom side and a side up (or down) from its right
# corner, with a corner at each end of each side. The free arms of the end
# corners point away from the step, because an arm that faces the other side
# across a short side breaks the tap and n-well spacing, which a closed ring
# around a real box never does.
proc ring_study::build {name kind length offsets direction} {
    variable kinds
    variable folder
    lassign [dict get $kinds $kind] segment corner pin
    set band  $::ring::band
    set pitch $::ring::segment
    if {$offsets eq ""} {
        set offsets [ring::offsets $length]
    }
    set far [expr {$band + $length}]

    load $name -silent
    if {$direction eq "up"} {
        ring::place $corner v $band $band 0 0
        ring::place $corner h $band $band $far 0
        ring::place $corner v $band $band $far $far
        set rise $band
    } else {
        ring::place $corner 0   $band $band 0 0
        ring::place $corner 180 $band $band $far 0
        ring::place $corner 0   $band $band $far [expr {-$far}]
        set rise [expr {-$length}]
    }
    foreach offset $offsets {
        ring::place $segment 0  $pitch $band [expr {$band + $offset}] 0
        ring::place $segment 90 $pitch $band $far [expr {$rise + $offset}]
    }

    lassign [ring::tap_span] low high
    paint::rect metal1 $low $low $high $high
    paint::pin $pin metal1 $low $low $high $high 1
    save [file join $folder $name]

    set file [open [file join $folder $name.spice] w]
    puts $file "* $name: tap ring step $direction, sides of $length um, segments at $offsets\n"
    puts $file ".subckt $name $pin\n.ends"
    close $file
    return [list $name $direction $length $offsets]
}

# ==============================================================================
# Build
# ==============================================================================

drc off
foreach {kind names} $ring_study::kinds {
    foreach cell [lrange $names 0 1] {
        if {![file exists [file join $ring_study::cells $cell.mag]]} {
            puts stderr "ring_study: build/mag/$cell.mag is missing; run make build/mag/$cell.mag"
            exit 1
        }
    }
}
addpath $ring_study::cells
file mkdir $ring_study::folder
cd $ring_study::folder

foreach {kind names} $ring_study::kinds {
    foreach {case length offsets} $ring_study::cases {
        foreach direction {up down} {
            set name tiars_ring_${kind}_${case}_$direction
            set built [ring_study::build $name $kind $length $offsets $direction]
            puts "ring_study: built [join $built {, }]"
        }
    }
}
quit -noprompt
