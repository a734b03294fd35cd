* nor4_4 A-Y rise from the DC operating point, a second simulation for the arc deck's test
* A falls once from its settled high level (a 0.282311 ns slew, 20% to 80%)
* with B, C and D low, at a fixed 0.1 ps step, far under the deck's. The
* test puts the model library and netlist paths in place of the @ names.
.lib "@MODEL_LIB@" tt
.include "@NETLIST@"
.temp 25
VPWR VPWR 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VPB VPB 0 1.8
VA A 0 PWL(0 1.8 1e-9 1.8 1.470518333e-9 0)
VB B 0 0
VC C 0 0
VD D 0 0
XDUT A B C D VGND VNB VPB VPWR Y sky130_fd_sc_hd__nor4_4
CL Y 0 0.5f
.control
set num_threads=1
tran 0.1p 3n
meas tran direct_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran direct_transition trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
echo "DIRECT delay_s=$&direct_delay transition_s=$&direct_transition"
quit
.endc
.end
