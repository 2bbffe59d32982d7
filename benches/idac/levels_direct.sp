* TIARS direct levels bench: each level timed on a capacitor ramp
* ------------------------------------------------------------------------------
* levels_direct.sp    DAC output current from C dV / dt, no operating point
* ------------------------------------------------------------------------------

.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply and reference sink
vdd    vdd 0 {vdd}
iref   iref 0 1u

* enable and code
ven    en 0 {vdd}
.include code.inc

xdac   vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* The ramp capacitor scales with the level, 40 pF x 2^k, so that every
* level takes about 200 us from 0.25 V to 0.75 V. Each transient starts
* from OUT held at 0.15 V by .ic. For the AC run the link resistor ties
* OUT to 0.5 V, and in the transient it is all but open.
cramp  out 0 40p
rlink  out hold 1e18
vhold  hold 0 dc 0.5 ac 1

* an ideal source timed the same way
iideal 0 ideal 100n
cideal ideal 0 40p
rideal ideal 0 1e18

.ic v(out)=0.15 v(ideal)=0.15

.control
set numdgt = 10

* Each analysis makes a plot of its own, so values that cross from one
* analysis to the next are carried in variables.
set weights = ( 1 2 4 8 16 32 64 128 256 )
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  let index = $level + 1
  set weight = $weights[$&index]

  * OUT capacitance of the DAC at this level, at 1 MHz with OUT held at
  * 0.5 V and the ramp capacitor and the ideal source taken out
  alter cramp = 1e-18
  alter rlink = 1m
  alter iideal dc = 0

  * the level as the levels bench reads it, an operating point at 0.5 V
  op
  let i_$level = i(vhold)
  print i_$level

  ac lin 1 1meg 1meg
  let c_out = imag(-i(vhold)) / (2 * pi * 1meg)
  set c_out = "$&c_out"

  * the ramp
  let ramp = 40p * $weight
  set ramp = "$&ramp"
  let source = 100n * $weight
  alter cramp = $ramp
  alter cideal = $ramp
  alter iideal dc = $&source
  alter rlink = 1e18
  tran 0.1u 260u 0 1u
  meas tran rise_low when v(out)=0.25 cross=1
  meas tran rise_high when v(out)=0.75 cross=1
  meas tran ideal_low when v(ideal)=0.25 cross=1
  meas tran ideal_high when v(ideal)=0.75 cross=1

  let c_out_ff_k$level = $c_out * 1e15
  let direct_i_$level = ($ramp + $c_out) * 0.5 / (rise_high - rise_low)
  let source_i = $ramp * 0.5 / (ideal_high - ideal_low)
  let ideal_error_k$level = (source_i / (100n * $weight) - 1) * 100
  print c_out_ff_k$level direct_i_$level ideal_error_k$level
end
.endc
.end
