`timescale 1ns/1ps

// the control block driving the real-number model, checked at every clock; prints
// "failures = N". GATE_LEVEL takes the routed netlist, whose counts are the RTL's defaults.
// The complements PDB and S1B to S8B are checked at every clock, in reset too: each the inverse
// of its pin, never equal to it
module ctrl_tb #(
    parameter int WAKE_COUNT   = 280,
    parameter int SETTLE_COUNT = 50
);
    localparam real PERIOD   = 20.0;   // ns, 50 MHz
    localparam real SAMPLE   = 15.0;   // ns after a rising edge: outputs settled, next edge not yet
    localparam real VCM_V    = 0.9;
    localparam real VID      = 0.05;   // differential input, V: 0.05 to 0.4 V out over the gains
    localparam real GAIN_TOL = 0.01;
    localparam real CM_TOL   = 0.025;
    localparam int  NEVER    = -1000000;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [1:0] gain = 2'd2;
    wire        PD, S1, S2, S4, S8, ready;
    wire        PDB, S1B, S2B, S4B, S8B;
    real        inp, inn, vcm, outp, outn;

`ifdef GATE_LEVEL
    wealdamp_ctrl dut (
`else
    wealdamp_ctrl #(.WAKE_COUNT(WAKE_COUNT), .SETTLE_COUNT(SETTLE_COUNT)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain),
        .PD(PD), .S1(S1), .S2(S2), .S4(S4), .S8(S8),
        .PDB(PDB), .S1B(S1B), .S2B(S2B), .S4B(S4B), .S8B(S8B), .ready(ready));

    wealdamp driver (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
                     .PD(PD), .S1(S1), .S2(S2), .S4(S4), .S8(S8));

    wire [3:0] sel = {S8, S4, S2, S1};
    wire [3:0] sel_b = {S8B, S4B, S2B, S1B};

    initial $timeformat(-9, 1, " ns", 1);

    always begin
        #(PERIOD / 2.0);
        if (clk_run) clk = ~clk;
    end

    // checker state
    int         failures = 0;
    int         checks = 0;
    int         k = 0;                 // rising edges of clk
    int         since_release = 0;     // edges seen with rst_n high since its last release
    int         last_pd_fall = NEVER;
    int         last_close = NEVER;
    logic [3:0] sel_p = 4'b0100;
    logic [3:0] new_path = 4'b0100;
    logic       pd_p = 1'b1;
    logic       ready_p = 1'b0;
    int         pd_held = 0;           // samples with PD high in a row
    int         ready_rises = 0, closes = 0, deferred = 0, model_checks = 0, complement_checks = 0;
    logic       frozen = 1'b0;         // clock stopped: no output may move

    function automatic logic [3:0] path(input logic [1:0] code);
        path = 4'b0001 << code;
    endfunction

    function automatic int ones(input logic [3:0] v);
        ones = v[0] + v[1] + v[2] + v[3];
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t, edge %0d: %s (en %b gain %0d PD %b S8..S1 %b ready %b)",
                 $time, k, what, en, gain, PD, sel, ready);
    endtask

    task automatic expect_eq(input logic [3:0] got, input logic [3:0] want, input string what);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", what, got, want));
    endtask

    // the model: gain and common mode once ready, VSS in power-down
    task automatic check_model(input logic [1:0] code);
        real g, cm;
        g  = -(outp - outn) / (inp - inn);
        cm = 0.5 * (outp + outn) - vcm;
        model_checks++;
        checks++;
        if (!(g / (1 << code) - 1.0 < GAIN_TOL && g / (1 << code) - 1.0 > -GAIN_TOL))
            fail($sformatf("model gain %.5f against %0d", g, 1 << code));
        checks++;
        if (!(cm < CM_TOL && cm > -CM_TOL))
            fail($sformatf("model output common mode %.4f V from VCM", cm));
    endtask

    always @(posedge clk) begin : sample
        logic       en_s, rst_s;
        logic [1:0] gain_s;
        logic       want_ready;
        en_s   = en;
        gain_s = gain;
        rst_s  = rst_n;
        k++;
        since_release = rst_s ? since_release + 1 : 0;
        #(SAMPLE);
        if (!rst_n) since_release = 0;

        // each complement the inverse of its pin, in reset and out of it
        complement_checks++;
        checks++;
        if ({PDB, sel_b} !== ~{PD, sel})
            fail($sformatf("complements PDB S8B..S1B %b %b against PD S8..S1 %b %b", PDB, sel_b, PD, sel));

        if (!rst_s || !rst_n || since_release <= 2) begin
            // in reset, and the two edges of its release
            expect_eq(PD, 1'b1, "PD in reset");
            expect_eq(ready, 1'b0, "ready in reset");
            expect_eq(sel, 4'b0100, "paths in reset");
            last_pd_fall = NEVER;
            last_close = NEVER;
        end else begin
            checks++;
            if ((^{PD, ready, sel}) === 1'bx) fail("unknown output");

            expect_eq(PD, !en_s, "PD");
            if (pd_p && !PD) last_pd_fall = k;

            // make before break, one change at a time
            checks++;
            if (ones(sel) == 0) fail("no path closed");
            if (ones(sel_p) == 2) begin
                expect_eq(sel, new_path, "paths, the clock after a close");
                if (path(gain_s) != new_path) deferred++;
            end else if (path(gain_s) != sel_p) begin
                expect_eq(sel, sel_p | path(gain_s), "paths, a close");
                new_path = path(gain_s);
                last_close = k;
                closes++;
            end else begin
                expect_eq(sel, sel_p, "paths, held");
            end

            want_ready = en_s && !PD && sel == path(gain_s)
                         && k - last_pd_fall >= WAKE_COUNT && k - last_close >= SETTLE_COUNT;
            expect_eq(ready, want_ready, "ready");

            if (ready && !ready_p) begin
                ready_rises++;
                check_model(gain_s);
            end else if (ready && k % 50 == 0) begin
                check_model(gain_s);
            end
        end

        pd_held = PD ? pd_held + 1 : 0;
        if (pd_held >= 2) begin
            checks++;
            if (outp != 0.0 || outn != 0.0)
                fail($sformatf("model outputs %.4f and %.4f V in power-down, not VSS", outp, outn));
        end

        sel_p   = sel;
        pd_p    = PD;
        ready_p = ready;
    end

    // reset is asynchronous: the outputs take their reset values without a clock
    always @(negedge rst_n) begin
        #8;
        expect_eq(PD, 1'b1, "PD just after reset");
        expect_eq(ready, 1'b0, "ready just after reset");
        expect_eq(sel, 4'b0100, "paths just after reset");
    end

    always @(PD, sel, ready)
        if (frozen) fail("an output moved with the clock stopped");

    // stimulus: inputs change 5 ns after a rising edge, as from the microcontroller's registers
    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #5;
    endtask

    task automatic set(input logic en_v, input logic [1:0] gain_v);
        en = en_v;
        gain = gain_v;
    endtask

    task automatic until_ready(input int limit);
        int n;
        edges(2);
        n = 2;
        while (ready !== 1'b1 && n < limit) begin
            edges(1);
            n++;
        end
        if (ready !== 1'b1) fail($sformatf("ready not high within %0d clocks", limit));
        edges(5);
    endtask

    task automatic stop_clock(input logic level);
        if (level) @(posedge clk);
        else       @(negedge clk);
        clk_run = 1'b0;
        #(SAMPLE + 5.0);
        frozen = 1'b1;
    endtask

    task automatic start_clock();
        frozen = 1'b0;
        clk_run = 1'b1;
    endtask

    initial begin : stimulus
        int code;
        vcm = VCM_V;
        inp = VCM_V + 0.5 * VID;
        inn = VCM_V - 0.5 * VID;

        // reset with no clock, then a few clocks in reset
        clk_run = 1'b0;
        #50;
        clk_run = 1'b1;
        edges(4);
        rst_n = 1'b1;
        edges(8);

        // wake-up at gain 4, then every gain code from 4
        set(1'b1, 2'd2);
        until_ready(WAKE_COUNT + 5);
        for (code = 0; code < 4; code++) begin
            set(1'b1, code[1:0]);
            until_ready(SETTLE_COUNT + 5);
        end

        // power-down and wake-up again, en toggled
        set(1'b0, 2'd3);
        edges(20);
        set(1'b1, 2'd3);
        edges(3);
        set(1'b0, 2'd3);
        edges(3);
        set(1'b1, 2'd3);
        until_ready(WAKE_COUNT + 5);

        // gain changes during a wake-up: early, and late enough to extend it
        set(1'b0, 2'd3);
        edges(10);
        set(1'b1, 2'd3);
        edges(100);
        set(1'b1, 2'd0);
        edges(WAKE_COUNT - 100 - SETTLE_COUNT + 10);
        set(1'b1, 2'd1);
        until_ready(WAKE_COUNT + 5);

        // codes changing on consecutive clocks
        set(1'b1, 2'd0);
        edges(1);
        set(1'b1, 2'd3);
        edges(1);
        set(1'b1, 2'd2);
        edges(1);
        set(1'b1, 2'd1);
        until_ready(SETTLE_COUNT + 20);
        set(1'b1, 2'd3);
        edges(1);
        set(1'b1, 2'd1);
        until_ready(SETTLE_COUNT + 20);

        // a gain change in power-down, and power-down in the middle of a change
        set(1'b0, 2'd1);
        edges(5);
        set(1'b0, 2'd2);
        edges(5);
        set(1'b1, 2'd2);
        until_ready(WAKE_COUNT + 5);
        set(1'b0, 2'd0);
        edges(1);
        set(1'b0, 2'd0);
        edges(10);
        set(1'b1, 2'd0);
        until_ready(WAKE_COUNT + 5);

        // reset in the middle of the wake-up count, away from the clock's edges
        set(1'b0, 2'd0);
        edges(5);
        set(1'b1, 2'd3);
        edges(WAKE_COUNT / 2);
        #3;
        rst_n = 1'b0;
        edges(3);
        rst_n = 1'b1;
        until_ready(WAKE_COUNT + 10);

        // and in the middle of the settling count
        set(1'b1, 2'd1);
        edges(SETTLE_COUNT / 2);
        #3;
        rst_n = 1'b0;
        #200;
        rst_n = 1'b1;
        until_ready(WAKE_COUNT + 10);

        // the clock stopped low while counting, and high while idle with the gain changed
        set(1'b1, 2'd0);
        edges(SETTLE_COUNT / 2);
        stop_clock(1'b0);
        #3000;
        start_clock();
        until_ready(SETTLE_COUNT + 5);
        stop_clock(1'b1);
        frozen = 1'b0;
        set(1'b1, 2'd3);
        #100;
        frozen = 1'b1;
        #2000;
        start_clock();
        until_ready(SETTLE_COUNT + 5);

        // and stopped during a wake-up
        set(1'b0, 2'd3);
        edges(4);
        set(1'b1, 2'd3);
        edges(WAKE_COUNT - 30);
        stop_clock(1'b0);
        #5000;
        start_clock();
        until_ready(40);
        edges(60);

        // every clause above must have run
        if (ready_rises < 16) fail($sformatf("only %0d rises of ready", ready_rises));
        if (closes < 19) fail($sformatf("only %0d paths closed", closes));
        if (deferred < 2) fail($sformatf("only %0d changes waited for the clock after a close", deferred));
        if (model_checks < 16) fail($sformatf("only %0d checks of the model", model_checks));
        if (complement_checks < 1000) fail($sformatf("only %0d checks of the complements", complement_checks));
        $display("ready_rises = %0d", ready_rises);
        $display("paths_closed = %0d", closes);
        $display("model_checks = %0d", model_checks);
        $display("complement_checks = %0d", complement_checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
