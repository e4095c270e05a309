`timescale 1ns/1ps

// the routed block at 50 MHz, one state a run, for report_power: +state=idle (awake, ready, the
// clock gate closed) or +state=count (a wake-up count running); +vcd=FILE takes 4 us of its nets
module ctrl_power_tb;
    localparam real HALF = 10.0;  // 50 MHz
    localparam int WINDOW = 200;  // clocks in the VCD

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b0;
    reg [1:0] gain = 2'd2;
    wire PD, S1, S2, S4, S8, ready;

    wealdamp_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain),
        .PD(PD), .S1(S1), .S2(S2), .S4(S4), .S8(S8), .ready(ready)
    );

    always #(HALF) clk = ~clk;

    // the gated clock's rising edges inside the window
    integer gclk_edges = 0;
    reg counting = 1'b0;
    always @(posedge dut.clock_gate.GCLK) if (counting) gclk_edges = gclk_edges + 1;

    reg [8*8-1:0] state;
    reg [8*256-1:0] vcd;
    integer i;

    task fail(input [8*80-1:0] why);
        begin
            $display("ctrl_power_tb: FAIL %0s", why);
            $fatal(1);
        end
    endtask

    // inputs change on the falling edge, half a clock from the registers' edge
    task clocks(input integer n);
        for (i = 0; i < n; i = i + 1) @(negedge clk);
    endtask

    initial begin
        if (!$value$plusargs("state=%s", state) || !$value$plusargs("vcd=%s", vcd))
            fail("give +state=idle|count and +vcd=FILE");
        if (state != "idle" && state != "count") fail("state is idle or count");

        clocks(3);
        rst_n = 1'b1;
        clocks(5);
        en = 1'b1;
        if (state == "count") begin
            clocks(20);
            if (PD !== 1'b0 || ready !== 1'b0) fail("not counting 20 clocks after en rose");
        end else begin
            for (i = 0; i < 400 && ready !== 1'b1; i = i + 1) @(negedge clk);
            if (ready !== 1'b1) fail("ready not high 400 clocks after en rose");
            clocks(10);
        end

        $dumpfile(vcd);
        $dumpvars(2, dut);
        counting = 1'b1;
        repeat (WINDOW) begin
            @(negedge clk);
            if (state == "idle" && (ready !== 1'b1 || PD !== 1'b0)) fail("left the ready state");
            if (state == "count" && (ready !== 1'b0 || PD !== 1'b0)) fail("left the count");
        end
        counting = 1'b0;

        // idle: the gate closed all through; count: open on every clock
        if (state == "idle" && gclk_edges != 0) fail("the gated clock ran while idle");
        if (state == "count" && gclk_edges != WINDOW) fail("the gated clock missed edges while counting");
        $display("ctrl_power_tb: %0s, %0d gated clock edges in %0d clocks", state, gclk_edges, WINDOW);
        $finish;
    end
endmodule
