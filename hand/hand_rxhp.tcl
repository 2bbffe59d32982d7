# ------------------------------------------------------------------------------
# hand_rxhp.tcl    res_xhigh_po segment hand figures
# ------------------------------------------------------------------------------

namespace eval hand {
    # sheet and geometry, from the kit's res_xhigh_po model card
    variable rxhp_sheet         2000.0
    variable rxhp_length_extra  0.16
    variable rxhp_length_loss   0.0592
    variable rxhp_width_loss    0.056
    variable rxhp_crowding      0.0672
    variable rxhp_crowding_edge 0.69
    variable rxhp_head_ohm_um   188.2
    variable rxhp_head_width    1.41
    variable rxhp_min_width     0.35

    # stated coefficients, tnom 25 C
    variable rxhp_tnom          25.0
    variable rxhp_body_tc1      [expr {-1.47e-3 - 5e-7 * $rxhp_sheet}]
    variable rxhp_body_tc2      2.7e-6
    variable rxhp_head_tc1      -4.3e-4
    variable rxhp_head_tc2      -1.3e-5
}

proc hand::rxhp_number {name value} {
    if {![string is double -strict $value]} {
        error "hand: $name '$value' is not a number"
    }
    return $value
}

# ==============================================================================
# Resistance at tnom
# ==============================================================================

# Body and heads in Ohm, from the drawn uhrpoly length and width in um.
# Magic adds 0.16 um to the drawn length, the part of each head that lies
# under the resistor marker.
proc hand::rxhp_parts {length width} {
    variable rxhp_sheet
    variable rxhp_length_extra
    variable rxhp_length_loss
    variable rxhp_width_loss
    variable rxhp_crowding
    variable rxhp_crowding_edge
    variable rxhp_head_ohm_um
    variable rxhp_head_width
    variable rxhp_min_width

    rxhp_number length $length
    rxhp_number width $width
    if {$length <= 0} {
        error "hand: length must be positive, not $length um"
    }
    if {$width < $rxhp_min_width} {
        error "hand: width $width um is under the $rxhp_min_width um minimum"
    }

    set effective_length [expr {$length + $rxhp_length_extra - $rxhp_length_loss}]
    set effective_width [expr {$width - $rxhp_width_loss
        - $rxhp_crowding * max($rxhp_crowding_edge - $width, 0)}]
    set body [expr {$rxhp_sheet * $effective_length / $effective_width}]
    set heads [expr {2 * $rxhp_head_ohm_um / ($effective_width + $rxhp_head_width)}]
    return [dict create body $body heads $heads]
}

proc hand::rxhp_resistance {length width} {
    set parts [rxhp_parts $length $width]
    expr {[dict get $parts body] + [dict get $parts heads]}
}

# ==============================================================================
# Stated coefficients
# ==============================================================================

proc hand::rxhp_stated {length width temperature} {
    variable rxhp_tnom
    variable rxhp_body_tc1
    variable rxhp_body_tc2
    variable rxhp_head_tc1
    variable rxhp_head_tc2

    rxhp_number temperature $temperature
    set parts [rxhp_parts $length $width]
    set dt [expr {$temperature - $rxhp_tnom}]
    set body_factor [expr {1 + $rxhp_body_tc1 * $dt + $rxhp_body_tc2 * $dt * $dt}]
    set head_factor [expr {1 + $rxhp_head_tc1 * $dt + $rxhp_head_tc2 * $dt * $dt}]
    expr {[dict get $parts body] * $body_factor + [dict get $parts heads] * $head_factor}
}
