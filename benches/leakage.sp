* TIARS leakage bench: output current of tiars_idac with EN low
* ------------------------------------------------------------------------------
* leakage.sp    DAC off-state leakage into OUT at Vout 0.9 V
* ------------------------------------------------------------------------------

* gmin stays at 1e-15 S because at the default 1e-12 S most of the reading
* is simulator conductance.
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.9

* EN low, code at level 8
ven   en 0 0
vb3   b3 0 {vdd}
vb2   b2 0 0
vb1   b1 0 0
vb0   b0 0 0

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

.control
set numdgt = 10
op
let off_leakage = abs(i(vout)) * 1e9
print off_leakage
set off_leakage = "$&off_leakage"

* The reading must not move when gmin is lowered tenfold, or it is
* simulator conductance and not junction leakage.
option gmin=1e-16
op
let low_gmin = abs(i(vout)) * 1e9
let gmin_change = (low_gmin / $off_leakage - 1) * 100
print gmin_change
.endc
.end
