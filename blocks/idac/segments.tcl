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

    # Straps: each segment's gate line, the reference units' OUT stripe on
    # VBP, a row's metal 3 lines from the bottom, and the nets of the metal 4
    # joins by site column (border included), every other column on VDD
    variable gates {
        S0 G0  S1 G1  S2 G2  S3 G3  S4 G4  S5 G5  S6 G6  S7 G7  S8 G8  R VSS
    }
    variable outputs {R VBP}
    variable lines {G0 G1 G2 G3 G4 G5 G6 G7 G8 VSS VBC VDD OUT VDD VBP}
    variable joins {
        11 G0  12 G1  13 G2  14 G3  15 G4  16 G5  17 G6  18 G7  19 G8
        20 VSS  22 OUT  24 VBC  25 VBP
    }
}

proc idac::plan {} {
    variable gates
    variable outputs
    variable lines
    variable joins
    dict create gates $gates outputs $outputs lines $lines joins $joins
}

# Site column of the metal 4 join that carries a net's pin at the core's
# lower edge. VDD takes the VDD join beside VSS.
proc idac::pin_column {net} {
    variable joins
    if {$net eq "VDD"} {
        return [expr {[pin_column VSS] + 1}]
    }
    set columns [dict keys [dict filter $joins value $net]]
    if {[llength $columns] != 1} {
        error "idac: net $net has [llength $columns] metal 4 joins in the strap plan"
    }
    lindex $columns 0
}
