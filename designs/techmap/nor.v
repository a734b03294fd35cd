// ---------------------------------------------------------------------------
// nor.v  Two-input NOR on nor4_4
// ---------------------------------------------------------------------------
// Inputs C and D are tied low, which leaves Y = !(A | B).
module \$_NOR_ (A, B, Y);
    input  A;
    input  B;
    output Y;

    sky130_fd_sc_hd__nor4_4 _TECHMAP_REPLACE_ (
        .A (A),
        .B (B),
        .C (1'b0),
        .D (1'b0),
        .Y (Y)
    );
endmodule
