* ---------------------------------------------------------------------------
* keld_linear_ebuf.sp  Linear three-state stand-in without transistors
* ---------------------------------------------------------------------------
* Z follows A through 7.527 kOhm while TE_B is below VDD/2. With 10 kOhm from
* Z to the opposite rail it sits 1.027 V from that rail, and once the switch
* opens Z decays through the 10 kOhm into the load alone.
.subckt keld_linear_ebuf A TE_B VGND VNB VPB VPWR Z
RDRIVE A MID 7527
SOPEN  MID Z VGND TE_B keld_enable_switch
.ends

* Closed while -V(TE_B) is above -0.9 V, that is while TE_B is below 0.9 V;
* no hysteresis, so the switch opens at TE_B's 50% point
.model keld_enable_switch sw vt=-0.9 vh=0 ron=1e-3 roff=1e15
