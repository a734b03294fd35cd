// ---------------------------------------------------------------------------
// proof_enable.v  Three-state buffers replaced by their enables
// ---------------------------------------------------------------------------
// Read by the proof of tests/map_test.sh, where a driven output reads 1 and
// a floating one 0.
module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;

    input  [WIDTH-1:0] A;
    input              EN;
    output [WIDTH-1:0] Y;

    assign Y = {WIDTH{EN}};
endmodule
