* TIARS levels Monte Carlo deck, filled in by montecarlo/mc_levels.tcl
* ------------------------------------------------------------------------------
* levels_mc.sp    fixed-seed mismatch samples of every DAC level
* ------------------------------------------------------------------------------

.lib @LIBRARY@ tt_mm
.include @DAC@
.param vdd=1.8
.temp 27
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code
ven   en 0 {vdd}
.include @CODE@

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

.control
* Mismatch is drawn when the netlist is set up, so each seed takes one
* reset, and the levels within it step by alter on the code source.
let seed = @FIRST@
let last = @LAST@
while seed <= last
  setseed $&seed
  reset
  set currents = ( )
  foreach level 0 1 2 3 4 5 6 7 8
    alter vcode dc = $level
    op
    let current = i(vout)
    set currents = ( $currents "$&current" )
  end
  echo sample $&seed $currents
  let seed = seed + 1
end
.endc
.end
