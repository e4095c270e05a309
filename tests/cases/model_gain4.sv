// Harness for tests/test_model.py: model/wealdamp.sv at gain 4 with PD low against the model
// as it was before the control pins (tests/cases/model_wealdamp_gain4.sv) and before the lead
// capacitor (tests/cases/model_wealdamp_nolead.sv), on the same pins, every output compared
// bit for bit half a step after each model step. The old models get F3 as the new one computes
// it from CIN and the gain-4 path; the other paths carry values of their own, so that a path
// read in the wrong place differs. The input steps far enough to slew and recover; NOISE = 1
// runs the noise through the summing node too.
`timescale 1ns/1fs

module model_gain4 #(
    parameter integer NOISE  = 1,
    parameter real    VOS    = 1.5e-3,
    parameter real    CF     = 0.6e-12,  // the gain-4 path's lead, in the new model and the one before the pins
    parameter real    CF_OLD = 0.0,      // added to the lead of the model before the pins: anything but 0 must differ
    parameter integer PINS   = 4'b0100   // S8 S4 S2 S1 of the new model
);
    localparam real DT_NS = 0.05;
    localparam real PI    = 3.14159265358979323846;
    localparam real RIN   = 4172.0;
    localparam real RF    = 16687.0;
    localparam real CIN   = 2.871e-12;
    localparam real F3    = 1.0 / (2.0 * PI * (RIN * RF / (RIN + RF)) * (CIN + CF));
    real inp, inn, vcm;
    real outp_a, outn_a, outp_b, outn_b, outp_c, outn_c;
    reg  s1, s2, s4, s8, pd;
    integer step, diff_b, diff_c;

    wealdamp #(.RIN(RIN), .RF1(4173.0), .RF2(8344.0), .RF4(RF), .RF8(33372.0), .CF1(2.4e-12), .CF2(1.2e-12),
               .CF4(CF), .CF8(0.25e-12), .CIN(CIN), .A0(6.53e5), .F1(69.6), .F2(81.1e6), .SR(5.18e6),
               .VREC(0.173), .VOS(VOS), .EN(16e-9), .FC(3.0e5), .TWAKE(1.2e-6), .TCM(0.3e-6),
               .NOISE(NOISE), .SEED(7))
        now (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp_a), .OUTN(outn_a),
             .PD(pd), .S1(s1), .S2(s2), .S4(s4), .S8(s8));
    wealdamp_gain4 #(.RIN(RIN), .RF(RF), .A0(6.53e5), .F1(69.6), .F2(81.1e6), .F3(F3), .CF(CF + CF_OLD),
                     .SR(5.18e6), .VREC(0.173), .VOS(VOS), .EN(16e-9), .FC(3.0e5), .NOISE(NOISE), .SEED(7))
        before_pins (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp_b), .OUTN(outn_b));
    wealdamp_nolead #(.RIN(RIN), .RF(RF), .A0(6.53e5), .F1(69.6), .F2(81.1e6), .F3(F3), .SR(5.18e6),
                      .VREC(0.173), .VOS(VOS), .EN(16e-9), .FC(3.0e5), .NOISE(NOISE), .SEED(7))
        before_lead (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp_c), .OUTN(outn_c));

    initial begin
        {s8, s4, s2, s1} = PINS;
        pd     = 1'b0;
        vcm    = 0.9;
        inp    = 0.9 - 0.05;
        inn    = 0.9 + 0.05;
        diff_b = 0;
        diff_c = 0;
        #(0.5 * DT_NS);
        for (step = 1; step <= 20000; step = step + 1) begin
            if (step == 2000) begin inp = 0.9 + 0.1; inn = 0.9 - 0.1; end     // 0.2 V up: slews
            if (step == 10000) begin inp = 0.9 - 0.02; inn = 0.9 + 0.02; end  // back down
            #(DT_NS);
            if ($realtobits(outp_a) !== $realtobits(outp_b) || $realtobits(outn_a) !== $realtobits(outn_b))
                diff_b = diff_b + 1;
            if ($realtobits(outp_a) !== $realtobits(outp_c) || $realtobits(outn_a) !== $realtobits(outn_c))
                diff_c = diff_c + 1;
        end
        $display("model_gain4: steps %0d, differing from before the pins %0d, from before the lead %0d, vod %.9e %.9e",
                 step - 1, diff_b, diff_c, outp_a - outn_a, outp_b - outn_b);
        $finish;
    end
endmodule
