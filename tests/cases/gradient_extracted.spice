* Hand-written in the form of a hierarchical ext2spice netlist of the DAC

.subckt tiars_nand2 A B Y VDD VSS
X0 VSS B a_256_47# VSS sky130_fd_pr__nfet_01v8 ad=0.2268 pd=2.22 as=0.1176 ps=1.12 w=0.84 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.12 as=0.2268 ps=2.22 w=0.84 l=0.15
X2 a_256_47# A Y VSS sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2268 ps=2.22 w=0.84 l=0.15
X3 VDD B Y VDD sky130_fd_pr__pfet_01v8_hvt ad=0.2268 pd=2.22 as=0.1176 ps=1.12 w=0.84 l=0.15
.ends

.subckt tiars_nor2 A B Y VDD VSS
X0 VSS B Y VSS sky130_fd_pr__nfet_01v8 ad=0.1404 pd=1.58 as=0.0728 ps=0.8 w=0.52 l=0.15
X1 a_256_334# A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1764 pd=1.54 as=0.3402 ps=3.06 w=1.26 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0728 pd=0.8 as=0.1404 ps=1.58 w=0.52 l=0.15
X3 Y B a_256_334# VDD sky130_fd_pr__pfet_01v8_hvt ad=0.3402 pd=3.06 as=0.1764 ps=1.54 w=1.26 l=0.15
.ends

.subckt tiars_unit_cs VDD VBP VBC G OUT
X0 c G b VDD sky130_fd_pr__pfet_01v8 ad=0.1775 pd=1.5 as=0.115 ps=1 w=0.42 l=0.5
X1 b VBP m VDD sky130_fd_pr__pfet_01v8 ad=0.115 pd=1 as=0.19625 ps=1.67 w=0.5 l=20
X2 VDD VBP m VDD sky130_fd_pr__pfet_01v8 ad=0.1425 pd=1.57 as=0.19625 ps=1.67 w=0.5 l=20
X3 OUT VBC c VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.1775 ps=1.5 w=1 l=0.2
.ends

.subckt tiars_unit_dummy VDD
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1775 pd=1.5 as=1.385 ps=12.44 w=0.42 l=0.5
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.115 pd=1 as=0 ps=0 w=0.5 l=20
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1425 pd=1.57 as=0 ps=0 w=0.5 l=20
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0 ps=0 w=1 l=0.2
.ends

.subckt tiars_idac_array G0 G1 VSS VBC OUT VBP VDD
XS1_r1_c3 VDD VBP VBC G1 OUT tiars_unit_cs
XR_r0_c0 VDD VBP VBC VSS VBP tiars_unit_cs
XD_r0_c5 VDD tiars_unit_dummy
XS0_r0_c1 VDD VBP VBC G0 OUT tiars_unit_cs
.ends

.subckt tiars_idac VDD VSS OUT G0 G1 VBC VBP
Xtiars_idac_array_0 G0 G1 VSS VBC OUT VBP VDD tiars_idac_array
.ends
