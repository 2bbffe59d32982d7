* TIARS drift bench: every level of tiars_idac from -40 C to 125 C
* ------------------------------------------------------------------------------
* drift.sp    DAC output current at each code and temperature, Vout 0.5 V
* ------------------------------------------------------------------------------

* At gmin 1e-15 S, as in the levels bench, no operating point converges at
* tt and -40 C, and ngspice's transient fallback reads level 0 at 817 nA.
* At 1e-14 S every point converges, and the 254 off units' gmin current
* adds 0.008 nA to level 0 at every temperature alike: at 125 C it moves
* level 8's drift by 0.0003 % (doc/levels.md, section 10).
.option klu gmin=1e-14 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code
ven   en 0 {vdd}
.include code.inc

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* One unit on and one off, biased from IREF with their outputs following
* OUT, for the hand figure of level 0's change at 125 C
xon   vdd iref iref 0 onout tiars_unit_cs
eon   onout 0 out 0 1
xoff  vdd iref iref vdd offout tiars_unit_cs
eoff  offout 0 out 0 1

.control
* A dc sweep of temp restarts gmin stepping at every point and at -40 C
* fell back to a transient operating point, so each temperature is set
* by option and each level read by its own operating point. The code
* steps by alter on the code source and never by reset.
set numdgt = 10
let point = 0
foreach celsius -40 -20 0 27 50 75 100 125
  option temp=$celsius
  let point = point + 1
  set tag = "t$&point"
  echo temp_{$tag} = $celsius
  foreach level 0 1 2 3 4 5 6 7 8
    alter vcode dc = $level
    op

    * raw currents in A, for measure/spec.tcl drift
    let i_{$level}_{$tag} = i(vout)
    print i_{$level}_{$tag}
    if $level eq 0
      let i_on_{$tag} = i(eon)
      let i_off_{$tag} = i(eoff)
      print i_on_{$tag} i_off_{$tag}
    end
  end
end
.endc
.end
