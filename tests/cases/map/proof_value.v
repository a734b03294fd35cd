// ---------------------------------------------------------------------------
// proof_value.v  Three-state buffers replaced by their driven values
// ---------------------------------------------------------------------------
// Read by the proof of tests/map_test.sh, where a driven output reads its
// value and a floating one 0.
module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;

    input  [WIDTH-1:0] A;
    input              EN;
    output [WIDTH-1:0] Y;

    assign Y = A & {WIDTH{EN}};
endmodule
