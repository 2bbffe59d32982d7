* TIARS coupling bench: OUT-to-IREF capacitance of tiars_idac at 1 MHz
* ------------------------------------------------------------------------------
* coupling.sp    current into IREF from an AC drive on OUT
* ------------------------------------------------------------------------------

.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15

* supply, reference sink and output
vdd    vdd 0 {vdd}
iref   iref 0 1u
vout   out 0 dc 0.5 ac 1

* IREF keeps its DC value and is an AC ground through 1 F
vprobe iref hold 0
chold  hold 0 1

* enable and code
ven    en 0 {vdd}
.include code.inc

xdac   vdd 0 iref out en b3 b2 b1 b0 tiars_idac

.control
set numdgt = 10
alter vcode dc = 8
ac lin 1 1meg 1meg
let out_iref_ac = imag(i(vprobe)) / (2 * pi * 1meg) * 1e15
let out_iref_loss = real(i(vprobe)) * 1e9
print out_iref_ac out_iref_loss
.endc
.end
