* Netlist check case: aged clkinv_8 with a letter l in place of a digit in one offset value
* made-up shifts, 0.0312 V on X0 rising by 0.00137 V per pfet
* instance  alpha  dvth_v
* X0  0.5  0.0312
* X3  0.5  0.03257
* X6  0.5  0.03394
* X8  0.5  0.03531
* X10  0.5  0.03668
* X11  0.5  0.03805
* X12  0.5  0.03942
* X13  0.5  0.04079
* X14  0.5  0.04216
* X15  0.5  0.04353
* X16  0.5  0.0449
* X19  0.5  0.04627
.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y X0_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y X3_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Y X6_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 Y X8_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X10 VPWR X10_aged_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 VPWR X11_aged_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 VPWR X12_aged_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X13 VPWR X13_aged_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X14 VPWR X14_aged_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X15 VPWR X15_aged_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X16 Y X16_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X17 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X19 Y X19_aged_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
VX0_age X0_aged_gate A 0.03l2
VX3_age X3_aged_gate A 0.03257
VX6_age X6_aged_gate A 0.03394
VX8_age X8_aged_gate A 0.03531
VX10_age X10_aged_gate A 0.03668
VX11_age X11_aged_gate A 0.03805
VX12_age X12_aged_gate A 0.03942
VX13_age X13_aged_gate A 0.04079
VX14_age X14_aged_gate A 0.04216
VX15_age X15_aged_gate A 0.04353
VX16_age X16_aged_gate A 0.0449
VX19_age X19_aged_gate A 0.04627
.ends
