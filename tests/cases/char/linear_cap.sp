* Linear test cell for the pin capacitance deck: 20 fF from A to VGND plus
* 5 fF from A to VPWR, so the charge over swing is 25 fF on either edge.
.subckt keld_linear_cap A VGND VNB VPB VPWR Y
C1 A VGND 20f
C2 A VPWR 5f
R1 Y VGND 1k
.ends
