// tb_step: a differential input step up and back down into the wealdamp model,
// the output written one line a model step after time 0:
//   time_s vod_V            ("%.9e %.9e", no header)
//   time_s vod_V vocm_V     with CM_COLUMN = 1, vocm = (OUTP + OUTN)/2 - VCM
// The input is -VSTEP/2 differential about VCM_V until T_UP, ramps linearly over
// EDGE to +VSTEP/2, holds, and ramps back from T_DOWN. The pins: S8 S4 S2 S1 are the
// bits of PINS (3 to 0) until T_PINS and of PINS_LATER from then on; PD is high from
// PD_FROM until PD_UNTIL (both 0: never).
//
//   iverilog -g2012 -o sim.vvp -Ptb_step.A0=... -Ptb_step.TRACE=\"x.txt\" \
//       model/wealdamp.sv model/tb_step.sv && vvp -n sim.vvp [+trace=x.txt]
//
// Real and string parameters pass with -P in Icarus Verilog 13; a +trace= plusarg
// overrides TRACE. Icarus ignores a -P value that it cannot parse (an expression
// such as 0.0/0.0) with an error on stderr but exit status 0, and keeps the default.
//
// The inputs change half a step before each model step, to the waveform's value
// at that step, and the outputs are read half a step after it: the model sees the
// waveform at its own step times, and no read races a model step.

`timescale 1ns/1fs

module tb_step #(
    parameter real    RIN       = 4.0e3,
    parameter real    RF1       = 4.0e3,
    parameter real    RF2       = 8.0e3,
    parameter real    RF4       = 16.0e3,
    parameter real    RF8       = 32.0e3,
    parameter real    CF1       = 0.0,
    parameter real    CF2       = 0.0,
    parameter real    CF4       = 0.0,
    parameter real    CF8       = 0.0,
    parameter real    CIN       = 0.829e-12,  // 60 MHz with RIN || RF4
    parameter real    A0        = 6.5e5,
    parameter real    F1        = 78.0,
    parameter real    F2        = 81.0e6,
    parameter real    SR        = 60.0e6,
    parameter real    VREC      = 0.0,
    parameter real    VOS       = 0.0,
    parameter real    EN        = 16.0e-9,
    parameter real    FC        = 1.5e3,
    parameter real    TWAKE     = 0.0,
    parameter real    TCM       = 0.0,
    parameter integer NOISE     = 0,
    parameter integer SEED      = 1,
    parameter real    DT_NS     = 0.05,
    parameter real    VCM_V     = 0.9,      // VCM pin and the inputs' common mode, V
    parameter real    VSTEP     = 0.125,    // differential input step, V
    parameter real    T_UP      = 1.0e-6,   // start of the up edge, s
    parameter real    T_DOWN    = 3.0e-6,   // start of the down edge, s
    parameter real    T_END     = 5.0e-6,   // last model step written, s
    parameter real    EDGE      = 1.0e-9,   // edge time, s (0: a jump)
    parameter integer PINS      = 4'b0100,  // S8 S4 S2 S1 until T_PINS
    parameter integer PINS_LATER = 4'b0100, // S8 S4 S2 S1 from T_PINS
    parameter real    T_PINS    = 1.0,      // the gain pins' change, s
    parameter real    PD_FROM   = 0.0,      // PD high from, s
    parameter real    PD_UNTIL  = 0.0,      // PD low again from, s
    parameter string  TRACE     = "tb_step.txt",
    parameter integer CM_COLUMN = 0         // 1 writes the output common mode's error as a third column
);
    real inp, inn, vcm;      // driven pins
    reg  pd, s1, s2, s4, s8; // driven logic pins
    real outp, outn;         // model outputs
    string trace;            // output file
    integer fd;              // its handle
    integer n;               // model steps written
    integer step;            // model step index

    wealdamp #(.RIN(RIN), .RF1(RF1), .RF2(RF2), .RF4(RF4), .RF8(RF8), .CF1(CF1), .CF2(CF2), .CF4(CF4), .CF8(CF8),
               .CIN(CIN), .A0(A0), .F1(F1), .F2(F2), .SR(SR), .VREC(VREC), .VOS(VOS), .EN(EN), .FC(FC),
               .TWAKE(TWAKE), .TCM(TCM), .NOISE(NOISE), .SEED(SEED), .DT_NS(DT_NS))
        dut (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
             .PD(pd), .S1(s1), .S2(s2), .S4(s4), .S8(s8));

    // differential input at time t (s): low, ramp up, high, ramp down, low
    function real vin_at;
        input real t;
        begin
            if (t < T_UP)                 vin_at = -0.5 * VSTEP;
            else if (t < T_UP + EDGE)     vin_at = -0.5 * VSTEP + VSTEP * (t - T_UP) / EDGE;
            else if (t < T_DOWN)          vin_at = 0.5 * VSTEP;
            else if (t < T_DOWN + EDGE)   vin_at = 0.5 * VSTEP - VSTEP * (t - T_DOWN) / EDGE;
            else                          vin_at = -0.5 * VSTEP;
        end
    endfunction

    task drive;  // the input and logic pins for the model step at time t (s)
        input real t;
        real vin;
        integer pins;
        begin
            vin = vin_at(t);
            inp = VCM_V + 0.5 * vin;
            inn = VCM_V - 0.5 * vin;
            pins = (t < T_PINS) ? PINS : PINS_LATER;
            {s8, s4, s2, s1} = pins[3:0];
            pd = (t >= PD_FROM) && (t < PD_UNTIL);
        end
    endtask

    initial begin
        if (!(EDGE >= 0.0)) $fatal(1, "tb_step: EDGE must be at least 0 s, got %g", EDGE);
        if (!(T_DOWN >= T_UP + EDGE)) $fatal(1, "tb_step: T_DOWN (%g s) must follow the up edge's end (%g s)", T_DOWN, T_UP + EDGE);
        if (!(T_END > 0.0)) $fatal(1, "tb_step: T_END must be above 0 s, got %g", T_END);
        if (DT_NS < 2.0e-6) $fatal(1, "tb_step: DT_NS must be at least 2 fs, to read half a step after each step, got %g", DT_NS);
        if (CM_COLUMN != 0 && CM_COLUMN != 1) $fatal(1, "tb_step: CM_COLUMN must be 0 or 1, got %0d", CM_COLUMN);
        if (PINS < 0 || PINS > 15 || PINS_LATER < 0 || PINS_LATER > 15)
            $fatal(1, "tb_step: PINS and PINS_LATER must be 4 bits, got %0d and %0d", PINS, PINS_LATER);
        trace = TRACE;
        if ($value$plusargs("trace=%s", trace)) ;
        fd = $fopen(trace, "w");
        if (fd == 0) $fatal(1, "tb_step: cannot open the trace file '%s'", trace);
        n = $rtoi(T_END / (DT_NS * 1.0e-9) + 0.5);
        vcm = VCM_V;
        drive(0.0);
        #(0.5 * DT_NS);
        drive(DT_NS * 1.0e-9);
        for (step = 1; step <= n; step = step + 1) begin
            #(DT_NS);  // model step `step` has run
            if (CM_COLUMN == 1)
                $fwrite(fd, "%.9e %.9e %.9e\n", step * DT_NS * 1.0e-9, outp - outn, 0.5 * (outp + outn) - vcm);
            else
                $fwrite(fd, "%.9e %.9e\n", step * DT_NS * 1.0e-9, outp - outn);
            drive((step + 1) * DT_NS * 1.0e-9);
        end
        $fclose(fd);
        $finish;
    end
endmodule
