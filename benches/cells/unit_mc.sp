* TIARS unit Monte Carlo deck, filled in by montecarlo/mc_unit.tcl
* ------------------------------------------------------------------------------
* unit_mc.sp    fixed-seed mismatch samples of two units
* ------------------------------------------------------------------------------

.lib @LIBRARY@ tt_mm
.include @UNIT@
.temp 27
.option gmin=1e-15 reltol=1e-5 abstol=1e-15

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

xu1   vdd vbp vbp 0 out1 tiars_unit_cs
xu2   vdd vbp vbp 0 out2 tiars_unit_cs
vout1 out1 0 0.5
vout2 out2 0 0.5

.control
let seed = @FIRST@
let last = @LAST@
while seed <= last
  setseed $&seed
  reset
  op
  echo "sample $&seed $&i(vout1) $&i(vout2)"
  let seed = seed + 1
end
.endc
.end
