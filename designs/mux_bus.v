// ---------------------------------------------------------------------------
// mux_bus.v  Four-input word multiplexer onto a three-state bus
// ---------------------------------------------------------------------------
// Placed by techmap on the mux2i, inverter and three-state buffer cells, with
// no cell instantiated. The bus drivers are bufif1 primitives, which tribuf
// turns into $_TBUF_. Written as "oe ? selected : 4'bz", they would draw the
// Verilog frontend's tri-state warning, which the mapping script rejects.
module mux_bus (a, b, c, d, sel, oe, y);
    input  [3:0] a;
    input  [3:0] b;
    input  [3:0] c;
    input  [3:0] d;
    input  [1:0] sel;
    input        oe;
    output [3:0] y;

    wire   [3:0] selected;

    assign selected = sel[1] ? (sel[0] ? d : c)
                             : (sel[0] ? b : a);

    // Bus drivers, y floating while oe is low
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : bus
            bufif1 driver (y[i], selected[i], oe);
        end
    endgenerate
endmodule
