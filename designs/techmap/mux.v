// ---------------------------------------------------------------------------
// mux.v  Multiplexer on the mux2i and inverter cells
// ---------------------------------------------------------------------------
// map_design.sh fills in each cell and pin name, as found in the Liberty for
// the gate of designs/gates.v.
module \$_MUX_ (A, B, S, Y);
    input  A;
    input  B;
    input  S;
    output Y;

    wire   inverted;

    `MUX2I select (.`MUX2I_A0(A), .`MUX2I_A1(B), .`MUX2I_S(S), .`MUX2I_Y(inverted));
    `INVERTER restore (.`INVERTER_A(inverted), .`INVERTER_Y(Y));
endmodule
