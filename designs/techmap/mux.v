// ---------------------------------------------------------------------------
// mux.v  Multiplexer on mux2i_1 and clkinv_8
// ---------------------------------------------------------------------------
module \$_MUX_ (A, B, S, Y);
    input  A;
    input  B;
    input  S;
    output Y;

    wire   inverted;

    sky130_fd_sc_hd__mux2i_1  select (.A0(A), .A1(B), .S(S), .Y(inverted));
    sky130_fd_sc_hd__clkinv_8 restore (.A(inverted), .Y(Y));
endmodule
