# ------------------------------------------------------------------------------
# hand_mim.tcl    MIM unit capacitance by hand
# ------------------------------------------------------------------------------

namespace eval hand {
    # The kit's sky130_fd_pr__cap_mim_m3_1 (libs.tech/combined, continuous
    # models_capacitors.spice) is C = ca (W + dw) (L + dw), with ca and dw
    # from parameters_cap_nom, _high and _low.spice (sw_cap_mim_ca,
    # sw_cap_mim_dw). Expanded, Carea = ca and Cperim = ca dw / 2 per um of
    # 2 (W + L). The constant ca dw^2 is left out (0.045 fF at nom).
    # The legacy cpmimc of 0.19 fF/um in rescap/*__lin.spice is not read by
    # that model.
    #
    #   corner    ca (fF/um2)   dw (um)   Carea (fF/um2)   Cperim (fF/um)
    #   nom       2.00          0.150     2.00             0.15
    #   high      2.23          0.245     2.23             0.273175
    #   low       1.78          0.055     1.78             0.04895
    variable mim_constants {
        nom   {2.00  0.15}
        high  {2.23  0.273175}
        low   {1.78  0.04895}
    }

    # capm.1
    variable mim_minimum_size 1.0
}

proc hand::mim_check_size {name value} {
    variable mim_minimum_size
    if {![string is double -strict $value]
            || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "hand: mim $name '$value' is not a number"
    }
    if {$value < $mim_minimum_size} {
        error "hand: mim $name $value um is below the capm minimum of $mim_minimum_size um"
    }
}

# capacitance between the plates in fF, width and length of capm in um
proc hand::mim_capacitance {width length {corner nom}} {
    variable mim_constants
    mim_check_size width $width
    mim_check_size length $length
    if {![dict exists $mim_constants $corner]} {
        error "hand: no mim constants for cap corner '$corner'"
    }
    lassign [dict get $mim_constants $corner] area perimeter
    expr {$area * $width * $length + $perimeter * 2 * ($width + $length)}
}
