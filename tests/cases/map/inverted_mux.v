// ---------------------------------------------------------------------------
// inverted_mux.v  Inverted multiplexer, NOR and inverter
// ---------------------------------------------------------------------------
// ABC maps y_mux to $_NMUX_, which the rule places on mux2i_1 alone.
module inverted_mux (a, b, s, y_mux, y_nor, y_not);
    input  a;
    input  b;
    input  s;
    output y_mux;
    output y_nor;
    output y_not;

    assign y_mux = ~(s ? b : a);
    assign y_nor = ~(a | b);
    assign y_not = ~s;
endmodule
