// ---------------------------------------------------------------------------
// pass_through.v  Output wired to input, no cell
// ---------------------------------------------------------------------------
module pass_through (a, y);
    input  a;
    output y;

    assign y = a;
endmodule
