// Harness for tests/test_model.py: the wealdamp model at its defaults with its logic pins
//   CASE 0: every pin setting in turn, 2 us each, 0.1 V differential in: prints the gain of each
//   CASE 1: PD left unconnected
//   CASE 2: S2 becomes x at 10.025 ns, between two model steps
//   CASE 3: S8 left unconnected
//   CASE 4: every pin x until 0.025 ns, then PD low and S4 high: prints the outputs at time 0
//   CASE 5: every pin x until 50 ns, as the control block before its reset: prints the outputs at 40 ns
`timescale 1ns/1fs

module model_pins #(parameter integer CASE = 0);
    real inp, inn, vcm, outp, outn;
    reg  pd, s1, s2, s4, s8;
    integer k;
    integer sets [0:4];
    generate
        if (CASE == 1) begin : open_pd
            wealdamp dut (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
                          .PD(), .S1(s1), .S2(s2), .S4(s4), .S8(s8));
        end else if (CASE == 3) begin : open_s8
            wealdamp dut (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
                          .PD(pd), .S1(s1), .S2(s2), .S4(s4), .S8());
        end else begin : driven
            wealdamp dut (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
                          .PD(pd), .S1(s1), .S2(s2), .S4(s4), .S8(s8));
        end
    endgenerate
    initial begin
        vcm = 0.9;
        inp = 0.95;
        inn = 0.85;
        if (CASE == 4) begin
            #0.01;
            $display("model_pins: CASE 4 at time 0: outp %g, outn %g", outp, outn);
            #0.015;
        end
        if (CASE == 5) begin
            #40;
            $display("model_pins: CASE 5 at 40 ns: outp %g, outn %g", outp, outn);
            #10;
        end
        {pd, s8, s4, s2, s1} = 5'b00100;
        if (CASE == 0) begin
            sets[0] = 0; sets[1] = 1; sets[2] = 2; sets[3] = 4; sets[4] = 8;
            for (k = 0; k < 5; k = k + 1) begin
                {s8, s4, s2, s1} = sets[k];
                #2000;
                $display("model_pins: gain pins %0d: %.6f", sets[k], -(outp - outn) / (inp - inn));
            end
        end
        #10.025;
        if (CASE == 2) s2 = 1'bx;
        #9.975;
        $display("model_pins: CASE %0d finished", CASE);
        $finish;
    end
endmodule
