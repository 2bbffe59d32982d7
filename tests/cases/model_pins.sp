* TIARS model pins: every code, EN low, and the sense of OUT and IREF
* ------------------------------------------------------------------------------
* model_pins.sp    behavioural DAC at its pins, for tests/test_views.tcl
* ------------------------------------------------------------------------------

.param vdd=1.8
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output held at 0.5 V
vdd   vdd 0 {vdd}
iref  iref 0 1u
vout  out 0 0.5

* enable and code, the bits at 0 V or VDD
ven   en 0 {vdd}
.func idacno_bit(code, weight) {floor(code / weight + 0.01) - 2 * floor(code / (2 * weight) + 0.01)}
vcode code 0 0
bb3   b3 0 v = {vdd} * idacno_bit(v(code), 8)
bb2   b2 0 v = {vdd} * idacno_bit(v(code), 4)
bb1   b1 0 v = {vdd} * idacno_bit(v(code), 2)
bb0   b0 0 v = {vdd} * idacno_bit(v(code), 1)

xdac  vdd 0 iref out en b3 b2 b1 b0 tiars_idac

* a second DAC on the same code into 1 MOhm, for the sense of OUT
iref2 iref2 0 1u
rload out2 0 1meg
xload vdd 0 iref2 out2 en b3 b2 b1 b0 tiars_idac

.control
set numdgt = 10
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vcode dc = $code
  op
  let i_code$code = i(vout)
  print i_code$code
  if $code eq 0
    let v_load = v(out2)
    let v_iref = v(iref)
    let i_supply = -i(vdd)
    print v_load v_iref i_supply
  end
end

* EN low at codes 15 and 0
alter ven dc = 0
op
let i_off_code15 = i(vout)
print i_off_code15
alter vcode dc = 0
op
let i_off_code0 = i(vout)
print i_off_code0
.endc
.end
