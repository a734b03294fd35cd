// ---------------------------------------------------------------------------
// not.v  Inverter on the inverter cell
// ---------------------------------------------------------------------------
// map_design.sh fills in each cell and pin name, as found in the Liberty for
// the gate of designs/gates.v.
module \$_NOT_ (A, Y);
    input  A;
    output Y;

    `INVERTER _TECHMAP_REPLACE_ (.`INVERTER_A(A), .`INVERTER_Y(Y));
endmodule
