`timescale 1ns/1ps

// wealdamp_ctrl for ngspice's d_cosim (ivlng): scalar ports only, inputs then outputs, in the
// order of the deck's bridge vectors
module wealdamp_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire gain1,
    input  wire gain0,
    output wire PD,
    output wire S1,
    output wire S2,
    output wire S4,
    output wire S8,
    output wire ready,
    output wire PDB,
    output wire S1B,
    output wire S2B,
    output wire S4B,
    output wire S8B
);
    wealdamp_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .gain({gain1, gain0}),
        .PD(PD), .S1(S1), .S2(S2), .S4(S4), .S8(S8),
        .PDB(PDB), .S1B(S1B), .S2B(S2B), .S4B(S4B), .S8B(S8B), .ready(ready)
    );
endmodule
