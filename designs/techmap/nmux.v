// ---------------------------------------------------------------------------
// nmux.v  Inverting multiplexer on mux2i_1
// ---------------------------------------------------------------------------
module \$_NMUX_ (A, B, S, Y);
    input  A;
    input  B;
    input  S;
    output Y;

    sky130_fd_sc_hd__mux2i_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule
