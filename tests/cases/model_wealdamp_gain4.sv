// test copy: model/wealdamp.sv as it was before the control pins (gain 4, awake), the module renamed
// wealdamp_gain4; tests/test_model.py checks that the model at gain 4 with PD low gives its outputs to the bit
// wealdamp: real-number model of the fully differential, inverting gain-of-four
// ADC driver. Pins as reals; OUTP - OUTN = -(RF/RIN) (INP - INN + VOS) in the
// steady state, and the output common mode is the VCM pin.
//
// The loop, differential (vid = INP - INN, vod = OUTP - OUTN), beta = RIN/(RIN+RF):
//   summing node  vx  with CIN on it and the lead capacitor CF across RF,
//                     (CIN + CF) dvx/dt = (vin - vx)/RIN + (vod - vx)/RF + CF dvod/dt,
//                     relaxes with pole F3 = 1/(2 pi (RIN || RF)(CIN + CF)) towards
//                     (1-beta)(vid + VOS + vn) + beta vod and follows vod's change by
//                     KF = CF/(CIN + CF) = 2 pi (RIN || RF) F3 CF; stepped as
//                     u = vx - KF vod, which relaxes with pole F3 towards
//                     (1-beta)(vid + VOS + vn) + (beta - KF) vod, and vx = u + KF vod
//   first stage   y   relaxes with pole F1 towards -A0 vx, at most SR*DT a step;
//                     driven past that limit, it stores up to VREC of output volts
//                     that it still slews once the drive falls back (the fold nodes'
//                     recovery after they collapse), z below
//   second stage  vod relaxes with pole F2 towards y
// The loop gain is beta A0 (1 + s RF CF) / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), w = 2 pi F,
// and the closed loop -(RF/RIN)/(1 + s RF CF) once A0 and A0 F1 are large. CF = 0 is
// the summing node without the lead: KF = 0 and u = vx.
// Each pole is stepped with the exact exponential of a first-order lag over one
// fixed step DT: x += (target - x)(1 - exp(-2 pi F DT)), its drive held over the step;
// a jump of vod passes into vx by KF at once. The stages step in order (vx from the
// last step's vod), so the loop runs one step late: 360 f DT of phase, 0.15 degree at
// 8.5 MHz and DT 0.05 ns, and its step settles within 0.2 % of the continuous
// equations' at DT_NS = 0.05 (tests/test_model.py).
//
// Ports are real: Icarus Verilog 13 (iverilog -g2012) carries real ports between
// modules. A real cannot be unknown: an unconnected real input reads 0.0, so the
// check on every step is that OUTP and OUTN are finite (not NaN, not infinite).
//
// Every state starts at the steady state of the inputs at time 0 (read after the
// drivers' time-0 assignments), so the outputs need no settling from zero.
//
// Noise (NOISE = 1): vn = white + 1/f, a seeded $dist_normal sequence (SEED),
// of one-sided density EN at 100 kHz with its 1/f corner at FC:
//   S(f) = EW^2 (1 + FC/f),  EW = EN / sqrt(1 + FC/100 kHz).
// The white part is one draw a step of variance EW^2/(2 DT). The 1/f part is a
// bank of 15 first-order filtered white noises (Ornstein-Uhlenbeck states) with
// poles half a decade apart from 1 Hz to 10 MHz, each of variance EW^2 FC ln(sqrt 10),
// stepped exactly every BANK_NS = 2 ns and held in between: it is 1/f from about
// 3 Hz to about 3 MHz (ripple under 0.1 %), flat below 1 Hz and 1/f^2 above
// 10 MHz, where the 1/f part is under 0.1 % of the white at FC up to 10 kHz.
// The bank starts from a seeded draw of its stationary state.
// NOISE = 0 draws nothing and adds exactly 0.0.

`timescale 1ns/1fs

// defaults: the typical corner (tt, 1.8 V, 27 C) as the bench model fitted it without
// the lead capacitor (CF = 0); the datasheet lists every corner's set
module wealdamp_gain4 #(
    parameter real    RIN   = 4141.0,   // input resistor a side, ohm
    parameter real    RF    = 16564.0,  // feedback resistor a side, ohm: four units of RIN
    parameter real    A0    = 6.51e5,   // OTA DC gain, V/V
    parameter real    F1    = 71.7,     // dominant pole, Hz (A0 F1 is the fitted GBW)
    parameter real    F2    = 81.3e6,   // OTA second pole, Hz
    parameter real    F3    = 27.1e6,   // virtual-ground pole, Rin || Rf with the pair's input capacitance and CF, Hz
    parameter real    CF    = 0.0,      // lead capacitor across RF a side, F (0: none)
    parameter real    SR    = 5.26e6,   // differential slew rate, the same for either sign, V/s
    parameter real    VREC  = 0.163,    // output volts still slewed once the overdrive ends, V
    parameter real    VOS   = 0.0,      // input-referred offset at the pins, V
    parameter real    EN    = 15.96e-9, // input-referred noise density at 100 kHz, V/rtHz
    parameter real    FC    = 13.7e3,   // 1/f corner of the input noise, Hz
    parameter integer NOISE = 0,        // 1 adds the input noise vn, 0 adds exactly nothing
    parameter integer SEED  = 1,        // seed of the noise sequence
    parameter real    DT_NS = 0.05      // fixed time step, ns: at most 0.1, a whole number of fs
) (
    input  real INP,
    input  real INN,
    input  real VCM,
    output real OUTP,
    output real OUTN
);
    localparam real    PI      = 3.14159265358979323846;
    localparam real    DT      = DT_NS * 1.0e-9;                    // step, s
    localparam real    BETA    = RIN / (RIN + RF);                  // feedback factor
    localparam real    K1      = 1.0 - $exp(-2.0 * PI * F1 * DT);   // first stage's share of its gap per step
    localparam real    K2      = 1.0 - $exp(-2.0 * PI * F2 * DT);   // second stage's share per step
    localparam real    K3      = 1.0 - $exp(-2.0 * PI * F3 * DT);   // summing node's share per step
    localparam real    KF      = 2.0 * PI * (RIN * RF / (RIN + RF)) * F3 * CF;  // CF/(CIN + CF): vx's share of vod's change
    localparam real    SRDT    = SR * DT;                           // largest change of y in one step
    localparam real    EW      = EN / $sqrt(1.0 + FC / 1.0e5);      // white density, so that S(100 kHz) = EN^2
    localparam real    SIGW    = EW / $sqrt(2.0 * DT);              // white draw's sigma: density EW one-sided
    localparam integer NB      = 15;                                // 1/f bank: poles 1 Hz 10^(k/2), k = 0..14
    localparam real    BANK_NS = 2.0;                               // bank update interval, ns
    localparam integer NBSTEP  = (BANK_NS / DT_NS < 1.0) ? 1 : $rtoi(BANK_NS / DT_NS + 0.5);  // steps a bank update
    localparam real    TBANK   = NBSTEP * DT;                       // bank update interval as stepped, s
    localparam real    SIGB    = EW * $sqrt(FC * 0.5 * $ln(10.0));  // each bank state's sigma: sum = EW^2 FC / f
    localparam real    GSCALE  = 1.0e-8;                            // $dist_normal is an integer: sigma 1e8 scaled to 1

    real vid;          // differential input, V
    real vx;           // summing node, differential, V
    real u;            // vx - KF vod, the summing node's lag state, V
    real y;            // first stage's output, V
    real dy;           // first stage's change this step before the slew limit, V
    real z;            // output volts still to slew at the limit (collapsed fold nodes), V
    real s;            // slewing direction, +1 or -1 (0 before the first slew)
    reg  over;         // the first stage is driven past its slew limit this step
    reg  slewing;      // at the limit: driven past it, or still recovering
    real vod;          // differential output, V
    real vn;           // input-referred noise at this step, V (0.0 with NOISE = 0)
    real vf;           // the 1/f bank's sum, held between bank updates, V
    real bank [0:NB-1];   // 1/f bank states, V
    real ab   [0:NB-1];   // each bank state's decay over TBANK
    real bb   [0:NB-1];   // each bank state's drive over TBANK, V
    integer seed;      // $dist_normal's running seed
    integer k;         // bank index
    integer nbank;     // steps since the last bank update

    // the outputs are finite numbers, or the run stops naming the output and the time
    task check_outputs;
        begin
            if (OUTP - OUTP != 0.0)
                $fatal(1, "%m: output OUTP is not a finite number (%g) at t = %.6e s", OUTP, $realtime * 1.0e-9);
            if (OUTN - OUTN != 0.0)
                $fatal(1, "%m: output OUTN is not a finite number (%g) at t = %.6e s", OUTN, $realtime * 1.0e-9);
        end
    endtask

    // parameters out of range stop the run before the first step; NaN fails every test here
    task check_parameters;
        begin
            if (!(RIN > 0.0)) $fatal(1, "%m: RIN must be above 0 ohm, got %g", RIN);
            if (!(RF > 0.0)) $fatal(1, "%m: RF must be above 0 ohm, got %g", RF);
            if (!(A0 > 0.0)) $fatal(1, "%m: A0 must be above 0, got %g", A0);
            if (!(F1 > 0.0) || !(F2 > 0.0) || !(F3 > 0.0))
                $fatal(1, "%m: F1, F2, F3 must be above 0 Hz, got %g, %g, %g", F1, F2, F3);
            if (!(CF >= 0.0) || CF - CF != 0.0) $fatal(1, "%m: CF must be at least 0 F, got %g", CF);
            if (!(KF < 1.0))
                $fatal(1, "%m: CF (%g F) must be under the summing node's whole capacitance at F3, 1/(2 pi (RIN || RF) F3) = %g F",
                       CF, 1.0 / (2.0 * PI * (RIN * RF / (RIN + RF)) * F3));
            if (!(SR > 0.0)) $fatal(1, "%m: SR must be above 0 V/s, got %g", SR);
            if (!(VREC >= 0.0) || VREC - VREC != 0.0) $fatal(1, "%m: VREC must be at least 0 V, got %g", VREC);
            if (VOS - VOS != 0.0) $fatal(1, "%m: VOS must be a finite number, got %g", VOS);
            if (!(EN >= 0.0) || EN - EN != 0.0) $fatal(1, "%m: EN must be at least 0 V/rtHz, got %g", EN);
            if (!(FC >= 0.0) || FC - FC != 0.0) $fatal(1, "%m: FC must be at least 0 Hz, got %g", FC);
            if (NOISE != 0 && NOISE != 1) $fatal(1, "%m: NOISE must be 0 or 1, got %0d", NOISE);
            if (!(DT_NS > 0.0) || DT_NS > 0.1) $fatal(1, "%m: DT_NS must be above 0 and at most 0.1 ns, got %g", DT_NS);
            if ((DT_NS * 1.0e6 - $rtoi(DT_NS * 1.0e6 + 0.5)) * (DT_NS * 1.0e6 - $rtoi(DT_NS * 1.0e6 + 0.5)) > 1.0e-12)
                $fatal(1, "%m: DT_NS must be a whole number of fs (time precision 1 fs), got %g", DT_NS);
        end
    endtask

    function real gauss;  // one standard normal draw from the seeded sequence
        input integer unused;
        begin
            gauss = GSCALE * $dist_normal(seed, 0, 100000000);
        end
    endfunction

    initial begin
        check_parameters;
        seed  = SEED;
        vn    = 0.0;
        vf    = 0.0;
        nbank = 0;
        if (NOISE == 1) begin
            for (k = 0; k < NB; k = k + 1) begin
                ab[k]   = $exp(-2.0 * PI * (10.0 ** (0.5 * k)) * TBANK);  // pole at 10^(k/2) Hz
                bb[k]   = SIGB * $sqrt(1.0 - ab[k] * ab[k]);             // keeps the variance at SIGB^2
                bank[k] = SIGB * gauss(0);                               // stationary start
                vf      = vf + bank[k];
            end
            vn = vf;
        end
        #0;  // the drivers' time-0 values have reached the inputs
        vid  = INP - INN;
        vx   = (1.0 - BETA) * (vid + VOS + vn) / (1.0 + A0 * BETA);  // steady state of the summing node
        y    = -A0 * vx;                                            // steady state of the first stage
        vod  = y;                                                   // steady state of the second stage
        u    = vx - KF * vod;                                       // the summing node's lag state
        z    = 0.0;
        s    = 0.0;
        OUTP = VCM + 0.5 * vod;
        OUTN = VCM - 0.5 * vod;
        check_outputs;
        forever begin
            #(DT_NS);
            if (NOISE == 1) begin
                nbank = nbank + 1;
                if (nbank == NBSTEP) begin
                    nbank = 0;
                    vf = 0.0;
                    for (k = 0; k < NB; k = k + 1) begin
                        bank[k] = ab[k] * bank[k] + bb[k] * gauss(0);  // exact step of each 1/f state over TBANK
                        vf = vf + bank[k];
                    end
                end
                vn = vf + SIGW * gauss(0);                                     // input noise: held 1/f plus white
            end
            vid  = INP - INN;                                                   // differential input
            u    = u + ((1.0 - BETA) * (vid + VOS + vn) + (BETA - KF) * vod - u) * K3; // summing node's lag, pole F3
            vx   = u + KF * vod;                                                // summing node, vod's change through CF
            dy   = (-A0 * vx - y) * K1;                                         // first stage, pole F1, unlimited
            over = (dy > SRDT) || (dy < -SRDT);                                 // driven past the slew limit
            slewing = over || (z > 0.0);                                        // at the limit, or still recovering
            s    = over ? ((dy > 0.0) ? 1.0 : -1.0) : s;                        // slewing direction
            z    = z + s * dy - SRDT;                                           // collapse grows by the overdrive, drains by the shortfall
            z    = (z > VREC) ? VREC : ((z < 0.0) ? 0.0 : z);                   // between none and full collapse
            y    = y + (slewing ? s * SRDT : dy);                               // slew limit, the same both ways
            vod  = vod + (y - vod) * K2;                                        // second stage, pole F2
            OUTP = VCM + 0.5 * vod;                                             // positive output about VCM
            OUTN = VCM - 0.5 * vod;                                             // negative output about VCM
            check_outputs;
        end
    end
endmodule
