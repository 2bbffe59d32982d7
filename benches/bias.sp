* TIARS bias bench: supply overhead, bias margins and reference of tiars_idac
* ------------------------------------------------------------------------------
* bias.sp    DAC bias current, device margins and IREF voltage
* ------------------------------------------------------------------------------

.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code
ven   en 0 {vdd}
vb3   b3 0 0
vb2   b2 0 0
vb1   b1 0 0
vb0   b0 0 0

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* Replicas of the S0 unit's drain-side mirror device and cascode copy its
* node voltages through buffers, so the model reports vdsat at its bias.
* Extracted device names change with the layout, so they cannot be probed.
emb_s rms 0 xdac.xcore.xarray.xs0_r3_c16.m 0 1
emb_d rmd 0 xdac.xcore.xarray.xs0_r3_c16.b 0 1
xmb   rmd iref rms vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
emc_s rcs 0 xdac.xcore.xarray.xs0_r3_c16.c 0 1
emc_d rcd 0 out 0 1
xmc   rcd iref rcs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2

.control
set numdgt = 10
let supply = @vdd[dc]
set high = "$&supply"

* supply current beyond the output, every level
foreach level 0 1 2 3 4 5 6 7 8
  let rest = $level
  let bit3 = rest ge 8
  let rest = rest - 8 * bit3
  let bit2 = rest ge 4
  let rest = rest - 4 * bit2
  let bit1 = rest ge 2
  let bit0 = rest - 2 * bit1

  let volts3 = bit3 * $high
  let volts2 = bit2 * $high
  let volts1 = bit1 * $high
  let volts0 = bit0 * $high
  alter vb3 dc = $&volts3
  alter vb2 dc = $&volts2
  alter vb1 dc = $&volts1
  alter vb0 dc = $&volts0
  op

  let overhead_k$level = (-i(vdd) - i(vout)) * 1e6
  print overhead_k$level
  if $level eq 0
    let vref = v(iref)
    let level0 = i(vout)
    set level0 = "$&level0"
    print vref
  end
end

* and off, with the code left at level 8
alter ven dc = 0
op
let overhead_off = (-i(vdd) - i(vout)) * 1e6
print overhead_off
alter ven dc = $high

* margins at level 8 and Vout 0.9 V, where the stack has least headroom
alter vout dc = 0.9
op
let mirror_margin  = v(xdac.xcore.xarray.xs0_r3_c16.m) - v(xdac.xcore.xarray.xs0_r3_c16.b) - @m.xmb.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_margin = v(xdac.xcore.xarray.xs0_r3_c16.c) - v(out) - @m.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let replica_error  = (@m.xmb.msky130_fd_pr__pfet_01v8[id] * 255 / i(vout) - 1) * 100
print mirror_margin cascode_margin replica_error

* Gain from IREF to I(0) over a 5 % step of the sink. Each analysis has
* its own plot, so level 0 is carried over in a variable.
alter vout dc = 0.5
alter vb3 dc = 0
alter iref dc = 1.05u
op
let iref_slope = (i(vout) - $level0) / 0.05e-6
print iref_slope
.endc
.end
