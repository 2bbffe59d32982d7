# ------------------------------------------------------------------------------
# finger.tcl    matched-pair finger geometry and drawing
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

namespace eval finger {
    namespace import ::paint::*

    # site (um); every finger and dummy of a pair shares it
    variable width  2.40
    variable height 5.00

    # device: W, L and the channel's lower left corner (um)
    variable w      2.00
    variable l      1.00
    variable gate_x 0.69
    variable gate_y 1.00

    # m2 stripes: name, x1, x2
    variable stripes {
        S 0.12 0.40
        G 1.05 1.33
        D 1.56 1.84
        B 2.00 2.28
    }

    # metal 3 row lines of a pair: lowest line's bottom edge above the
    # site's, pitch and width (um)
    variable first 0.28
    variable pitch 0.70
    variable width_line 0.34

    # metal 4 joins of a two-row pair: first join's left edge from the
    # pair's, pitch and width (um)
    variable join_first 0.30
    variable join_pitch 0.70
    variable join_width 0.34

    # kind: diffusion, diffusion contact, tap, tap contact
    variable kinds {
        n {diffusion ndiff contact ndiffc tap psubdiff tap_contact psubdiffcont}
        p {diffusion pdiff contact pdiffc tap nsubdiff tap_contact nsubdiffcont}
    }
}

# ==============================================================================
# Geometry
# ==============================================================================

proc finger::stripe {name} {
    variable stripes
    foreach {stripe x1 x2} $stripes {
        if {$stripe eq $name} {
            return [list $x1 $x2]
        }
    }
    error "finger: the site has no $name stripe"
}

# The bulk stripe runs edge to edge and joins stacked rows by abutment. The
# others stop 0.07 um short, so that stacked fingers stay apart.
proc finger::span {name} {
    variable height
    if {$name eq "B"} {
        return [list 0 $height]
    }
    return [list 0.07 [expr {$height - 0.07}]]
}

# y span (um) of line index within a row
proc finger::line {index} {
    variable first
    variable pitch
    variable width_line
    set y1 [expr {$first + $index * $pitch}]
    list $y1 [expr {$y1 + $width_line}]
}

# x span (um) of join index from the pair's left edge
proc finger::join_span {index} {
    variable join_first
    variable join_pitch
    variable join_width
    set x1 [expr {$join_first + $index * $join_pitch}]
    list $x1 [expr {$x1 + $join_width}]
}

proc finger::kind {kind key} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "finger: kind '$kind' is not n or p"
    }
    dict get $kinds $kind $key
}

# ==============================================================================
# Drawing
# ==============================================================================

# li to a metal 2 stripe: an mcon on the li at x1..x2, y1..y2, and a via1
# on the stripe at the mcon's height
proc finger::stack {x1 y1 x2 y2 stripe} {
    lassign [stripe $stripe] stripe_x1 stripe_x2
    set via_x1 [expr {($stripe_x1 + $stripe_x2) / 2.0 - 0.13}]
    set via_x2 [expr {$via_x1 + 0.26}]
    set y_mid  [expr {($y1 + $y2) / 2.0}]
    rect viali $x1 $y1 $x2 $y2
    set m1_x1 [expr {min($x1 - 0.03, $via_x1)}]
    set m1_x2 [expr {max($x2 + 0.03, $via_x2)}]
    rect metal1 $m1_x1 [expr {$y_mid - 0.16}] $m1_x2 [expr {$y_mid + 0.16}]
    rect via1 $via_x1 [expr {$y_mid - 0.13}] $via_x2 [expr {$y_mid + 0.13}]
}

# One transistor with its tap, contacts and stripes
proc finger::device {kind} {
    variable width
    variable height
    variable w
    variable l
    variable gate_x
    variable gate_y
    variable stripes

    set diffusion [kind $kind diffusion]
    set contact   [kind $kind contact]
    if {$kind eq "p"} {
        rect nwell 0 0 $width $height
    }

    # channel, with source and drain 0.29 um either side
    set x1 [expr {$gate_x - 0.29}]
    set x2 [expr {$gate_x + $l + 0.29}]
    set y2 [expr {$gate_y + $w}]
    rect $diffusion $x1 $gate_y $x2 $y2
    rect poly $gate_x [expr {$gate_y - 0.13}] [expr {$gate_x + $l}] [expr {$y2 + 0.65}]

    # source and drain contact columns, li over them
    set y_mid [expr {$gate_y + $w / 2.0}]
    foreach {name cut_x1} [list S [expr {$x1 + 0.06}] D [expr {$gate_x + $l + 0.06}]] {
        set cut_x2 [expr {$cut_x1 + 0.17}]
        rect $contact $cut_x1 [expr {$gate_y + 0.06}] $cut_x2 [expr {$y2 - 0.06}]
        rect locali   $cut_x1 [expr {$gate_y - 0.02}] $cut_x2 [expr {$y2 + 0.02}]
        stack $cut_x1 [expr {$y_mid - 0.085}] $cut_x2 [expr {$y_mid + 0.085}] $name
    }

    # gate contact above the channel
    set cut_x1 [expr {$gate_x + $l / 2.0 - 0.085}]
    set cut_x2 [expr {$cut_x1 + 0.17}]
    set cut_y1 [expr {$y2 + 0.40}]
    set cut_y2 [expr {$cut_y1 + 0.17}]
    rect polycont $cut_x1 $cut_y1 $cut_x2 $cut_y2
    rect locali   $cut_x1 [expr {$cut_y1 - 0.08}] $cut_x2 [expr {$cut_y2 + 0.08}]
    stack $cut_x1 $cut_y1 $cut_x2 $cut_y2 G

    # Tap along the bottom, 0.20 um inside the site so that a lone p finger's
    # well encloses it. The li runs edge to edge and joins a row's taps.
    set tap_x2 [expr {$width - 0.20}]
    rect [kind $kind tap] 0.20 0.18 $tap_x2 0.47
    rect locali 0 0.16 $width 0.49
    set bulk_x [expr {$tap_x2 - 0.12 - 0.17}]
    foreach cut_x1 [list 0.32 $bulk_x] {
        rect [kind $kind tap_contact] $cut_x1 0.24 [expr {$cut_x1 + 0.17}] 0.41
    }
    stack $bulk_x 0.24 [expr {$bulk_x + 0.17}] 0.41 B

    foreach {name x1 x2} $stripes {
        lassign [span $name] y1 y2
        rect metal2 $x1 $y1 $x2 $y2
    }
}

# Dummy: source, gate and drain stripes joined to the bulk stripe at the top
proc finger::tie_off {} {
    variable height
    lassign [stripe S] x1
    lassign [stripe B] -> x2
    rect metal2 $x1 [expr {$height - 0.35}] $x2 [expr {$height - 0.07}]
}

proc finger::port_labels {names} {
    set number 1
    foreach name $names {
        lassign [stripe $name] x1 x2
        lassign [span $name] y1 y2
        pin $name metal2 $x1 $y1 $x2 $y2 $number
        incr number
    }
}
