// Harness for tests/test_model.py: model/wealdamp.sv with CF (0) and the model as it was
// before CF (tests/cases/model_wealdamp_nolead.sv) on the same pins, every output
// compared bit for bit half a step after each model step. The input steps far enough
// to slew and recover; NOISE = 1 runs the noise through the summing node too.
`timescale 1ns/1fs

module model_cf_zero #(
    parameter integer NOISE = 1,
    parameter real    VOS   = 1.5e-3,
    parameter real    CF    = 0.0       // the model's CF: anything but 0 must differ
);
    localparam real DT_NS = 0.05;
    real inp, inn, vcm;
    real outp_a, outn_a, outp_b, outn_b;
    integer step, diff;

    wealdamp #(.CF(CF), .NOISE(NOISE), .VOS(VOS), .FC(3.0e5), .SEED(7))
        with_cf (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp_a), .OUTN(outn_a));
    wealdamp_nolead #(.NOISE(NOISE), .VOS(VOS), .FC(3.0e5), .SEED(7))
        without_cf (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp_b), .OUTN(outn_b));

    initial begin
        vcm  = 0.9;
        inp  = 0.9 - 0.05;
        inn  = 0.9 + 0.05;
        diff = 0;
        #(0.5 * DT_NS);
        for (step = 1; step <= 20000; step = step + 1) begin
            if (step == 2000) begin inp = 0.9 + 0.1; inn = 0.9 - 0.1; end     // 0.2 V up: slews
            if (step == 10000) begin inp = 0.9 - 0.02; inn = 0.9 + 0.02; end  // back down
            #(DT_NS);
            if ($realtobits(outp_a) !== $realtobits(outp_b) || $realtobits(outn_a) !== $realtobits(outn_b))
                diff = diff + 1;
        end
        $display("model_cf_zero: steps %0d, differing %0d, vod %.9e %.9e", step - 1, diff,
                 outp_a - outn_a, outp_b - outn_b);
        $finish;
    end
endmodule
