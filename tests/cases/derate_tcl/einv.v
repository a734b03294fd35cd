// ---------------------------------------------------------------------------
// einv.v  One three-state inverter for the derate path
// ---------------------------------------------------------------------------
module sample (a, te_b, z);
    input  a;
    input  te_b;
    output z;

    keld_sample_einv u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
