// wealdamp: real-number model of the fully differential, inverting ADC driver of
// gain 1, 2, 4 or 8. Pins INP, INN, VCM, OUTP, OUTN as reals; PD, S1, S2, S4, S8
// as logic. OUTP - OUTN = -(RF/RIN) (INP - INN + VOS) in the steady state, RF the
// closed feedback paths in parallel, and the output common mode is the VCM pin.
//
// The feedback paths, as gain_drv and fbnet close them: path k (k = 1, 2, 4, 8) is
// RFk a side with its gate and the lead capacitor CFk across it, closed while Sk is
// high and PD low; with S1, S2, S8 all low and PD low the gain-4 path closes whatever
// S4 is; two pins high close both paths (the make-before-break clock of a gain
// change). PD high opens every path. Of the closed paths:
//   RF = 1 / (sum of 1/RFk),  CF = sum of CFk,  none closed: beta = 0, RIN alone
//
// The loop, differential (vid = INP - INN, vod = OUTP - OUTN), beta = RIN/(RIN+RF):
//   summing node  vx  with CIN on it and CF across RF,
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
// the summing node without the lead: KF = 0 and u = vx. When the closed paths change,
// beta, F3 and KF change at once and vx holds (the charge that a closing path's lead
// capacitor shares with the summing node is left out).
// Each pole is stepped with the exact exponential of a first-order lag over one
// fixed step DT: x += (target - x)(1 - exp(-2 pi F DT)), its drive held over the step;
// a jump of vod passes into vx by KF at once. The stages step in order (vx from the
// last step's vod), so the loop runs one step late: 360 f DT of phase, 0.15 degree at
// 8.5 MHz and DT 0.05 ns, and its step settles within 0.2 % of the continuous
// equations' at DT_NS = 0.05 (tests/test_model.py).
//
// Power-down and wake-up:
//   PD high      every path open, the summing node relaxes towards vid + VOS + vn with
//                the pole of RIN and CIN, y = vod = 0, and OUTP = OUTN = 0.0 (VSS)
//   PD's fall    the loop is dead for TWAKE (the bias start-up, with the settling of
//                its last 0.1 % folded in): y = vod = 0 while the summing node follows
//                the closed paths; then it settles from rest as above. The output
//                common mode's error ecm starts at -VCM (the outputs at VSS) and decays
//                from the fall with time constant TCM (the outputs' pulls let go at
//                once and the common-mode loop pulls them up):
//                  OUTP, OUTN = VCM + ecm +- vod/2,  ecm = -VCM exp(-t/TCM)
// So the wake-up to 0.1 % of the final vod and 25 mV of VCM is
//   max(TWAKE + the loop's own settling from rest, TCM ln(VCM / 25 mV)).
// Awake from time 0, ecm is exactly 0.0 and the dead time is over.
//
// Ports: INP, INN, VCM, OUTP, OUTN are real: Icarus Verilog 13 (iverilog -g2012)
// carries real ports between modules. A real cannot be unknown: an unconnected real
// input reads 0.0, so the check on every step is that OUTP and OUTN are finite (not
// NaN, not infinite). PD, S1, S2, S4, S8 are logic. Until every pin has been 0 or 1
// at a step, an unknown pin (x) holds the model powered down, as the chip before its
// control block's reset; from then on an x stops the run naming the pin. An
// unconnected pin (z) stops it at the first step.
//
// Every state starts at the steady state of the inputs and pins at time 0 (read after
// the drivers' time-0 assignments), so the outputs need no settling from zero; with PD
// high or a pin unknown at time 0 it starts powered down.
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

