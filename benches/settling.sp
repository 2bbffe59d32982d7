* TIARS settling bench: output settling after every code step among levels 0 to 3
* ------------------------------------------------------------------------------
* settling.sp    DAC code steps into 1 MOhm parallel with 2 pF
* ------------------------------------------------------------------------------

.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* 12 steps, one for each ordered pair of levels 0 to 3, a window apart
.param window = 120u
.param edge   = 1n
.param first  = 10u

* supply, reference sink and load
vdd    vdd 0 {vdd}
iref   iref 0 1u
rload  out 0 1meg
cload  out 0 2p

* Levels 0 1 2 3 0 2 1 3 2 0 3 1 0, so IDACNO[1] and IDACNO[0] alone move.
ven    en 0 {vdd}
vb3    b3 0 0
vb2    b2 0 0
vb1    b1 0 dc 0 pwl(0 0
+ {first+1*window} 0 {first+1*window+edge} {vdd}
+ {first+3*window} {vdd} {first+3*window+edge} 0
+ {first+4*window} 0 {first+4*window+edge} {vdd}
+ {first+5*window} {vdd} {first+5*window+edge} 0
+ {first+6*window} 0 {first+6*window+edge} {vdd}
+ {first+8*window} {vdd} {first+8*window+edge} 0
+ {first+9*window} 0 {first+9*window+edge} {vdd}
+ {first+10*window} {vdd} {first+10*window+edge} 0)
vb0    b0 0 dc 0 pwl(0 0
+ {first} 0 {first+edge} {vdd}
+ {first+1*window} {vdd} {first+1*window+edge} 0
+ {first+2*window} 0 {first+2*window+edge} {vdd}
+ {first+3*window} {vdd} {first+3*window+edge} 0
+ {first+5*window} 0 {first+5*window+edge} {vdd}
+ {first+7*window} {vdd} {first+7*window+edge} 0
+ {first+9*window} 0 {first+9*window+edge} {vdd}
+ {first+11*window} {vdd} {first+11*window+edge} 0)

xdac   vdd 0 iref out en b3 b2 b1 b0 tiars_idac

.control
set numdgt = 10
let supply = @vdd[dc]
set high = "$&supply"

* Settled output of each level, from its operating point. The values are
* kept in a list variable, since vectors stay behind in each analysis' plot.
set finals = ( )
foreach level 0 1 2 3
  let bit1 = $level ge 2
  let bit0 = $level - 2 * bit1
  let volts1 = bit1 * $high
  let volts0 = bit0 * $high
  alter vb1 dc = $&volts1
  alter vb0 dc = $&volts0
  op
  let settled = v(out)
  set finals = ( $finals $&settled )
end
alter vb1 dc = 0
alter vb0 dc = 0

* the run and windows below follow the parameters first and window above
tran 0.1u 1.45m 0 0.5u

* Last time outside the band in each window. A window that ends outside
* the band has no last crossing to find, and reads as the whole window.
let window = 120e-6
let band   = 1e-3
let start  = 10e-6
set from = 0
foreach to 1 2 3 0 2 1 3 2 0 3 1 0
  let end = start + window
  let index = $to + 1
  let final = $finals[$&index]
  let error = abs(v(out) / final - 1)
  meas tran tail_{$from}to{$to} find error at=$&end
  let tail = tail_{$from}to{$to}
  if tail ge band
    let settle_{$from}to{$to} = window * 1e6
  else
    meas tran last_{$from}to{$to} when error=$&band cross=last from=$&start to=$&end
    let settle_{$from}to{$to} = (last_{$from}to{$to} - start) * 1e6
  end
  print settle_{$from}to{$to}
  set from = $to
  let start = end
end
.endc
.end
