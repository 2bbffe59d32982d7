* TIARS levels bench: raw output current of every level of tiars_idac
* ------------------------------------------------------------------------------
* levels.sp    DAC output current at each code, Vout 0.5 V
* ------------------------------------------------------------------------------

* gmin stays at 1e-15 S because at the default 1e-12 S the 254 off units
* add 0.33 nA to level 0.
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code
ven   en 0 {vdd}
.include code.inc

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

.control
* Each setup of the DAC's instances costs far more than an analysis, so
* the code steps by alter on the code source and never by reset.
set numdgt = 10
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op

  * raw current in A, for measure/spec.tcl
  let i_$level = i(vout)
  print i_$level
  if $level eq 0
    let iref_gain = i_0 / @iref[dc]
    print iref_gain
  end
end
.endc
.end
