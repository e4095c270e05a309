`timescale 1ns/1ps

// count defaults at 50 MHz: wake-up 2.66 us and gain-change settling 0.46 us at
// the worst corner (ss_cold), each with about twice that as margin
module wealdamp_ctrl #(
    parameter int WAKE_COUNT   = 280,  // 5.6 us at 50 MHz
    parameter int SETTLE_COUNT = 50    // 1.0 us at 50 MHz
) (
`ifdef USE_POWER_PINS
    inout  wire        VDDD,
    inout  wire        VSSD,
`endif
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] gain,
    output logic       PD,
    output logic       S1,
    output logic       S2,
    output logic       S4,
    output logic       S8,
    // the complements, for the analog side's level shifters: each the inverse of its pin, taken
    // from the same flop, so that a pin and its complement never rise together
    output logic       PDB,
    output logic       S1B,
    output logic       S2B,
    output logic       S4B,
    output logic       S8B,
    output logic       ready
);
    localparam int CW = $clog2(WAKE_COUNT + 1);

    if (WAKE_COUNT < 1 || SETTLE_COUNT < 1 || SETTLE_COUNT > WAKE_COUNT) begin : bad_counts
        $error("wealdamp_ctrl: the counts must satisfy 1 <= SETTLE_COUNT <= WAKE_COUNT");
    end

    logic          gclk;
    logic          clk_on;
    logic [1:0]    rst_sync;
    logic          rst_done;
    logic          en_q;
    logic [1:0]    gain_q;
    logic [3:0]    sel, sel_n;
    logic [CW-1:0] count, count_n;
    logic [1:0]    gain_n;
    logic          pd_n, ready_n;

    function automatic logic [3:0] path(input logic [1:0] code);
        path = 4'b0001 << code;
    endfunction

    // exactly one path closed: a change is not in its make-before-break clock
    wire single = (sel == 4'b0001) || (sel == 4'b0010) || (sel == 4'b0100) || (sel == 4'b1000);

    // clock gate: open while in reset, counting, in a change, or as soon as en or gain differ
    // from their registered values
    assign clk_on = !rst_done || count != '0 || !single || en != en_q || gain != gain_q;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
`ifdef USE_POWER_PINS
        .VPWR(VDDD), .VGND(VSSD), .VPB(VDDD), .VNB(VSSD),
`endif
        .CLK(clk), .GATE(clk_on), .GCLK(gclk)
    );

    // reset asserted at once, released on the second clock
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_done = rst_sync[1];

    // next state
    always_comb begin
        gain_n  = gain_q;
        sel_n   = sel;
        count_n = (count != '0) ? count - 1'b1 : count;
        pd_n    = PD;

        // make before break: the old path opens one clock after the new one closed, and a
        // further change waits for that clock
        if (!single) begin
            sel_n = path(gain_q);
        end else if (gain != gain_q) begin
            gain_n = gain;
            sel_n  = sel | path(gain);
            if (count_n < CW'(SETTLE_COUNT)) count_n = CW'(SETTLE_COUNT);
        end

        if (!en) begin
            pd_n    = 1'b1;
            count_n = '0;
        end else if (!en_q) begin
            pd_n    = 1'b0;
            count_n = CW'(WAKE_COUNT);
        end

        ready_n = en && !pd_n && count_n == '0 && (sel_n == path(gain_n));
    end

    always_ff @(posedge gclk or negedge rst_done)
        if (!rst_done) begin
            en_q   <= 1'b0;
            gain_q <= 2'd2;
            sel    <= 4'b0100;
            count  <= '0;
            PD     <= 1'b1;
            ready  <= 1'b0;
        end else begin
            en_q   <= en;
            gain_q <= gain_n;
            sel    <= sel_n;
            count  <= count_n;
            PD     <= pd_n;
            ready  <= ready_n;
        end

    assign {S8, S4, S2, S1} = sel;
    assign {S8B, S4B, S2B, S1B} = ~sel;
    assign PDB = ~PD;
endmodule
