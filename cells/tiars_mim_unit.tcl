# ------------------------------------------------------------------------------
# tiars_mim_unit.tcl    MIM capacitor unit layout generator
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. tcl paint.tcl]
namespace import ::paint::*

load tiars_mim_unit -silent

# ==============================================================================
# Plates
# ==============================================================================

# capm 10 um x 10 um, metal 3 around it by 0.14 um (capm.3)
rect metal3    0.00   0.00  10.28  10.28
rect mimcap    0.14   0.14  10.14  10.14

# The contact covers the plate 0.08 um inside its edge, which with the
# 0.06 um via3 margin held in the drawn contact gives the 0.14 um of capm.4.
rect mimcc     0.22   0.22  10.06  10.06
rect metal4    0.14   0.14  10.14  10.14

# ==============================================================================
# Ports
# ==============================================================================

pin TOP metal4 0.14 0.14 10.14 10.14 1
pin BOT metal3 0.00 0.00 10.28 10.28 2
