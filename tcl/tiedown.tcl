# ------------------------------------------------------------------------------
# tiedown.tcl    antenna tie-down cell geometry
# ------------------------------------------------------------------------------

namespace eval tiedown {
    # cell box (um)
    variable width  1.25
    variable height 2.15

    # drain pad on metal 2 and the VDD rail on metal 1, which runs across
    # the cell so that a row of cells shares it (um)
    variable pad  {0.63 1.635 0.89 1.955}
    variable rail {0.24 0.53}
}
