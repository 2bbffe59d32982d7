# ------------------------------------------------------------------------------
# unit_site.tcl    shared front end of the unit and dummy sites
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] paint.tcl]

namespace eval unit_site {
    namespace import ::paint::*

    variable width  2.60
    variable height 22.65

    # m2 stripes: name, x1, x2
    variable stripes {
        VBC 0.12 0.40
        G   0.64 0.92
        OUT 1.16 1.44
        VDD 1.68 1.96
        VBP 2.20 2.48
    }
}

# ==============================================================================
# Devices
# ==============================================================================

proc unit_site::devices {} {
    variable width
    variable height

    # well over the whole site
    rect nwell 0 0 $width $height

    # mirror strips, joined at the bottom (node m)
    rect pdiff          0.59    0.18   1.86    0.43
    rect pdiff          0.59    0.18   1.09  20.755
    rect pdiff          1.36    0.18   1.86   20.79
    rect poly           0.46   0.505   1.99  20.505
    rect pdiffc        1.525   20.56  1.695   20.73

    # switch, then cascode, on one uncontacted diffusion (node c)
    rect pdiff          0.59  20.755   1.01  21.755
    rect poly          0.105  21.005   1.14  21.505
    rect pdiff          0.59  21.755   1.59   22.47
    rect poly          0.105  22.005   1.72  22.205
    rect poly          0.105   21.94  0.435   22.27
    rect pdiffc         0.65   22.26   1.53   22.43

    # gate contacts
    rect polycont      0.185   21.17  0.355   21.34
    rect polycont      0.185   22.02  0.355   22.19
    rect poly           1.99    9.90  2.345   10.23
    rect polycont      2.095    9.98  2.265   10.15

    # n-well tap at mid height, so every p+ region lies within latch-up reach
    rect nsubdiff       2.13   10.90   2.42   11.32
    rect nsubdiffcont   2.19   11.03   2.36   11.20
}

# ==============================================================================
# Local wiring
# ==============================================================================

# one contact stack from li up to a metal 2 stripe
proc unit_site::stack {x1 y1 x2 y2 stripe_x1 stripe_x2} {
    set via_x1 [expr {($stripe_x1 + $stripe_x2) / 2.0 - 0.13}]
    set via_x2 [expr {$via_x1 + 0.26}]
    set y_mid  [expr {($y1 + $y2) / 2.0}]
    rect viali $x1 $y1 $x2 $y2
    set m1_x1 [expr {min($x1 - 0.03, $via_x1)}]
    set m1_x2 [expr {max($x2 + 0.03, $via_x2)}]
    rect metal1 $m1_x1 [expr {$y_mid - 0.16}] $m1_x2 [expr {$y_mid + 0.16}]
    rect via1 $via_x1 [expr {$y_mid - 0.13}] $via_x2 [expr {$y_mid + 0.13}]
}

# Signal stripes stop 0.07 um short of the site's top and bottom edges, so
# that stacked units stay apart. The VDD stripe runs edge to edge and joins
# the sites of a column by abutment.
proc unit_site::span {name} {
    variable height
    if {$name eq "VDD"} {
        return [list 0 $height]
    }
    return [list 0.07 [expr {$height - 0.07}]]
}

proc unit_site::wiring {} {
    variable stripes
    foreach {name x1 x2} $stripes {
        set stripe($name) [list $x1 $x2]
        lassign [span $name] y1 y2
        rect metal2 $x1 $y1 $x2 $y2
    }

    # VDD: source of the top mirror device and the well tap
    rect locali        1.445   20.56  1.905   20.73
    stack 1.735 20.56 1.905 20.73 {*}$stripe(VDD)
    rect locali        1.735   11.03   2.44   11.20
    stack 1.735 11.03 1.905 11.20 {*}$stripe(VDD)

    # VDD shield over the mirror gates, between VBP and the stripes above
    rect metal1         0.30    0.10   1.91  20.525

    # VBP: mirror gates
    rect locali         2.08    9.90   2.28   10.23
    stack 2.095 9.98 2.265 10.15 {*}$stripe(VBP)

    # G: switch gate
    rect locali         0.18   21.09   0.36   21.42
    stack 0.185 21.17 0.355 21.34 {*}$stripe(G)

    # VBC: cascode gate
    rect locali         0.18   21.94   0.36   22.27
    stack 0.185 22.02 0.355 22.19 {*}$stripe(VBC)

    # OUT: cascode drain
    rect locali         0.57   22.26   1.61   22.43
    stack 1.215 22.26 1.385 22.43 {*}$stripe(OUT)
}

# Dummy: every stripe joined to VDD at the top, and the inner nodes m, b
# and c contacted to VDD. Left floating, those nodes hold only junction
# leakage, and ngspice failed to converge at ss -40 C with gmin at 1e-15 S.
proc unit_site::tie_off {} {
    variable height
    rect metal2 0.12 [expr {$height - 0.35}] 2.48 [expr {$height - 0.07}]

    # m, to the VDD shield above it
    rect pdiffc         1.14    0.22   1.31    0.39
    rect locali         1.13    0.14   1.32    0.47
    rect viali          1.14    0.22   1.31    0.39

    # b, to the VDD shield
    rect pdiffc         0.71   20.65   0.88   20.82
    rect locali         0.70   20.57   0.89   20.90
    rect viali          0.71   20.65   0.88   20.82
    rect metal1         0.65   20.45   0.94   20.88

    # c, to the switch gate stripe, which the dummy ties to VDD
    rect pdiffc         0.71   21.56   0.88   21.73
    rect locali         0.70   21.48   0.89   21.81
    rect viali          0.71   21.56   0.88   21.73
    rect metal1         0.65   21.40   0.94   21.79
}

# ==============================================================================
# Labels
# ==============================================================================

proc unit_site::inner_labels {} {
    pin m pdiff 0.59 0.18 1.86 0.43
    pin b pdiff 0.59 20.505 1.09 20.755
    pin c pdiff 0.59 21.505 1.01 21.755
}

proc unit_site::port_labels {names} {
    variable stripes
    set number 1
    foreach name $names {
        foreach {stripe x1 x2} $stripes {
            if {$stripe eq $name} {
                lassign [span $name] y1 y2
                pin $name metal2 $x1 $y1 $x2 $y2 $number
            }
        }
        incr number
    }
}
