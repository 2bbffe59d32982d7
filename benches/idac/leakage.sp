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

* EN low
ven   en 0 0
.include code.inc

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* one off unit, biased from IREF with its output following OUT
xoff  vdd iref iref vdd offout tiars_unit_cs
eoff  offout 0 out 0 1

.control
set numdgt = 10

* off current at codes 0 and 8; the larger is the figure
alter vcode dc = 0
op
let off_leakage_k0 = abs(i(vout)) * 1e9
let off_unit_pa = abs(i(eoff)) * 1e12
set off_leakage_k0 = "$&off_leakage_k0"
set off_unit_pa = "$&off_unit_pa"

alter vcode dc = 8
op
let off_leakage_k8 = abs(i(vout)) * 1e9
let off_leakage_k0 = $off_leakage_k0
let off_leakage = off_leakage_k0 * (off_leakage_k0 ge off_leakage_k8) + off_leakage_k8 * (off_leakage_k0 lt off_leakage_k8)
print off_leakage_k0 off_leakage_k8 off_leakage
set off_leakage = "$&off_leakage"

* 255 off units at the lone unit's current
let off_unit_pa = $off_unit_pa
let leakage_hand = 255 * off_unit_pa * 1e-3
let leakage_hand_error = (off_leakage / leakage_hand - 1) * 100
print off_unit_pa leakage_hand leakage_hand_error

* The reading must not move when gmin is lowered tenfold, or it is
* simulator conductance and not junction leakage. One off unit that reads
* under ten times the current gmin carries from VDD (18 fA at 1e-15 S and
* 1.8 V) is at the simulator's floor, as at 27 C and below, and at -40 C
* the lower gmin does not converge, so the check is not taken there.
let floor_pa = 10 * 1e-15 * @vdd[dc] * 1e12
print floor_pa
if off_unit_pa gt floor_pa
  option gmin=1e-16
  op
  let low_gmin_k8 = abs(i(vout)) * 1e9
  set low_gmin_k8 = "$&low_gmin_k8"
  alter vcode dc = 0
  op
  let low_gmin_k0 = abs(i(vout)) * 1e9
  let low_gmin_k8 = $low_gmin_k8
  let low_gmin = low_gmin_k0 * (low_gmin_k0 ge low_gmin_k8) + low_gmin_k8 * (low_gmin_k0 lt low_gmin_k8)
  let gmin_change = (low_gmin / $off_leakage - 1) * 100
  print gmin_change
else
  echo "gmin check not taken: one off unit reads $&off_unit_pa pA, under the floor of $&floor_pa pA"
end
.endc
.end
