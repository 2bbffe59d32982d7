* TIARS levels smoke bench: every level and off of tiars_idac at Vout 0.5 V
* ------------------------------------------------------------------------------
* levels_smoke.sp    DAC output current at each code and off
* ------------------------------------------------------------------------------

* gmin stays at 1e-15 S because at the default 1e-12 S the 254 off units
* add 0.33 nA to level 0 and most of the off reading is simulator conductance.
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
set numdgt = 10

* Each setup of the DAC's instances costs far more than an analysis, so
* the code steps by alter on the code source and never by reset.
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op

  let i_level$level = i(vout) * 1e9
  print i_level$level
end

* off, with the code left at level 8
alter ven dc = 0
op
let i_off = i(vout) * 1e9
print i_off
.endc
.end
