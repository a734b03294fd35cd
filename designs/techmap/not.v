// ---------------------------------------------------------------------------
// not.v  Inverter on clkinv_8
// ---------------------------------------------------------------------------
module \$_NOT_ (A, Y);
    input  A;
    output Y;

    sky130_fd_sc_hd__clkinv_8 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
