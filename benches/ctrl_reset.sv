`timescale 1ns/1ps

// reset test: the outputs are known from the moment reset is asserted, with the inputs and
// every register unknown and no clock, and at every change after it; prints "unknown_outputs = N"
module ctrl_reset;
    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       clk_run = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic [1:0] gain = 2'bxx;
    wire        PD, S1, S2, S4, S8, ready;
    int         unknown = 0;
    int         samples = 0;
    logic       watching = 1'b0;

    wealdamp_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain),
        .PD(PD), .S1(S1), .S2(S2), .S4(S4), .S8(S8), .ready(ready));

    wire [5:0] outs = {PD, S1, S2, S4, S8, ready};

    initial $timeformat(-9, 1, " ns", 1);

    always begin
        #(PERIOD / 2.0);
        if (clk_run) clk = ~clk;
    end

    task automatic look(input string when);
        samples++;
        if ((^outs) === 1'bx) begin
            unknown++;
            $display("UNKNOWN at %t (%s): PD S1 S2 S4 S8 ready = %b", $time, when, outs);
        end
    endtask

    // every output change once reset has been asserted
    always @(outs) if (watching) look("output change");
    always @(posedge clk) if (watching) begin #15; look("clock"); end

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
        if (samples < 500) $fatal(1, "only %0d samples", samples);
        $finish;
    end
endmodule
