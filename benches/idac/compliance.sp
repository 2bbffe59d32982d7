* TIARS compliance bench: output current of every level over Vout 0.1 V to 0.9 V
* ------------------------------------------------------------------------------
* compliance.sp    DAC output current against output voltage
* ------------------------------------------------------------------------------

.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code
ven   en 0 {vdd}
.include code.inc

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* One unit on and one off, biased from IREF with their outputs following
* OUT, for the hand figure of level 0: the on unit's own change and the
* junction leakage of the 254 off units' OUT drains.
xon   vdd iref iref 0 onout tiars_unit_cs
eon   onout 0 out 0 1
xoff  vdd iref iref vdd offout tiars_unit_cs
eoff  offout 0 out 0 1

.control
set numdgt = 10
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level

  * Change over the range, against the current at 0.5 V. The current falls
  * steadily with Vout, so steps of 50 mV find the same extremes as 20 mV.
  * Each level is found at 0.5 V and swept from there up and then down,
  * because with wire resistance at ss -40 C no operating point is found
  * at 0.1 V or at 0.9 V from scratch.
  * The downward sweep opens a plot of its own, so the figures of the
  * upward one are read from its plot by name.
  dc vout 0.5 0.9 0.05
  let iout = i(vout)
  meas dc up_max max iout
  meas dc up_min min iout
  meas dc mid find iout at=0.5
  meas dc on_up find i(eon) at=0.9
  meas dc off_up find i(eoff) at=0.9
  wrdata compliance_k{$level}_up.txt iout
  set up_plot = $curplot

  dc vout 0.5 0.1 -0.05
  let iout = i(vout)
  meas dc down_max max iout
  meas dc down_min min iout
  wrdata compliance_k{$level}_down.txt iout
  let i_mid = {$up_plot}.mid
  let on_high = {$up_plot}.on_up
  let off_high = {$up_plot}.off_up
  let i_max = {$up_plot}.up_max
  if down_max gt i_max
    let i_max = down_max
  end
  let i_min = {$up_plot}.up_min
  if down_min lt i_min
    let i_min = down_min
  end
  let compliance_k$level = (i_max - i_min) / i_mid * 100
  print compliance_k$level

  if $level eq 0
    * the last point of the downward sweep, 0.1 V, which meas cannot find
    * by value where the sweep ends a rounding above it
    let last = length(iout) - 1
    let on_low = i(eon)[last]
    let off_low = i(eoff)[last]
    let on_change  = (on_low - on_high) / i_mid * 100
    let off_change = 254 * (off_low - off_high) / i_mid * 100
    let level0_hand = on_change + off_change
    let level0_hand_error = (compliance_k0 / level0_hand - 1) * 100
    let off_unit_pa = off_low * 1e12
    print on_change off_change off_unit_pa level0_hand level0_hand_error
  end
end
.endc
.end
