// ---------------------------------------------------------------------------
// foreign_cell.v  Instance of a cell outside the Liberty
// ---------------------------------------------------------------------------
module foreign_cell (a, b, y);
    input  a;
    input  b;
    output y;

    sky130_fd_sc_hd__nand2_1 gate (.A(a), .B(b), .Y(y));
endmodule
