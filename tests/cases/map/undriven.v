// ---------------------------------------------------------------------------
// undriven.v  Inverter reading an undriven wire
// ---------------------------------------------------------------------------
// The check pass of synth warns that wire floating is used but has no driver.
module undriven (a, y, y_floating);
    input  a;
    output y;
    output y_floating;

    wire   floating;

    assign y          = ~a;
    assign y_floating = ~floating;
endmodule
