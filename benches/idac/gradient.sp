* TIARS gradient deck, filled in by measure/gradient.tcl
* ------------------------------------------------------------------------------
* gradient.sp    DAC levels under threshold gradients across the array
* ------------------------------------------------------------------------------

.lib @LIBRARY@ tt
.include @DAC@
.param vdd=1.8
.temp 27
* With a series source on every unit's mirror gates, gmin stepping fails at
* every operating point before source stepping finds it, which triples the
* time of a level, so gmin stepping is left out.
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15 gminsteps=0

* supply, reference sink and output
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code
ven   en 0 {vdd}
.include @CODE@

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* Every array unit shifts its mirror gates by gx x + gy y + gb (x^2 + y^2),
* with x and y its place in um from the array centre, so the three
* sources below set the gradients in V/um and V/um^2.
.global gx gy gb
vgx   gx 0 0
vgy   gy 0 0
vgb   gb 0 0

* one extracted unit alone, with its own gate shift, for the unit's curve
xlone vdd lonebp iref 0 loneout tiars_unit_cs
vlone lonebp iref 0
elone loneout 0 out 0 1

.control
set numdgt = 10

* unit curve, no gradient
let point = 0
foreach shift -0.02 -0.01 0 0.01 0.02
  let point = point + 1
  set tag = "p$&point"
  alter vlone dc = $shift
  op
  echo shift_{$tag} = $shift
  let i_unit_{$tag} = i(elone)
  print i_unit_{$tag}
end
alter vlone dc = 0

* levels with no gradient, then along x and along y in both senses, and a
* bowl, the code stepped by alter and never by reset
echo gradient_x = @GX@
echo gradient_y = @GY@
echo gradient_bowl = @GB@

* none
alter vgx dc = 0
alter vgy dc = 0
alter vgb dc = 0
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let i_none_{$level} = i(vout)
  print i_none_{$level}
end

* x
alter vgx dc = @GX@
alter vgy dc = 0
alter vgb dc = 0
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let i_x_{$level} = i(vout)
  print i_x_{$level}
end

* y
alter vgx dc = 0
alter vgy dc = @GY@
alter vgb dc = 0
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let i_y_{$level} = i(vout)
  print i_y_{$level}
end

* x reversed
alter vgx dc = -@GX@
alter vgy dc = 0
alter vgb dc = 0
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let i_x_minus_{$level} = i(vout)
  print i_x_minus_{$level}
end

* y reversed
alter vgx dc = 0
alter vgy dc = -@GY@
alter vgb dc = 0
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let i_y_minus_{$level} = i(vout)
  print i_y_minus_{$level}
end

* bowl
alter vgx dc = 0
alter vgy dc = 0
alter vgb dc = @GB@
foreach level 0 1 2 3 4 5 6 7 8
  alter vcode dc = $level
  op
  let i_bowl_{$level} = i(vout)
  print i_bowl_{$level}
end

.endc
.end
