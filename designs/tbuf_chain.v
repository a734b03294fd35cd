// ---------------------------------------------------------------------------
// tbuf_chain.v  Chain of eight inverters onto a three-state output
// ---------------------------------------------------------------------------
// Placed by techmap on the inverter and three-state buffer cells, with no
// cell instantiated. The stages are modules of their own for the reason
// given in inv_chain.v, and the driver is a bufif1 primitive for the reason
// given in mux_bus.v.
module tbuf_chain (a, oe, y);
    parameter STAGES = 8;

    input  a;
    input  oe;
    output y;

    wire [STAGES:0] node;

    assign node[0] = a;

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            tbuf_chain_stage inverter (.a(node[i]), .y(node[i + 1]));
        end
    endgenerate

    // Output driver, y floating while oe is low
    bufif1 driver (y, node[STAGES], oe);
endmodule

module tbuf_chain_stage (a, y);
    input  a;
    output y;

    assign y = ~a;
endmodule
