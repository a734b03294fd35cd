// ---------------------------------------------------------------------------
// nmux.v  Inverting multiplexer on the mux2i cell
// ---------------------------------------------------------------------------
// map_design.sh fills in each cell and pin name, as found in the Liberty for
// the gate of designs/gates.v.
module \$_NMUX_ (A, B, S, Y);
    input  A;
    input  B;
    input  S;
    output Y;

    `MUX2I _TECHMAP_REPLACE_ (.`MUX2I_A0(A), .`MUX2I_A1(B), .`MUX2I_S(S), .`MUX2I_Y(Y));
endmodule
