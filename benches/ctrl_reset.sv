`timescale 1ns/1ps

// reset test: the outputs are known from the moment reset is asserted, with the inputs and
// every register unknown and no clock, and at every change after it; prints "unknown_outputs = N".
// Each complement (PDB, S1B to S8B) differs from its pin from reset on, read with no clock and
// 15 ns after each clock edge (not at each change, where a gate's delay may lie between the two);
// prints "complement_equal = N"
module ctrl_reset;
    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       clk_run = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic [1:0] gain = 2'bxx;
    wire        PD, S1, S2, S4, S8, ready;
    wire        PDB, S1B, S2B, S4B, S8B;
    int         unknown = 0;
    int         equal = 0;
    int         pair_samples = 0;
    int         samples = 0;
    logic       watching = 1'b0;

    wealdamp_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain),
        .PD(PD), .S1(S1), .S2(S2), .S4(S4), .S8(S8),
        .PDB(PDB), .S1B(S1B), .S2B(S2B), .S4B(S4B), .S8B(S8B), .ready(ready));

    wire [10:0] outs = {PD, S1, S2, S4, S8, ready, PDB, S1B, S2B, S4B, S8B};
    wire [4:0] pins = {PD, S1, S2, S4, S8};
    wire [4:0] pins_b = {PDB, S1B, S2B, S4B, S8B};

    initial $timeformat(-9, 1, " ns", 1);

    always begin
        #(PERIOD / 2.0);
        if (clk_run) clk = ~clk;
    end

    task automatic look(input string when);
        samples++;
        if ((^outs) === 1'bx) begin
            unknown++;
            $display("UNKNOWN at %t (%s): PD S1 S2 S4 S8 ready PDB S1B S2B S4B S8B = %b", $time, when, outs);
        end
    endtask

    // a pin and its complement equal (0 with 0 or 1 with 1; an unknown counts too)
    task automatic pairs(input string when);
        pair_samples++;
        if ((pins ^ pins_b) !== 5'b11111) begin
            equal++;
            $display("EQUAL at %t (%s): PD S1 S2 S4 S8 = %b, PDB S1B S2B S4B S8B = %b", $time, when, pins, pins_b);
        end
    endtask

    // every output change once reset has been asserted
    always @(outs) if (watching) look("output change");
    always @(posedge clk) if (watching) begin #15; look("clock"); pairs("clock"); end

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #5;
    endtask

    initial begin
        int i;
        #20;
        rst_n = 1'b0;
        #10;
        watching = 1'b1;
        look("reset, no clock, inputs unknown");
        pairs("reset, no clock, inputs unknown");

        clk_run = 1'b1;
        edges(4);
        en = 1'b0;
        gain = 2'd2;
        edges(2);
        rst_n = 1'b1;
        edges(6);
        en = 1'b1;
        edges(300);
        for (i = 0; i < 4; i++) begin
            gain = i[1:0];
            edges(60);
        end
        en = 1'b0;
        edges(20);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("complement_samples = %0d", pair_samples);
        $display("complement_equal = %0d", equal);
        if (samples < 500) $fatal(1, "only %0d samples", samples);
        if (pair_samples < 400) $fatal(1, "only %0d samples of the complements", pair_samples);
        $finish;
    end
endmodule
