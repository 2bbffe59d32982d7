v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tiars_idac.sym    xschem symbol of the current DAC
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@IREF @@OUT @@EN @@IDACNO[3:0] @symname"
template="name=x1"
spice_sym_def="* tiars_idac is the extracted netlist, included by the caller"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IDACNO[3:0] dir=in}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {IREF} -75 -46 0 0 0.2 0.2 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
T {IDACNO[3:0]} -75 34 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