// defaults: the typical corner (tt, 1.8 V, 27 C) as the bench model fitted it
// (`signoff sim signoff/wealdamp.toml model --corner tt`); the datasheet lists the sets
module wealdamp #(
    parameter real    RIN   = 4171.68,    // input resistor a side with its gate, ohm
    parameter real    RF1   = 4171.66,    // gain-1 path a side with its gate, ohm
    parameter real    RF2   = 8343.32,    // gain-2 path, ohm
    parameter real    RF4   = 16686.63,   // gain-4 path, ohm
    parameter real    RF8   = 33373.27,   // gain-8 path, ohm
    parameter real    CF1   = 2001.5e-15, // gain-1 path's lead capacitor a side, F (0: none)
    parameter real    CF2   = 997.9e-15,  // gain-2 path's lead, F
    parameter real    CF4   = 613.1e-15,  // gain-4 path's lead, F
    parameter real    CF8   = 238.7e-15,  // gain-8 path's lead, F
    parameter real    CIN   = 2888.0e-15, // the summing node's own capacitance a side, F
    parameter real    A0    = 6.512e5,    // OTA DC gain, V/V
    parameter real    F1    = 69.65,      // dominant pole, Hz (A0 F1 is the fitted GBW)
    parameter real    F2    = 79.62e6,    // OTA second pole, Hz
    parameter real    SR    = 5.182e6,    // differential slew rate, the same for either sign, V/s
    parameter real    VREC  = 0.1726,     // output volts still slewed once the overdrive ends, V
    parameter real    VOS   = 0.0,        // input-referred offset at the pins, V
    parameter real    EN    = 15.99e-9,   // input-referred noise density at 100 kHz, V/rtHz
    parameter real    FC    = 13.63e3,    // 1/f corner of the input noise, Hz
    parameter real    TWAKE = 1.182e-6,   // the loop's dead time after PD's fall, s
    parameter real    TCM   = 0.3037e-6,  // the output common mode's time constant from PD's fall, s
    parameter integer NOISE = 0,          // 1 adds the input noise vn, 0 adds exactly nothing
    parameter integer SEED  = 1,          // seed of the noise sequence
    parameter real    DT_NS = 0.05        // fixed time step, ns: at most 0.1, a whole number of fs
) (
    input  real INP,
    input  real INN,
    input  real VCM,
    output real OUTP,
    output real OUTN,
    input  wire PD,     // 1: power-down
    input  wire S1,     // 1 closes the gain-1 path
    input  wire S2,     // gain 2
    input  wire S4,     // gain 4, also closed with S1, S2, S8 all low
    input  wire S8      // gain 8
);
    localparam real    PI      = 3.14159265358979323846;
    localparam real    DT      = DT_NS * 1.0e-9;                    // step, s
    localparam real    K1      = 1.0 - $exp(-2.0 * PI * F1 * DT);   // first stage's share of its gap per step
    localparam real    K2      = 1.0 - $exp(-2.0 * PI * F2 * DT);   // second stage's share per step
    localparam real    DCM     = $exp(-DT / TCM);                   // common-mode error's decay per step (0 at TCM = 0)
    localparam real    SRDT    = SR * DT;                           // largest change of y in one step
    localparam real    EW      = EN / $sqrt(1.0 + FC / 1.0e5);      // white density, so that S(100 kHz) = EN^2
    localparam real    SIGW    = EW / $sqrt(2.0 * DT);              // white draw's sigma: density EW one-sided
    localparam integer NB      = 15;                                // 1/f bank: poles 1 Hz 10^(k/2), k = 0..14
    localparam real    BANK_NS = 2.0;                               // bank update interval, ns
    localparam integer NBSTEP  = (BANK_NS / DT_NS < 1.0) ? 1 : $rtoi(BANK_NS / DT_NS + 0.5);  // steps a bank update
    localparam real    TBANK   = NBSTEP * DT;                       // bank update interval as stepped, s
    localparam real    SIGB    = EW * $sqrt(FC * 0.5 * $ln(10.0));  // each bank state's sigma: sum = EW^2 FC / f
    localparam real    GSCALE  = 1.0e-8;                            // $dist_normal is an integer: sigma 1e8 scaled to 1
    localparam integer NWAKE   = (TWAKE / DT < 2.0e9) ? $rtoi(TWAKE / DT + 0.5) : 0;  // dead time in steps (checked)
    localparam [79:0]  PIN_NAMES = "PDS1S2S4S8";                       // check_pins' names, PD in the top bits

    real vid;          // differential input, V
    real vx;           // summing node, differential, V
    real u;            // vx - kf vod, the summing node's lag state, V
    real y;            // first stage's output, V
    real dy;           // first stage's change this step before the slew limit, V
    real z;            // output volts still to slew at the limit (collapsed fold nodes), V
    real s;            // slewing direction, +1 or -1 (0 before the first slew)
    reg  over;         // the first stage is driven past its slew limit this step
    reg  slewing;      // at the limit: driven past it, or still recovering
    real vod;          // differential output, V
    real ecm;          // output common mode less VCM, V: 0.0 once awake
    real vn;           // input-referred noise at this step, V (0.0 with NOISE = 0)
    real vf;           // the 1/f bank's sum, held between bank updates, V
    real bank [0:NB-1];   // 1/f bank states, V
    real ab   [0:NB-1];   // each bank state's decay over TBANK
    real bb   [0:NB-1];   // each bank state's drive over TBANK, V
    integer seed;      // $dist_normal's running seed
    integer k;         // bank index
    integer nbank;     // steps since the last bank update
    integer nwake;     // steps awake since PD's fall, up to NWAKE
    reg  [3:0] closed; // closed paths, {8, 4, 2, 1}
    reg  [3:0] was;    // closed paths of the last step
    reg  down;         // powered down this step
    reg  known;        // every pin has been 0 or 1 at a step

    // of the closed paths: rf, cf, and from them beta, the summing node's pole and the lead's share
    real rf;           // the closed paths in parallel, ohm (0.0: none closed)
    real cf;           // their lead capacitors, F
    real beta;         // feedback factor
    real rpar;         // RIN || rf, the summing node's resistance (RIN alone with every path open), ohm
    real f3;           // summing node's pole, Hz
    real k3;           // summing node's share of its gap per step
    real kf;           // cf/(CIN + cf): vx's share of vod's change

    // the outputs are finite numbers, or the run stops naming the output and the time
    task check_outputs;
        begin
            if (OUTP - OUTP != 0.0)
                $fatal(1, "%m: output OUTP is not a finite number (%g) at t = %.6e s", OUTP, $realtime * 1.0e-9);
            if (OUTN - OUTN != 0.0)
                $fatal(1, "%m: output OUTN is not a finite number (%g) at t = %.6e s", OUTN, $realtime * 1.0e-9);
        end
    endtask

    // an unconnected pin (z) stops the run naming it and the time; so does an x once every pin has
    // been 0 or 1 at a step: before that, x is the control block before its reset
    task check_pins;
        reg [4:0] pins;
        integer   p;
        begin
            pins = {PD, S1, S2, S4, S8};
            if (^pins !== 1'bx) known = 1'b1;
            for (p = 4; p >= 0; p = p - 1)
                if (pins[p] === 1'bz || (known && pins[p] === 1'bx))
                    $fatal(1, "%m: pin %0s is %b, not 0 or 1, at t = %.6e s", PIN_NAMES[16*p +: 16], pins[p],
                           $realtime * 1.0e-9);
        end
    endtask

    // parameters out of range stop the run before the first step; NaN fails every test here
    task check_parameters;
        begin
            if (!(RIN > 0.0)) $fatal(1, "%m: RIN must be above 0 ohm, got %g", RIN);
            if (!(RF1 > 0.0) || RF1 - RF1 != 0.0) $fatal(1, "%m: RF1 must be above 0 ohm, got %g", RF1);
            if (!(RF2 > 0.0) || RF2 - RF2 != 0.0) $fatal(1, "%m: RF2 must be above 0 ohm, got %g", RF2);
            if (!(RF4 > 0.0) || RF4 - RF4 != 0.0) $fatal(1, "%m: RF4 must be above 0 ohm, got %g", RF4);
            if (!(RF8 > 0.0) || RF8 - RF8 != 0.0) $fatal(1, "%m: RF8 must be above 0 ohm, got %g", RF8);
            if (!(CF1 >= 0.0) || CF1 - CF1 != 0.0) $fatal(1, "%m: CF1 must be at least 0 F, got %g", CF1);
            if (!(CF2 >= 0.0) || CF2 - CF2 != 0.0) $fatal(1, "%m: CF2 must be at least 0 F, got %g", CF2);
            if (!(CF4 >= 0.0) || CF4 - CF4 != 0.0) $fatal(1, "%m: CF4 must be at least 0 F, got %g", CF4);
            if (!(CF8 >= 0.0) || CF8 - CF8 != 0.0) $fatal(1, "%m: CF8 must be at least 0 F, got %g", CF8);
            if (!(CIN > 0.0) || CIN - CIN != 0.0) $fatal(1, "%m: CIN must be above 0 F, got %g", CIN);
            if (!(A0 > 0.0)) $fatal(1, "%m: A0 must be above 0, got %g", A0);
            if (!(F1 > 0.0) || !(F2 > 0.0))
                $fatal(1, "%m: F1, F2 must be above 0 Hz, got %g, %g", F1, F2);
            if (!(SR > 0.0)) $fatal(1, "%m: SR must be above 0 V/s, got %g", SR);
            if (!(VREC >= 0.0) || VREC - VREC != 0.0) $fatal(1, "%m: VREC must be at least 0 V, got %g", VREC);
            if (VOS - VOS != 0.0) $fatal(1, "%m: VOS must be a finite number, got %g", VOS);
            if (!(EN >= 0.0) || EN - EN != 0.0) $fatal(1, "%m: EN must be at least 0 V/rtHz, got %g", EN);
            if (!(FC >= 0.0) || FC - FC != 0.0) $fatal(1, "%m: FC must be at least 0 Hz, got %g", FC);
            if (!(TWAKE >= 0.0) || !(TWAKE / DT < 2.0e9))
                $fatal(1, "%m: TWAKE must be at least 0 s and under 2e9 steps, got %g", TWAKE);
            if (!(TCM >= 0.0) || TCM - TCM != 0.0) $fatal(1, "%m: TCM must be at least 0 s, got %g", TCM);
            if (NOISE != 0 && NOISE != 1) $fatal(1, "%m: NOISE must be 0 or 1, got %0d", NOISE);
            if (!(DT_NS > 0.0) || DT_NS > 0.1) $fatal(1, "%m: DT_NS must be above 0 and at most 0.1 ns, got %g", DT_NS);
            if ((DT_NS * 1.0e6 - $rtoi(DT_NS * 1.0e6 + 0.5)) * (DT_NS * 1.0e6 - $rtoi(DT_NS * 1.0e6 + 0.5)) > 1.0e-12)
                $fatal(1, "%m: DT_NS must be a whole number of fs (time precision 1 fs), got %g", DT_NS);
        end
    endtask

    // one more closed path in parallel
    task close_path;
        input real r;
        input real c;
        begin
            rf = (rf == 0.0) ? r : rf * r / (rf + r);
            cf = cf + c;
        end
    endtask

    // beta, F3 and KF of the closed paths
    task set_paths;
        begin
            rf = 0.0;
            cf = 0.0;
            if (closed[0]) close_path(RF1, CF1);
            if (closed[1]) close_path(RF2, CF2);
            if (closed[2]) close_path(RF4, CF4);
            if (closed[3]) close_path(RF8, CF8);
            beta = (rf == 0.0) ? 0.0 : RIN / (RIN + rf);
            rpar = (rf == 0.0) ? RIN : RIN * rf / (RIN + rf);
            f3   = 1.0 / (2.0 * PI * rpar * (CIN + cf));
            k3   = 1.0 - $exp(-2.0 * PI * f3 * DT);
            kf   = 2.0 * PI * rpar * f3 * cf;                               // cf/(CIN + cf)
        end
    endtask

    // the pins as gain_drv reads them: each path closed while its pin is high, gain 4 also with
    // S1, S2, S8 low; every path open and the amplifier down while PD is high or a pin is unknown
    task read_pins;
        begin
            down   = (PD !== 1'b0) || (^{S1, S2, S4, S8} === 1'bx);
            closed = down ? 4'b0000 : {S8 === 1'b1, S4 === 1'b1 || {S1, S2, S8} === 3'b000, S2 === 1'b1, S1 === 1'b1};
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
        #0;  // the drivers' time-0 values have reached the inputs and pins
        known = (^{PD, S1, S2, S4, S8} !== 1'bx);
        read_pins;
        set_paths;
        was  = closed;
        vid  = INP - INN;
        if (down) begin                                                 // powered down: paths open, outputs at VSS
            vx    = vid + VOS + vn;
            y     = 0.0;
            vod   = 0.0;
            ecm   = -VCM;
            nwake = 0;
        end else begin
            vx    = (1.0 - beta) * (vid + VOS + vn) / (1.0 + A0 * beta);  // steady state of the summing node
            y     = -A0 * vx;                                             // steady state of the first stage
            vod   = y;                                                    // steady state of the second stage
            ecm   = 0.0;
            nwake = NWAKE;
        end
        u    = vx - kf * vod;                                           // the summing node's lag state
        z    = 0.0;
        s    = 0.0;
        OUTP = down ? 0.0 : VCM + ecm + 0.5 * vod;
        OUTN = down ? 0.0 : VCM + ecm - 0.5 * vod;
        check_outputs;
        forever begin
            #(DT_NS);
            check_pins;
            read_pins;
            if (closed != was) begin                                    // paths closed or opened: vx holds
                set_paths;
                u   = vx - kf * vod;
                was = closed;
            end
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
            u    = u + ((1.0 - beta) * (vid + VOS + vn) + (beta - kf) * vod - u) * k3; // summing node's lag, pole F3
            vx   = u + kf * vod;                                                // summing node, vod's change through CF
            if (down) begin                                                     // powered down
                y     = 0.0;
                vod   = 0.0;
                z     = 0.0;
                s     = 0.0;
                ecm   = -VCM;                                                   // the outputs at VSS
                nwake = 0;
                OUTP  = 0.0;
                OUTN  = 0.0;
            end else begin
                if (nwake < NWAKE) nwake = nwake + 1;                           // the dead time: y and vod stay 0
                else begin
                    dy   = (-A0 * vx - y) * K1;                                 // first stage, pole F1, unlimited
                    over = (dy > SRDT) || (dy < -SRDT);                         // driven past the slew limit
                    slewing = over || (z > 0.0);                                // at the limit, or still recovering
                    s    = over ? ((dy > 0.0) ? 1.0 : -1.0) : s;                // slewing direction
                    z    = z + s * dy - SRDT;                                   // collapse grows by the overdrive, drains by the shortfall
                    z    = (z > VREC) ? VREC : ((z < 0.0) ? 0.0 : z);           // between none and full collapse
                    y    = y + (slewing ? s * SRDT : dy);                       // slew limit, the same both ways
                    vod  = vod + (y - vod) * K2;                                // second stage, pole F2
                end
                ecm  = ecm * DCM;                                               // common mode's error, TCM from the fall
                OUTP = VCM + ecm + 0.5 * vod;                                   // positive output about VCM
                OUTN = VCM + ecm - 0.5 * vod;                                   // negative output about VCM
            end
            check_outputs;
        end
    end
endmodule
