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
vb3   b3 0 0
vb2   b2 0 0
vb1   b1 0 0
vb0   b0 0 0

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

.control
set numdgt = 10
let supply = @vdd[dc]
set high = "$&supply"

foreach level 0 1 2 3 4 5 6 7 8
  * code to IDACNO bits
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

  * Change over the range, against the current at 0.5 V. The current falls
  * steadily with Vout, so steps of 50 mV find the same extremes as 20 mV.
  dc vout 0.1 0.9 0.05
  let iout = i(vout)
  meas dc i_max max iout
  meas dc i_min min iout
  meas dc i_mid find iout at=0.5
  let compliance_k$level = (i_max - i_min) / i_mid * 100
  print compliance_k$level
end
.endc
.end
