# ------------------------------------------------------------------------------
# tiars_pnp_unit.tcl    vertical pnp_05v5 unit layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl paint.tcl]

namespace eval pnp_unit {
    namespace import ::paint::*

    # Everything is square about the centre. Half widths in um.
    variable centre           1.61
    variable emitter          0.34
    variable emitter_cut      0.255
    variable base_inner       0.64
    variable base_outer       0.97
    variable well             1.15
    variable collector_inner  1.28
    variable collector_outer  1.61
}

# four sides of a square ring between two half widths
proc pnp_unit::ring {layer inner outer} {
    variable centre
    set a [expr {$centre - $outer}]
    set b [expr {$centre - $inner}]
    set c [expr {$centre + $inner}]
    set d [expr {$centre + $outer}]
    rect $layer $a $a $d $b
    rect $layer $a $c $d $d
    rect $layer $a $b $b $c
    rect $layer $c $b $d $c
}

# Contact strips along the middle of a ring, one per side. The strips stop
# 0.19 um apart at the corners, the mcon spacing.
proc pnp_unit::ring_contacts {layer inner outer} {
    variable centre
    set middle [expr {($inner + $outer) / 2.0}]
    set side   [expr {$middle - 0.085}]
    set reach  [expr {$side - 0.19}]
    set lo [expr {$centre - $middle - 0.085}]
    set hi [expr {$centre + $middle - 0.085}]
    rect $layer [expr {$centre - $reach}] $lo [expr {$centre + $reach}] [expr {$lo + 0.17}]
    rect $layer [expr {$centre - $reach}] $hi [expr {$centre + $reach}] [expr {$hi + 0.17}]
    rect $layer $lo [expr {$centre - $side}] [expr {$lo + 0.17}] [expr {$centre + $side}]
    rect $layer $hi [expr {$centre - $side}] [expr {$hi + 0.17}] [expr {$centre + $side}]
}

proc pnp_unit::square {layer half} {
    variable centre
    rect $layer [expr {$centre - $half}] [expr {$centre - $half}] \
        [expr {$centre + $half}] [expr {$centre + $half}]
}

# ==============================================================================
# Device
# ==============================================================================

# Magic names the device by its emitter area, so the emitter must stay
# 0.68 um x 0.68 um for the W0p68L0p68 model. Other sizes, 3.40 um aside,
# have no model.
proc pnp_unit::device {} {
    variable emitter
    variable emitter_cut
    variable base_inner
    variable base_outer
    variable well
    variable collector_inner
    variable collector_outer

    # base well
    square pnp $well

    # emitter
    square pdiff $emitter
    square pdiffc $emitter_cut

    # base ring
    ring nsubdiff $base_inner $base_outer
    ring_contacts nsubdiffcont $base_inner $base_outer

    # collector ring on the substrate
    ring psubdiff $collector_inner $collector_outer
    ring_contacts psubdiffcont $collector_inner $collector_outer
}

# ==============================================================================
# Wiring
# ==============================================================================

proc pnp_unit::wiring {} {
    variable centre
    variable emitter_cut
    variable base_inner
    variable base_outer
    variable collector_inner
    variable collector_outer

    # emitter
    rect locali [expr {$centre - $emitter_cut}] [expr {$centre - $emitter_cut - 0.08}] \
        [expr {$centre + $emitter_cut}] [expr {$centre + $emitter_cut + 0.08}]
    square viali $emitter_cut
    rect metal1 [expr {$centre - $emitter_cut - 0.03}] [expr {$centre - $emitter_cut - 0.06}] \
        [expr {$centre + $emitter_cut + 0.03}] [expr {$centre + $emitter_cut + 0.06}]

    # base and collector rings
    foreach {inner outer} [list $base_inner $base_outer $collector_inner $collector_outer] {
        ring locali $inner $outer
        ring_contacts viali $inner $outer
        ring metal1 $inner $outer
    }
}

# ==============================================================================
# Labels
# ==============================================================================

proc pnp_unit::labels {} {
    variable centre
    variable emitter_cut
    variable base_inner
    variable base_outer
    variable collector_inner
    variable collector_outer

    pin E metal1 [expr {$centre - $emitter_cut}] [expr {$centre - $emitter_cut}] \
        [expr {$centre + $emitter_cut}] [expr {$centre + $emitter_cut}] 1
    pin B metal1 [expr {$centre - $base_outer}] [expr {$centre - $base_inner}] \
        [expr {$centre - $base_inner}] [expr {$centre + $base_inner}] 2
    pin C metal1 [expr {$centre - $collector_outer}] [expr {$centre - $collector_inner}] \
        [expr {$centre - $collector_inner}] [expr {$centre + $collector_inner}] 3
}

load tiars_pnp_unit -silent
pnp_unit::device
pnp_unit::wiring
pnp_unit::labels
