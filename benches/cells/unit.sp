* TIARS unit bench: ten-unit reference, two probe units and a dummy
* ------------------------------------------------------------------------------
* unit.sp    unit current source bias, compliance and mismatch
* ------------------------------------------------------------------------------

.option gmin=1e-15 reltol=1e-5 abstol=1e-15

vdd   vdd  0 {vdd}
vdum  vdum 0 {vdd}
iref  vbp  0 1u

* ==============================================================================
* Reference: ten units switched on, outputs strapped to VBP
* ==============================================================================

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

* ==============================================================================
* Probe units and dummy
* ==============================================================================

xu1   vdd vbp vbp 0 out1 tiars_unit_cs
xu2   vdd vbp vbp 0 out2 tiars_unit_cs
vout1 out1 0 0.5
vout2 out2 0 0.5
xd1   vdum tiars_unit_dummy

* Replicas of the probe unit's drain-side mirror device and cascode. They copy
* its node voltages through buffers, so the model reports vdsat at its bias.
* Extracted device names change with the layout, so they cannot be probed.
emb_s rms 0 xu1.m 0 1
emb_d rmd 0 xu1.b 0 1
xmb   rmd vbp rms vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
emc_s rcs 0 xu1.c 0 1
emc_d rcd 0 out1 0 1
xmc   rcd vbp rcs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2

.control
set wr_singlescale

* unit current and mismatch at Vout 0.5 V
op
let i1 = i(vout1)
let i2 = i(vout2)
let unit_current  = i1 * 1e9
let unit_mismatch = (i1 / i2 - 1) / sqrt(2) * 100
let vbp_volts     = v(vbp)
let dummy_current = -i(vdum) * 1e9
echo "unit_current = $&unit_current"
echo "unit_mismatch = $&unit_mismatch"
echo "vbp = $&vbp_volts"
echo "dummy_current = $&dummy_current"

* saturation margins at Vout 0.9 V
alter vout1 dc 0.9
op
let vsd_mirror  = v(xu1.m) - v(xu1.b)
let vsd_cascode = v(xu1.c) - v(out1)
let mirror_margin  = vsd_mirror - @m.xmb.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_margin = vsd_cascode - @m.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let replica_error  = (@m.xmb.msky130_fd_pr__pfet_01v8[id] / i(vout1) - 1) * 100
let cascode_error  = (@m.xmc.msky130_fd_pr__pfet_01v8[id] / i(vout1) - 1) * 100
echo "mirror_margin = $&mirror_margin"
echo "cascode_margin = $&cascode_margin"
echo "replica_error = $&replica_error"
echo "cascode_replica_error = $&cascode_error"

* compliance over Vout 0.1 V to 0.9 V
dc vout1 0.1 0.9 0.01
let iout = i(vout1)
meas dc i_max max iout
meas dc i_min min iout
meas dc i_mid find iout at=0.5
let unit_compliance = (i_max - i_min) / i_mid * 100
echo "unit_compliance = $&unit_compliance"
.endc
.end
