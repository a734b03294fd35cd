// ---------------------------------------------------------------------------
// fa.v  Full adders from extract_fa on the full-adder cell
// ---------------------------------------------------------------------------
// map_design.sh fills in each cell and pin name, as found in the Liberty for
// the gate of designs/gates.v. X is the carry and Y the sum of $fa, one
// cell per bit.
module \$fa (A, B, C, X, Y);
    parameter WIDTH = 1;

    input  [WIDTH-1:0] A;
    input  [WIDTH-1:0] B;
    input  [WIDTH-1:0] C;
    output [WIDTH-1:0] X;
    output [WIDTH-1:0] Y;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            `FULL_ADDER adder (
                .`FULL_ADDER_A    (A[i]),
                .`FULL_ADDER_B    (B[i]),
                .`FULL_ADDER_CIN  (C[i]),
                .`FULL_ADDER_COUT (X[i]),
                .`FULL_ADDER_SUM  (Y[i])
            );
        end
    endgenerate
endmodule
