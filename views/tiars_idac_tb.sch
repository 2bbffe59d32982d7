v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tiars_idac_tb.sch    testbench of the DAC symbol at level 5
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {tiars_idac.sym} 600 -300 0 0 {name=xdac}
C {lab_pin.sym} 600 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -200 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 -340 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 -300 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 -260 0 0 {name=l5 sig_type=std_logic lab=IDACNO[3:0]}
C {lab_pin.sym} 700 -300 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {vsource.sym} 100 -300 0 0 {name=Vdd value=1.8}
C {lab_pin.sym} 100 -330 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -270 0 0 {name=l8 sig_type=std_logic lab=0}
C {isource.sym} 200 -300 0 0 {name=Iref value=1u}
C {lab_pin.sym} 200 -330 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 200 -270 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 300 -300 0 0 {name=Vout value=0.5}
C {lab_pin.sym} 300 -330 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 -270 0 0 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} 400 -300 0 0 {name=Ven value=1.8}
C {lab_pin.sym} 400 -330 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 -270 0 0 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 100 -100 0 0 {name=Vb3 value=0}
C {lab_pin.sym} 100 -130 0 0 {name=l15 sig_type=std_logic lab=IDACNO[3]}
C {lab_pin.sym} 100 -70 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 200 -100 0 0 {name=Vb2 value=1.8}
C {lab_pin.sym} 200 -130 0 0 {name=l17 sig_type=std_logic lab=IDACNO[2]}
C {lab_pin.sym} 200 -70 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 300 -100 0 0 {name=Vb1 value=0}
C {lab_pin.sym} 300 -130 0 0 {name=l19 sig_type=std_logic lab=IDACNO[1]}
C {lab_pin.sym} 300 -70 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 400 -100 0 0 {name=Vb0 value=1.8}
C {lab_pin.sym} 400 -130 0 0 {name=l21 sig_type=std_logic lab=IDACNO[0]}
C {lab_pin.sym} 400 -70 0 0 {name=l22 sig_type=std_logic lab=0}
C {code_shown.sym} 800 -400 0 0 {name=control only_toplevel=true value="
.option klu gmin=1e-15 reltol=1e-5 abstol=1e-15
.control
set numdgt = 10
op
let i_5 = i(vout)
print i_5
.endc
"}
