* Subcircuits for the SPICE reader. The nand2 card is written in upper case
* and uses continuation lines, one of them after a comment line.

.subckt keld_buffer_chain A VGND VNB VPB VPWR X
Xinner A VGND VNB VPB VPWR mid sky130_fd_sc_hd__inv_1
Xouter mid VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_1
.ends

.SUBCKT sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB
+ VPWR Y
* pull-up
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt
* width and length on the next line
+ w=1e+06u l=150000u

* pull-down
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
x3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u
+   l=150000u
.ENDS
