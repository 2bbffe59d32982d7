# ------------------------------------------------------------------------------
# tiars_rxhp_seg.tcl    res_xhigh_po unit segment layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl paint.tcl]

namespace eval rxhp_seg {
    namespace import ::paint::*

    # Magic grows the 2 kOhm/sq implant to at least 1.27 um wide, so the site
    # is that wide and side-by-side segments share one implant. The body
    # length gives 100 kOhm at tt 27 C, with l = 13.59 um as extracted.
    variable site_width  1.27
    variable width       0.35
    variable body_length 13.43
    variable head_length 2.16
    variable tap_height  0.34
    variable tap_space   0.48

    variable body_x1 [expr {($site_width - $width) / 2.0}]
    variable body_x2 [expr {$body_x1 + $width}]
}

# ==============================================================================
# Substrate tap
# ==============================================================================

# The tap runs the full site width, so that abutted segments form one tap row.
proc rxhp_seg::tap {} {
    variable site_width
    variable tap_height
    set middle [expr {$tap_height / 2.0}]
    rect psubdiff 0 0 $site_width $tap_height
    rect locali   0 0 $site_width $tap_height
    rect metal1   0 0 $site_width $tap_height
    foreach x {0.185 0.55 0.915} {
        set x2 [expr {$x + 0.17}]
        rect psubdiffcont $x [expr {$middle - 0.085}] $x2 [expr {$middle + 0.085}]
        rect viali        $x [expr {$middle - 0.085}] $x2 [expr {$middle + 0.085}]
    }
    pin SUB metal1 0 0 $site_width $tap_height 3
}

# ==============================================================================
# Resistor
# ==============================================================================

proc rxhp_seg::head {y1 name number} {
    variable body_x1
    variable body_x2
    variable head_length
    set y2 [expr {$y1 + $head_length}]
    rect xpc $body_x1 $y1 $body_x2 $y2

    # five mcons along the head
    set pitch 0.36
    set x1 [expr {($body_x1 + $body_x2) / 2.0 - 0.085}]
    set first [expr {($y1 + $y2) / 2.0 - 2 * $pitch - 0.085}]
    for {set i 0} {$i < 5} {incr i} {
        set y [expr {round(($first + $i * $pitch) * 200) / 200.0}]
        rect viali $x1 $y [expr {$x1 + 0.17}] [expr {$y + 0.17}]
    }

    rect metal1 $body_x1 $y1 $body_x2 $y2
    pin $name metal1 $body_x1 $y1 $body_x2 $y2 $number
}

proc rxhp_seg::resistor {} {
    variable body_x1
    variable body_x2
    variable body_length
    variable head_length
    variable tap_height
    variable tap_space

    set head_y1 [expr {$tap_height + $tap_space}]
    set body_y1 [expr {$head_y1 + $head_length}]
    set body_y2 [expr {$body_y1 + $body_length}]

    head $head_y1 A 1
    rect uhrpoly $body_x1 $body_y1 $body_x2 $body_y2
    head $body_y2 B 2
}

load tiars_rxhp_seg -silent
rxhp_seg::tap
rxhp_seg::resistor
