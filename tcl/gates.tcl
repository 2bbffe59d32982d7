# ------------------------------------------------------------------------------
# gates.tcl    logic gate row geometry and drawing
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

namespace eval gates {
    namespace import ::paint::*

    # row shared by every gate (um)
    variable height   3.20
    variable vss_rail {0.00 0.44}
    variable vdd_rail {2.76 3.20}
    variable well     {1.415 3.20}
    variable pin_y    {1.19 1.51}

    # width and via1 landing x of each pin (um)
    variable cells {
        tiars_inv   {width 1.73 pins {A 0.96 Y 1.42}}
        tiars_nand2 {width 2.16 pins {A 0.57 B 1.84 Y 1.205}}
        tiars_nor2  {width 2.54 pins {A 1.00 B 2.27 Y 1.635}}
    }

    # The decoder lands a 0.26 um via1 on each pin and runs a 0.26 um metal 2
    # line up from it. Pads of 0.32 um at this pitch and margin keep metal 1
    # and metal 2 at their 0.14 um spacing, also across abutted cells.
    variable pitch  0.46
    variable margin 0.23
    variable pad    0.32

    # The poly contacts in the pin band lie at the minimum 0.19 um above the
    # NAND's nfets and 0.235 um below the pfets, and the well edge 0.34 um
    # above the NAND's nfets. Moving a row or the band breaks one of these.
    variable nfet_bottom 0.235
    variable pfet_bottom 1.67
    variable first_gate  1.13
    variable gate_pitch  0.43
    variable length      0.15

    # both taps sit in a column at the cell's left edge
    variable tap_x {0.18 0.59}
    variable vss_tap {0.135 0.425}
    variable vdd_tap {2.73 3.02}

    # contact size, grid units per um
    variable cut   0.17
    variable scale 200
}

# ==============================================================================
# Interface check
# ==============================================================================

# grid units of a value in um, or an error naming what it belongs to
proc gates::units {value what} {
    variable scale
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        error "gates: $what '$value' is not a number"
    }
    set units [expr {round($value * $scale)}]
    if {abs($units - $value * $scale) > 1e-6} {
        error "gates: $what $value um is off the 0.005 um grid"
    }
    return $units
}

# Refuses a cells dict whose pins could not each take a via1 and a metal 2
# line: pins under the pitch apart, nearer an edge than the margin, or
# outside the cell.
proc gates::check {cells} {
    variable pitch
    variable margin

    if {[catch {dict size $cells}]} {
        error "gates: the cells list is not a dict"
    }
    set pitch_units  [units $pitch pitch]
    set margin_units [units $margin margin]
    dict for {cell entry} $cells {
        if {[catch {dict size $entry}] || ![dict exists $entry width] || ![dict exists $entry pins]} {
            error "gates: $cell: '$entry' is not a dict of width and pins"
        }
        set width [units [dict get $entry width] "$cell width"]
        if {$width <= 0} {
            error "gates: $cell: width [dict get $entry width] um is not positive"
        }
        set pins [dict get $entry pins]
        if {[catch {dict size $pins}] || [dict size $pins] == 0} {
            error "gates: $cell: pins '$pins' is not a dict of pin names and x"
        }

        set placed {}
        dict for {pin x} $pins {
            set units [units $x "$cell pin $pin"]
            if {$units < 0 || $units > $width} {
                error "gates: $cell: pin $pin at $x um lies outside the width of [dict get $entry width] um"
            }
            if {$units < $margin_units || $width - $units < $margin_units} {
                error "gates: $cell: pin $pin at $x um is nearer than $margin um to an edge"
            }
            lappend placed [list $units $pin $x]
        }

        set placed [lsort -integer -index 0 $placed]
        foreach left [lrange $placed 0 end-1] right [lrange $placed 1 end] {
            if {[lindex $right 0] - [lindex $left 0] < $pitch_units} {
                error "gates: $cell: pins [lindex $left 1] at [lindex $left 2] um and\
                       [lindex $right 1] at [lindex $right 2] um are nearer than $pitch um"
            }
        }
    }
    return
}

# ==============================================================================
# Drawing
# ==============================================================================

proc gates::pin_x {cell pin} {
    variable cells
    dict get $cells $cell pins $pin
}

