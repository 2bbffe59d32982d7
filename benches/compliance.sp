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
  dc vout 0.1 0.9 0.05
  let iout = i(vout)
  meas dc i_max max iout
  meas dc i_min min iout
  meas dc i_mid find iout at=0.5
  let compliance_k$level = (i_max - i_min) / i_mid * 100
  print compliance_k$level

  if $level eq 0
    meas dc on_low find i(eon) at=0.1
    meas dc on_high find i(eon) at=0.9
    meas dc off_low find i(eoff) at=0.1
    meas dc off_high find i(eoff) at=0.9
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
