# ------------------------------------------------------------------------------
# tiars_tiedown.tcl    antenna tie-down layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl paint.tcl]
source [file join [file dirname [info script]] .. tcl tiedown.tcl]
namespace import paint::*

load tiars_tiedown -silent
lassign $tiedown::rail rail_y1 rail_y2
lassign $tiedown::pad pad_x1 pad_y1 pad_x2 pad_y2

# The well fills the cell, so that abutting cells and the array's well
# merge. The cell keeps its own tap, so that a lone cell is a complete well.
rect nwell          0.00    0.00  $tiedown::width $tiedown::height
rect nsubdiff       0.55    0.18    0.97    0.60
rect nsubdiffcont  0.675    0.30   0.845    0.47

# off pfet, W 0.42 um and L 0.5 um: source below the gate, drain above
rect pdiff          0.55    0.87    0.97    1.94
rect poly          0.065   1.155    1.10   1.655
rect pdiffc        0.675    0.93   0.845    1.10
rect pdiffc        0.675    1.71   0.845    1.88
rect polycont      0.145    1.32   0.315    1.49

# tap, source and gate on VDD
rect locali        0.145    0.26   0.925    1.10
rect locali        0.145    0.26   0.315    1.57
rect viali         0.675    0.30   0.845    0.47
rect metal1         0.00 $rail_y1 $tiedown::width $rail_y2

# drain up to the metal 2 pad
rect locali        0.645    1.63   0.875    1.96
rect viali         0.675    1.71   0.845    1.88
rect metal1         0.60    1.65    0.92    1.94
rect via1           0.63   1.665    0.89   1.925
rect metal2      $pad_x1 $pad_y1 $pad_x2 $pad_y2

pin D   metal2 $pad_x1 $pad_y1 $pad_x2 $pad_y2 1
pin VDD metal1    0.00 $rail_y1 0.30 $rail_y2 2