# lower and upper edge of a band of the given size centred on the pins
proc gates::band {size} {
    variable pin_y
    lassign $pin_y low high
    set middle [expr {($low + $high) / 2.0}]
    list [expr {$middle - $size / 2.0}] [expr {$middle + $size / 2.0}]
}

proc gates::gate_x {index} {
    variable first_gate
    variable gate_pitch
    expr {$first_gate + $index * $gate_pitch}
}

# Column 0 lies left of gate 0, column k right of gate k - 1
proc gates::column_x {index} {
    variable first_gate
    variable gate_pitch
    variable length
    expr {$first_gate - ($gate_pitch - $length) / 2.0 + $index * $gate_pitch}
}

# diffusion span of a row of the given device width
proc gates::row_y {kind width} {
    variable nfet_bottom
    variable pfet_bottom
    set bottom [expr {$kind eq "n" ? $nfet_bottom : $pfet_bottom}]
    list $bottom [expr {$bottom + $width}]
}

# Lower edges of the diffusion contacts in a row, a stack as tall as fits
# with 0.04 um of diffusion around it, centred
proc gates::cuts {kind width} {
    variable cut
    variable scale
    set bottom [lindex [row_y $kind $width] 0]
    set size   [expr {round($cut * $scale)}]
    set span   [expr {round(($width - 2 * 0.04) * $scale)}]
    set count [expr {($span + $size) / (2 * $size)}]
    set stack [expr {(2 * $count - 1) * $size}]
    set start [expr {round($bottom * $scale) + (round($width * $scale) - $stack) / 2}]
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {($start + 2 * $index * $size) / double($scale)}]
    }
    return $edges
}

# Well, rails and both taps, with the supply labels after the signal pins
proc gates::frame {cell} {
    variable cells
    variable well
    variable vss_rail
    variable vdd_rail
    variable tap_x
    variable vss_tap
    variable vdd_tap
    variable cut

    check $cells
    set width [dict get $cells $cell width]
    set ports [dict size [dict get $cells $cell pins]]

    lassign $vss_rail vss_y1 vss_y2
    lassign $vdd_rail vdd_y1 vdd_y2
    lassign $well well_y1 well_y2
    rect nwell  0 $well_y1 $width $well_y2
    rect metal1 0 $vss_y1 $width $vss_y2
    rect metal1 0 $vdd_y1 $width $vdd_y2

    # taps, each stacked up to its rail
    lassign $tap_x x1 x2
    set cut_x1 [expr {($x1 + $x2 - $cut) / 2.0}]
    set cut_x2 [expr {$cut_x1 + $cut}]
    foreach {layer contact span} [list psubdiff psubdiffcont $vss_tap nsubdiff nsubdiffcont $vdd_tap] {
        lassign $span y1 y2
        set cut_y1 [expr {($y1 + $y2 - $cut) / 2.0}]
        set cut_y2 [expr {$cut_y1 + $cut}]
        rect $layer   $x1 $y1 $x2 $y2
        rect $contact $cut_x1 $cut_y1 $cut_x2 $cut_y2
        rect locali   [expr {$cut_x1 - 0.08}] $cut_y1 [expr {$cut_x2 + 0.08}] $cut_y2
        rect viali    $cut_x1 $cut_y1 $cut_x2 $cut_y2
    }

    pin VDD metal1 0 $vdd_y1 $width $vdd_y2 [expr {$ports + 1}]
    pin VSS metal1 0 $vss_y1 $width $vss_y2 [expr {$ports + 2}]
}

