// ---------------------------------------------------------------------------
// mux_bus.v  Four-input multiplexer of 4-bit words
// ---------------------------------------------------------------------------
// Placed by techmap on the mux2i and inverter cells, with no cell
// instantiated. The three-state output onto a shared bus needs ebufn_2 and
// is left out until that cell is built.
module mux_bus (a, b, c, d, sel, y);
    input  [3:0] a;
    input  [3:0] b;
    input  [3:0] c;
    input  [3:0] d;
    input  [1:0] sel;
    output [3:0] y;

    assign y = sel[1] ? (sel[0] ? d : c)
                      : (sel[0] ? b : a);
endmodule
