* TIARS settling bench: output settling after code steps among levels 0 to 4
* ------------------------------------------------------------------------------
* settling.sp    DAC code steps into 1 MOhm parallel with 2 pF
* ------------------------------------------------------------------------------

.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* Band of the tight_* figures, read beside the 0.1 % band of settle_*.
* A run with tight_band=1e-3 gives tight_* equal to settle_*.
.param tight_band=0.8e-3
.csparam tight = {tight_band}

* supply, reference sink and load
vdd    vdd 0 {vdd}
iref   iref 0 1u
rload  out 0 1meg
cload  out 0 2p

* enable and code
ven    en 0 {vdd}
.include code.inc

xdac   vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* Ideal 700 nA step into the same load at the first code step, so that the
* measurement below is held to R C ln(dV / band).
iideal 0 ideal dc 0 pwl(0 0 10u 0 10.001u 700n)
rideal ideal 0 1meg
cideal ideal 0 2p

.control
set numdgt = 10
let first  = 10e-6
let window = 120e-6
let tail   = 10e-6
let band   = 1e-3

* Every ordered pair of levels 0 to 3 once, then 4 to 3 from an output
* clipped above compliance, one step every window from the first. The code
* moves in 1 ps and the bits follow through the code include's 1 ns low pass.
set steps = ( 1 2 3 0 2 1 3 2 0 3 1 0 4 3 )
alter @vcode[pwl] = [ 0 0 10u 0 10.000001u 1 130u 1 130.000001u 2 250u 2 250.000001u 3 370u 3 370.000001u 0 490u 0 490.000001u 2 610u 2 610.000001u 1 730u 1 730.000001u 3 850u 3 850.000001u 2 970u 2 970.000001u 0 1090u 0 1090.000001u 3 1210u 3 1210.000001u 1 1330u 1 1330.000001u 0 1450u 0 1450.000001u 4 1570u 4 1570.000001u 3 ]
let stop = first + 14 * window
tran 0.1u $&stop 0 0.5u

* output waveform, for the datasheet's plot of the slowest step
wrdata settling_out.txt v(out)

* In each window the final value is the mean of its last 10 us, and the
* settling time runs from the step to the last exit from the 0.1 % band.
* An output that still moves by a tenth of the band over those 10 us has
* no final value, so the step prints no figure and the worst case fails.
let start = first
set from  = 0
foreach to $steps
  let end = start + window
  let begin = end - tail
  meas tran final_{$from}to{$to} avg v(out) from=$&begin to=$&end
  meas tran top_{$from}to{$to} max v(out) from=$&begin to=$&end
  meas tran bottom_{$from}to{$to} min v(out) from=$&begin to=$&end
  let final = final_{$from}to{$to}
  let drift = (top_{$from}to{$to} - bottom_{$from}to{$to}) / abs(final)
  let error = abs(v(out) / final - 1)
  if $to eq 4
    echo "step $from to $to drives the output above compliance and has no figure"
  else
    if drift gt band / 10
      let moving = drift * 100
      echo "step $from to $to still moves by $&moving % over its last 10 us and has no figure"
    else
      meas tran last_{$from}to{$to} when error=$&band cross=last from=$&start to=$&end
      let settle_{$from}to{$to} = (last_{$from}to{$to} - start) * 1e6
      print settle_{$from}to{$to}
      meas tran tight_last_{$from}to{$to} when error=$&tight cross=last from=$&start to=$&end
      let tight_{$from}to{$to} = (tight_last_{$from}to{$to} - start) * 1e6
      print tight_{$from}to{$to}
    end
  end
  set from = $to
  let start = end
end

* the ideal step, measured as above
let end   = first + window
let begin = end - tail
meas tran ideal_final avg v(ideal) from=$&begin to=$&end
let error = abs(v(ideal) / ideal_final - 1)
meas tran ideal_last when error=$&band cross=last from=$&first to=$&end
let ideal_settle = (ideal_last - first) * 1e6
let ideal_hand   = 1meg * 2p * ln(1 / band) * 1e6
let ideal_error  = (ideal_settle / ideal_hand - 1) * 100
print ideal_settle ideal_hand ideal_error
.endc
.end
