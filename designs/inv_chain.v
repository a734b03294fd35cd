// ---------------------------------------------------------------------------
// inv_chain.v  Chain of eight inverters
// ---------------------------------------------------------------------------
// Placed by techmap on the inverter cell, with no cell instantiated. Each
// inverter is its own inv_chain_stage, which synth leaves as a level of
// hierarchy and the script flattens only after techmap. An even chain is
// logically a wire, so in one module the optimiser would remove every stage
// (the keep attribute does not stop opt_expr from folding two inverters).
module inv_chain (a, y);
    parameter STAGES = 8;

    input  a;
    output y;

    wire [STAGES:0] node;

    assign node[0] = a;
    assign y       = node[STAGES];

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            inv_chain_stage inverter (.a(node[i]), .y(node[i + 1]));
        end
    endgenerate
endmodule

module inv_chain_stage (a, y);
    input  a;
    output y;

    assign y = ~a;
endmodule
