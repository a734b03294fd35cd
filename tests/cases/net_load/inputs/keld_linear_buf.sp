* ---------------------------------------------------------------------------
* keld_linear_buf.sp  Linear buffer stand-in without transistors
* ---------------------------------------------------------------------------
* Y follows A through 1 kOhm, so with the deck's capacitor on Y each output
* edge is the input ramp filtered by one RC.
.subckt keld_linear_buf A VGND VNB VPB VPWR Y
RDRIVE A Y 1k
.ends
