// ---------------------------------------------------------------------------
// gates.v  Reference gates placed by the techmap rules
// ---------------------------------------------------------------------------
// A library cell stands in for a gate when its pins match the gate's ports in
// direction and number and its truth table matches under some assignment of
// pins to ports. A floating output is a z in the table. The rules in techmap
// name each gate and port as a macro, in capitals (`MUX2I, `MUX2I_A0).
module inverter (A, Y);
    input  A;
    output Y;

    assign Y = !A;
endmodule

module nor4 (A, B, C, D, Y);
    input  A;
    input  B;
    input  C;
    input  D;
    output Y;

    assign Y = !(A | B | C | D);
endmodule

module mux2i (A0, A1, S, Y);
    input  A0;
    input  A1;
    input  S;
    output Y;

    assign Y = !(S ? A1 : A0);
endmodule

module full_adder (A, B, CIN, COUT, SUM);
    input  A;
    input  B;
    input  CIN;
    output COUT;
    output SUM;

    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM  = A ^ B ^ CIN;
endmodule

module tbuf_n (A, E_N, Y);
    input  A;
    input  E_N;
    output Y;

    // Y floats while E_N is high. The primitive is read without the
    // tri-state warning that "assign Y = E_N ? 1'bz : A" draws.
    bufif0 driver (Y, A, E_N);
endmodule
