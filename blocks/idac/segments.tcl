# ------------------------------------------------------------------------------
# segments.tcl    DAC segment sizes and array shape
# ------------------------------------------------------------------------------

namespace eval idac {
    # units per segment; R is the always-on reference
    variable segments {
        S0   1
        S1   1
        S2   2
        S3   4
        S4   8
        S5  16
        S6  32
        S7  64
        S8 127
        R   10
    }

    variable rows    8
    variable columns 34

    # y span (um) of the metal 3 VDD line in the bottom border row, which
    # the core carries on to the n-well ring
    variable vdd_line {11.00 11.34}
}
