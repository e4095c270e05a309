// Harness for tests/test_model.py: the wealdamp model with its pins driven
// directly, to check that a non-finite output stops the run with an error.
//   CASE 0: finite pins throughout, runs to 20 ns and finishes
//   CASE 1: INP becomes NaN at 10.025 ns, between two model steps
//   CASE 2: VCM is NaN from time 0
//   CASE 3: INP left unconnected (a real port reads 0.0 in Icarus, never unknown)
`timescale 1ns/1fs

module model_nan_input #(parameter integer CASE = 0);
    real inp, inn, vcm, outp, outn;
    wire low = 1'b0, high = 1'b1;  // awake, gain 4
    generate
        if (CASE == 3) begin : open_inp
            wealdamp dut (.INP(), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
                          .PD(low), .S1(low), .S2(low), .S4(high), .S8(low));
        end else begin : driven
            wealdamp dut (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
                          .PD(low), .S1(low), .S2(low), .S4(high), .S8(low));
        end
    endgenerate
    initial begin
        inp = 0.9;
        inn = 0.9;
        vcm = (CASE == 2) ? 0.0 / 0.0 : 0.9;
        #10.025;
        if (CASE == 1) inp = 0.0 / 0.0;
        #9.975;
        $display("model_nan_input: CASE %0d finished, vod = %.6e", CASE, outp - outn);
        $finish;
    end
endmodule
