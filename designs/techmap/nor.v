// ---------------------------------------------------------------------------
// nor.v  Two-input NOR on the nor4 cell
// ---------------------------------------------------------------------------
// map_design.sh fills in each cell and pin name, as found in the Liberty for
// the gate of designs/gates.v. Inputs C and D are tied low, which leaves
// Y = !(A | B).
module \$_NOR_ (A, B, Y);
    input  A;
    input  B;
    output Y;

    `NOR4 _TECHMAP_REPLACE_ (
        .`NOR4_A (A),
        .`NOR4_B (B),
        .`NOR4_C (1'b0),
        .`NOR4_D (1'b0),
        .`NOR4_Y (Y)
    );
endmodule
