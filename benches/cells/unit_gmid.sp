* TIARS unit gm/Id deck, filled in by montecarlo/mc_unit.tcl
* ------------------------------------------------------------------------------
* unit_gmid.sp    gm/Id of the mirror stack at its bias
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

* probe unit with its mirror gates offset from VBP, cascode gate left on VBP
egate vbp_copy 0 vbp 0 1
vstep vbp_probe vbp_copy 0
xu1   vdd vbp_probe vbp 0 out1 tiars_unit_cs
vout1 out1 0 0.5

.control
dc vstep -1m 1m 2m
let current = i(vout1)
let gmid = ln(current[0] / current[1]) / 2m
echo "gmid $&gmid"
.endc
.end
