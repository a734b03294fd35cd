// ---------------------------------------------------------------------------
// tbuf.v  Three-state buffer on the tbuf_n and inverter cells
// ---------------------------------------------------------------------------
// map_design.sh fills in each cell and pin name, as found in the Liberty for
// the gate of designs/gates.v. The inverter turns the active-high E of
// $_TBUF_ into the cell's active-low enable. Inverters of one enable net are
// merged into one after flatten.
module \$_TBUF_ (A, E, Y);
    input  A;
    input  E;
    output Y;

    wire   disabled;

    `INVERTER invert (.`INVERTER_A(E), .`INVERTER_Y(disabled));
    `TBUF_N drive (.`TBUF_N_A(A), .`TBUF_N_E_N(disabled), .`TBUF_N_Y(Y));
endmodule
