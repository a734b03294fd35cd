// ---------------------------------------------------------------------------
// adder4.v  4-bit adder with a multiplexed three-state bus and flags
// ---------------------------------------------------------------------------
// The full adders are placed on the full-adder cell after extract_fa, the
// output multiplexer on the mux2i and inverter cells, the bus drivers on the
// three-state buffer and inverter cells, and the zero and overflow logic on
// the nor4 and inverter cells, all by techmap. The equal-sign term of the
// overflow flag is a2bb2o_2, instantiated below because no generic gate
// places it.
module adder4 (a, b, cin, sel, oe, y, cout, zero, overflow);
    input  [3:0] a;
    input  [3:0] b;
    input        cin;
    input        sel;
    input        oe;
    output [3:0] y;
    output       cout;
    output       zero;
    output       overflow;

    wire   [3:0] sum;
    wire   [3:0] selected;
    wire   [4:0] carry;
    wire         same_sign;

    // Ripple carry, one full adder per bit. Written per bit, every adder is
    // found by extract_fa, which misses the lookahead carries that synth
    // builds from a + b + cin.
    assign carry[0] = cin;
    assign cout     = carry[4];

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            assign sum[i]       = a[i] ^ b[i] ^ carry[i];
            assign carry[i + 1] = (a[i] & b[i]) | (a[i] & carry[i]) | (b[i] & carry[i]);
        end
    endgenerate

    // Output multiplexer, sum or operand a
    assign selected = sel ? sum : a;

    // Bus drivers, y floating while oe is low. As in mux_bus, bufif1 avoids
    // the frontend's tri-state warning on "oe ? selected : 4'bz".
    generate
        for (i = 0; i < 4; i = i + 1) begin : bus
            bufif1 driver (y[i], selected[i], oe);
        end
    endgenerate

    // Flags
    assign zero = ~|sum;

    // X = (B1 & B2) | (!A1_N & !A2_N), true when both signs are equal
    sky130_fd_sc_hd__a2bb2o_2 sign_compare (
        .A1_N (a[3]),
        .A2_N (b[3]),
        .B1   (a[3]),
        .B2   (b[3]),
        .X    (same_sign)
    );

    assign overflow = same_sign & (sum[3] ^ a[3]);
endmodule
