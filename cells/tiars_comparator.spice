* ------------------------------------------------------------------------------
* tiars_comparator.spice    StrongARM comparator with signed trim schematic
* ------------------------------------------------------------------------------
* The comparator decides on the rising edge of CLK. TRIM0 to TRIM6 are a
* binary magnitude and TRIM7 its sign. A positive word enables fingers beside
* XM1, which moves the trip point (INP - INN) up.
*
* Each trim bit is 2^k identical units of a long finger and a switch, so
* the bit ratios do not rest on device sizes. The switch sits in the drain.
* With it in the source, the floating sources of the off units kept the
* last input, which gave 3.75 mV of hysteresis at tt and common mode 0.5 V. mult= sets the kit's mismatch
* sigma and m= the size, so a finger count needs both.

.subckt tiars_comparator INP INN CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 OUTP OUTN VDD VSS

* clock
xiclk CLK   clkb  VDD VSS tiars_inv

* tail, long for a small leakage at 125 C
XMT   s     clkb  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=2    mult=2 m=2

* input pair
XM1   p     INP   s   VDD sky130_fd_pr__pfet_01v8 w=4    l=1    mult=8 m=8
XM2   q     INN   s   VDD sky130_fd_pr__pfet_01v8 w=4    l=1    mult=8 m=8

* latch
XM3   x     y     p   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.5
XM4   y     x     q   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.5
XM5   x     y     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5
XM6   y     x     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5

* reset
XR1   p     clkb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2   q     clkb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3   x     clkb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR4   y     clkb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* trim sign and bit enables, low to enable
xisg  TRIM7 pos   VDD VSS tiars_inv
xep0  TRIM0 pos   enp0 VDD VSS tiars_nand2
xen0  TRIM0 TRIM7 enn0 VDD VSS tiars_nand2
xep1  TRIM1 pos   enp1 VDD VSS tiars_nand2
xen1  TRIM1 TRIM7 enn1 VDD VSS tiars_nand2
xep2  TRIM2 pos   enp2 VDD VSS tiars_nand2
xen2  TRIM2 TRIM7 enn2 VDD VSS tiars_nand2
xep3  TRIM3 pos   enp3 VDD VSS tiars_nand2
xen3  TRIM3 TRIM7 enn3 VDD VSS tiars_nand2
xep4  TRIM4 pos   enp4 VDD VSS tiars_nand2
xen4  TRIM4 TRIM7 enn4 VDD VSS tiars_nand2
xep5  TRIM5 pos   enp5 VDD VSS tiars_nand2
xen5  TRIM5 TRIM7 enn5 VDD VSS tiars_nand2
xep6  TRIM6 pos   enp6 VDD VSS tiars_nand2
xen6  TRIM6 TRIM7 enn6 VDD VSS tiars_nand2

* trim units beside XM1
XSP0  p     enp0  dp0   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1  m=1
XTP0  dp0   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=1  m=1
XSP1  p     enp1  dp1   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=2  m=2
XTP1  dp1   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=2  m=2
XSP2  p     enp2  dp2   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4  m=4
XTP2  dp2   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=4  m=4
XSP3  p     enp3  dp3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=8  m=8
XTP3  dp3   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=8  m=8
XSP4  p     enp4  dp4   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=16 m=16
XTP4  dp4   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=16 m=16
XSP5  p     enp5  dp5   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=32 m=32
XTP5  dp5   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=32 m=32
XSP6  p     enp6  dp6   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=64 m=64
XTP6  dp6   INP   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=64 m=64

* trim units beside XM2
XSN0  q     enn0  dn0   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1  m=1
XTN0  dn0   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=1  m=1
XSN1  q     enn1  dn1   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=2  m=2
XTN1  dn1   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=2  m=2
XSN2  q     enn2  dn2   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=4  m=4
XTN2  dn2   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=4  m=4
XSN3  q     enn3  dn3   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=8  m=8
XTN3  dn3   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=8  m=8
XSN4  q     enn4  dn4   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=16 m=16
XTN4  dn4   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=16 m=16
XSN5  q     enn5  dn5   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=32 m=32
XTN5  dn5   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=32 m=32
XSN6  q     enn6  dn6   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=64 m=64
XTN6  dn6   INN   s   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    mult=64 m=64

* The latch outputs reach the set-reset latch through inverters, so that
* its toggling does not kick x and y while they regenerate.
xbx   x     xb    VDD VSS tiars_inv
xby   y     yb    VDD VSS tiars_inv
xsr1  yb    sqb   sq  VDD VSS tiars_nand2
xsr2  xb    sq    sqb VDD VSS tiars_nand2
xbo1  sqb   OUTP  VDD VSS tiars_inv
xbo2  sq    OUTN  VDD VSS tiars_inv
.ends