# Diffusion of one row under count gates, 0.045 um past the outer contacts
proc gates::row {kind width count} {
    lassign [row_y $kind $width] y1 y2
    set x1 [expr {[column_x 0] - 0.13}]
    set x2 [expr {[column_x $count] + 0.13}]
    rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# Gate lines from the nfet row's bottom to the pfet row's top
proc gates::poly {count nfet_width pfet_width} {
    variable length
    set bottom [expr {[lindex [row_y n $nfet_width] 0] - 0.13}]
    set top    [expr {[lindex [row_y p $pfet_width] 1] + 0.13}]

    # The pfets are high-Vt: a pfet_01v8 of L 0.15 um leaks 108 nA when off
    # at ff 125 C, a pfet_01v8_hvt under 1 nA.
    lassign [row_y p $pfet_width] pfet_y1 pfet_y2
    for {set index 0} {$index < $count} {incr index} {
        set x [gate_x $index]
        rect poly $x $bottom [expr {$x + $length}] $top
        rect pfethvt $x $pfet_y1 [expr {$x + $length}] $pfet_y2
    }
}

# Contacts of one source or drain column, with li over them. A supply
# column runs its li on to an mcon at the middle of its rail.
proc gates::contacts {kind width index {supply ""}} {
    variable cut
    variable vss_rail
    variable vdd_rail
    set x1 [expr {[column_x $index] - $cut / 2.0}]
    set x2 [expr {$x1 + $cut}]
    set edges [cuts $kind $width]
    foreach y $edges {
        rect [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}] $x1 $y $x2 [expr {$y + $cut}]
    }
    set y1 [expr {[lindex $edges 0] - 0.08}]
    set y2 [expr {[lindex $edges end] + $cut + 0.08}]
    if {$supply ne ""} {
        lassign [expr {$supply eq "VSS" ? $vss_rail : $vdd_rail}] low high
        set mcon_y1 [expr {($low + $high - $cut) / 2.0}]
        set mcon_y2 [expr {$mcon_y1 + $cut}]
        rect viali $x1 $mcon_y1 $x2 $mcon_y2
        set y1 [expr {min($y1, $mcon_y1)}]
        set y2 [expr {max($y2, $mcon_y2)}]
    }
    rect locali $x1 $y1 $x2 $y2
}

# Metal 1 pad of a signal pin on an mcon at the pin band's middle; the li
# under it is the caller's.
proc gates::pin_pad {cell name port} {
    variable pin_y
    variable pad
    variable cut
    set x [pin_x $cell $name]
    lassign [band $cut] y1 y2
    lassign $pin_y pad_y1 pad_y2
    set pad_x1 [expr {$x - $pad / 2.0}]
    set pad_x2 [expr {$x + $pad / 2.0}]
    rect viali [expr {$x - $cut / 2.0}] $y1 [expr {$x + $cut / 2.0}] $y2
    rect metal1 $pad_x1 $pad_y1 $pad_x2 $pad_y2
    pin $name metal1 $pad_x1 $pad_y1 $pad_x2 $pad_y2 $port
}

# Input pin: a poly contact under the pin's mcon, on a poly tab from the gate
proc gates::input {cell name gate port} {
    variable cut
    variable length
    set x [pin_x $cell $name]
    set gate_x1 [gate_x $gate]
    set gate_x2 [expr {$gate_x1 + $length}]
    lassign [band $cut] y1 y2
    lassign [band [expr {$cut + 0.10}]] poly_y1 poly_y2

    set tab_x1 [expr {min($gate_x1, $x - $cut / 2.0 - 0.08)}]
    set tab_x2 [expr {max($gate_x2, $x + $cut / 2.0 + 0.08)}]
    rect poly $tab_x1 $poly_y1 $tab_x2 $poly_y2
    rect polycont [expr {$x - $cut / 2.0}] $y1 [expr {$x + $cut / 2.0}] $y2
    rect locali [expr {$x - $cut / 2.0 - 0.08}] $y1 [expr {$x + $cut / 2.0 + 0.08}] $y2
    pin_pad $cell $name $port
}

# Output pin: li from the nfet column up and the pfet column down to a bar
# across the pin band, which carries the pin
proc gates::output {cell name nfet_width nfet_column pfet_width pfet_column port} {
    variable cut
    lassign [band $cut] y1 y2
    set nfet_x [expr {[column_x $nfet_column] - $cut / 2.0}]
    set pfet_x [expr {[column_x $pfet_column] - $cut / 2.0}]
    set nfet_top [expr {[lindex [cuts n $nfet_width] end] + $cut}]
    set pfet_bottom [lindex [cuts p $pfet_width] 0]

    rect locali $nfet_x $nfet_top [expr {$nfet_x + $cut}] $y2
    rect locali $pfet_x $y1 [expr {$pfet_x + $cut}] $pfet_bottom
    rect locali [expr {min($nfet_x, $pfet_x)}] $y1 [expr {max($nfet_x, $pfet_x) + $cut}] $y2
    pin_pad $cell $name $port
}
