// ---------------------------------------------------------------------------
// three_state.v  Liberty three-state outputs made readable by eval
// ---------------------------------------------------------------------------
// read_liberty builds a $tribuf from each three_state attribute, and eval
// cannot evaluate $tribuf. Mapped onto bufif1 primitives, which the Verilog
// frontend reads as multiplexers with a z input, the output evaluates to z
// while it floats.
module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;

    input  [WIDTH-1:0] A;
    input              EN;
    output [WIDTH-1:0] Y;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            bufif1 driver (Y[i], A[i], EN);
        end
    endgenerate
endmodule
