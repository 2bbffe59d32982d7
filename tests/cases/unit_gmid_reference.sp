* TIARS unit gm/Id from the reference branch, second simulation for the tests
* ------------------------------------------------------------------------------
* unit_gmid_reference.sp    gm/Id from VBP against the reference current
* ------------------------------------------------------------------------------

.lib @LIBRARY@ tt
.include @UNIT@
.temp 27
.option gmin=1e-15 reltol=1e-6 abstol=1e-16

vdd   vdd  0 1.8
iref  vbp  0 1u

xr1   vdd vbp vbp 0 vbp tiars_unit_cs
xr2   vdd vbp vbp 0 vbp tiars_unit_cs
xr3   vdd vbp vbp 0 vbp tiars_unit_cs
xr4   vdd vbp vbp 0 vbp tiars_unit_cs
xr5   vdd vbp vbp 0 vbp tiars_unit_cs
xr6   vdd vbp vbp 0 vbp tiars_unit_cs
xr7   vdd vbp vbp 0 vbp tiars_unit_cs
xr8   vdd vbp vbp 0 vbp tiars_unit_cs
xr9   vdd vbp vbp 0 vbp tiars_unit_cs
xr10  vdd vbp vbp 0 vbp tiars_unit_cs

.control
dc iref 0.99u 1.01u 0.02u
let volts = v(vbp)
let gmid = ln(1.01 / 0.99) / (volts[0] - volts[1])
echo "gmid $&gmid"
.endc
.end
