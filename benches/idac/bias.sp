* TIARS bias bench: supply overhead, bias margins and reference of tiars_idac
* ------------------------------------------------------------------------------
* bias.sp    DAC bias current, device margins and IREF voltage
* ------------------------------------------------------------------------------

* At ss -40 C and level 7 Newton needs more than the default 100 iterations,
* and the transient fallback that follows reads a negative decoder current.
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15 itl1=1000

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.9

* enable and code
ven   en 0 {vdd}
.include code.inc

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* ==============================================================================
* Parts alone, each on its own supply
* ==============================================================================

* The decoder on the DAC's code, and one antenna tie-down with its drain low
* as on a gate line that is on. The DAC holds ten tie-downs on each gate
* line and ten on VSS.
vdec  vdec 0 {vdd}
xdec  en b3 b2 b1 b0 d0 d1 d2 d3 d4 d5 d6 d7 d8 vdec 0 tiars_idac_decoder
vtds  tds 0 {vdd}
vtdl  tdl 0 0
xtdl  tdl tds tiars_tiedown

* ==============================================================================
* Replicas
* ==============================================================================

* Replicas of the drain-side mirror device and the cascode of the S0 unit
* and of the S8 unit at row 3, column 28 copy their node voltages through
* buffers, so the model reports vdsat at their bias. Extracted devices are
* renumbered, and the S8 unit's inner nets carry Magic's position names.
vbody rbody 0 {vdd}
emb_s rms 0 xdac.xcore.xarray.xs0_r3_c16.m 0 1
emb_d rmd 0 xdac.xcore.xarray.xs0_r3_c16.b 0 1
xmb   rmd iref rms rbody sky130_fd_pr__pfet_01v8 w=0.5 l=20
emc_s rcs 0 xdac.xcore.xarray.xs0_r3_c16.c 0 1
emc_d rcd 0 out 0 1
xmc   rcd iref rcs rbody sky130_fd_pr__pfet_01v8 w=1 l=0.2

e8b_s r8ms 0 xdac.net_75_99_90_78 0 1
e8b_d r8md 0 xdac.net_75_99_111_105 0 1
xm8b  r8md iref r8ms rbody sky130_fd_pr__pfet_01v8 w=0.5 l=20
e8c_s r8cs 0 xdac.net_75_99_112_105 0 1
xm8c  rcd iref r8cs rbody sky130_fd_pr__pfet_01v8 w=1 l=0.2

.control
set numdgt = 10

* supply current beyond the output at every level, the decoder's and a
* low tie-down's, and the sum of the parts: the 1 uA of the sink, the
* decoder, and the tie-downs of the lines that are on and of VSS
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let overhead_k$level = (-i(vdd) - i(vout)) * 1e6
  let decoder_k$level = -i(vdec) * 1e6
  let tiedown = i(vtdl) * 1e6
  let parts_k$level = 1 + decoder_k$level + 10 * ($level + 2) * tiedown
  let parts_error_k$level = (overhead_k$level / parts_k$level - 1) * 100
  print overhead_k$level decoder_k$level parts_k$level parts_error_k$level
  if $level eq 0
    let vref = v(iref)
    let tiedown_pa = tiedown * 1e6
    print vref tiedown_pa
  end
end

* margins at level 8, where the stack has least headroom
let mirror_margin  = v(xdac.xcore.xarray.xs0_r3_c16.m) - v(xdac.xcore.xarray.xs0_r3_c16.b) - @m.xmb.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_margin = v(xdac.xcore.xarray.xs0_r3_c16.c) - v(out) - @m.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_margin_s8  = v(xdac.net_75_99_90_78) - v(xdac.net_75_99_111_105) - @m.xm8b.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_margin_s8 = v(xdac.net_75_99_112_105) - v(out) - @m.xm8c.msky130_fd_pr__pfet_01v8[vdsat]
let replica_error  = (@m.xmb.msky130_fd_pr__pfet_01v8[id] * 255 / i(vout) - 1) * 100
print mirror_margin cascode_margin mirror_margin_s8 cascode_margin_s8 replica_error

* and off, with the code left at level 8
alter ven dc = 0
op
let overhead_off = (-i(vdd) - i(vout)) * 1e6
let decoder_off = -i(vdec) * 1e6
let parts_off = 1 + decoder_off + 10 * i(vtdl) * 1e6
let parts_error_off = (overhead_off / parts_off - 1) * 100
print overhead_off decoder_off parts_off parts_error_off
let supply = @vdd[dc]
alter ven dc = $&supply

* Gain from IREF to I(0) over a 5 % step of the sink at Vout 0.5 V. Each
* analysis has its own plot, so level 0 is carried over in a variable.
alter vout dc = 0.5
alter vcode dc = 0
op
let level0 = i(vout)
set level0 = "$&level0"

* V(IREF) at both sink currents, for the behavioural model's reference node
let vref_base = v(iref)
print vref_base
alter iref dc = 1.05u
op
let iref_slope = (i(vout) - $level0) / 0.05e-6
print iref_slope
let vref_step = v(iref)
print vref_step
.endc
.end
