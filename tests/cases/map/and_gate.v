// ---------------------------------------------------------------------------
// and_gate.v  Two-input AND with an inverted output
// ---------------------------------------------------------------------------
// No rule places the AND gate on clkinv_8 alone, so it is left unmapped.
module and_gate (a, b, y, y_n);
    input  a;
    input  b;
    output y;
    output y_n;

    assign y   = a & b;
    assign y_n = ~y;
endmodule
