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
}
