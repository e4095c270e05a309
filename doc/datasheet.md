# wealdamp datasheet

wealdamp is a fully differential, inverting gain-of-four ADC driver for the SAR
ADC of a SKY130 microcontroller. A two-stage Miller OTA closes the loop through
res_high_po resistors (Rin ~4.6 kohm, Rf = 4 Rin), and a current-mode
common-mode loop holds the outputs at the VCM pin. Every current source that
limits the swing at 1.62 V is a low-voltage super-Wilson mirror (B. A. Minch,
"Low-Voltage Wilson Current Mirrors in CMOS", sections on the high-swing and
low-voltage super-Wilson mirrors): it needs VGS + 2 VDSsat of supply and leaves
2 VDSsat of compliance.

All figures below are on the schematic, with the kit's junction areas and
estimated wire loads, from the sign-off run `signoff run signoff/wealdamp.toml`
at commit 6587b03 unless a line names another run. No layout is drawn yet.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| INP, INN | input | VCM - 0.2 V to VCM + 0.5 V common mode | through Rin to the OTA's virtual grounds |
| OUTP, OUTN | output | 0.8 Vpp each around VCM | to the ADC; OUTP - OUTN = -4 (INP - INN) |
| VCM | input (gate) | nominally VDD/2 | output common mode, from the ADC's reference |

The ADC's 2 pF sampling capacitor a side is the load that every bench applies
(spice/adc_load.spice, with 50 fF of wire); it is not part of wealdamp, so the
chip carries it once. The specification's description places that capacitor in
the feedback network; design_review.rst (R2-3) gives the reason for the change.

## Blocks

| Leaf | Ports | Contents |
|---|---|---|
| bias | VDD VSS IBN IBP IBC | constant-gm core (nfet 1:4, RS res_high_po 1.41/61) with a PMOS low-voltage super-Wilson mirror, a latched start-up branch, IBN as an NMOS super-Wilson (K = 2), IBP and IBC as copies of the core's output stack |
| ota | VDD VSS VIP VIN VOP VON CMC CLP IBN IBP | nfet_01v8_lvt pair 400/1 on a plain nfet tail 944/4; PMOS super-Wilson top sources; pfet CMC devices; PMOS cascodes; NMOS super-Wilson sinks; two start-up clamps; class-A nfet outputs on PMOS super-Wilson loads (K = 4); Cc 5 pF with Rz 2 kohm |
| cmfb_amp | VDD VSS VCMS VCM CMC CLP IBC | lvt pair, nfet tail, two pfet diode loads (CMC is the VCMS side's), and the start-up detector: a copy of the VCM side against 3/4 of the tail, its excess into the diode CLP |
| cm_sense | VOP VON VCMS VSS | two 100 kohm res_high_po |
| fbnet | INP INN VIP VIN VOP VON VSS | Rin and four series units of Rf a side, res_high_po 2.85/39 |

The start-up clamps are off in operation (CLP at 0.08 to 0.12 V). When the pins
are held near VSS while the chip starts, the pair is off and the outputs fall to
VSS; the detector then turns the clamps on, and once the pins return to their
range the outputs come back to VCM (input_seq).

## EKV parameters and inversion levels

ekv/fit.py fits the simple EKV model to ngspice sweeps of a 5/1 device of each
kind at each corner (table in ekv/params.md, `make ekv`). Is per square sets the
inversion coefficient IC = I / (Is x W/L) written beside each device.

| Device | kappa (tt / ss_cold / ss_hot / ff_hot) | VT0 V | Is per square, uA |
|---|---|---|---|
| nfet_01v8 | 0.679 / 0.641 / 0.693 / 0.692 | 0.609 / 0.657 / 0.604 / 0.569 | 0.98 / 0.75 / 1.20 / 1.23 |
| nfet_01v8_lvt | 0.739 / 0.702 / 0.753 / 0.752 | 0.472 / 0.527 / 0.472 / 0.426 | 0.72 / 0.50 / 0.89 / 0.93 |
| pfet_01v8 | 0.516 / 0.491 / 0.568 / 0.569 | 1.056 / 1.173 / 0.959 / 0.934 | 0.57 / 0.51 / 0.46 / 0.48 |

| Device group | Size (W/L um) | Current at tt | IC at tt | Reason |
|---|---|---|---|---|
| input pair | 400/1 | 80 uA | 0.28 | gm ~1.6 mS for the 100 kHz noise; 400 um2 for 1/f and matching |
| tail | 944/4 | 160 uA | 0.7 | keeps its current with 0.12 V across it at the low input common mode |
| top source M1 M2 M4 M5 | 24/1.6 | 65 uA | 7.6 | VDSsat ~0.2 V; small gates keep node G fast for the mirror's loop |
| top source M3 | 120/0.5 | 65 uA | 0.5 | VSG near VT, node A keeps 0.2 V at ss_cold |
| sink M1 M2 M4 M5 | 3/4.5 | 15 uA | 31 | low gm for noise, VDSsat ~0.25 V |
| CMC devices | 48/1 | 30 uA | 1.1 | 6x the cmfb_amp diode |
| cascodes | 40/0.5 | 15 uA | 0.3 | VSG near VT, own n-well |
| output nfet | 24/1 | 90 uA | 3.8 | class A with 22 uA into Rf at the peak |
| cmfb_amp pair | 8/1 | 5 uA | 0.9 | gm ~100 uS a side |

Supply current at tt is 0.685 mA (supply bench): bias 50 uA, first stage with
its references about 380 uA, second stage about 240 uA, cmfb_amp and its
detector 18 uA. The bias core follows the constant-gm law: its outputs run 10 uA
at tt, 7.3 to 7.8 uA at ss_cold and 13.5 uA at ff_hot (transients of the bias
leaf alone at each corner, run while it was designed, outside CI).

## Results by corner

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| gain, V/V | 3.9996 | 3.9994 | 3.9993 | 3.9997 | 3.96 to 4.04 |
| output common-mode error, mV | 3.4 | 2.6 | 5.6 | 7.7 | at most 25 |
| start-up, us | 8.8 | 11.0 | 9.7 | 7.9 | at most 20 |
| noise at 100 kHz, nV/rtHz | 16.78 | 15.56 | 19.93 | 17.22 | at most 20 |
| OTA DC gain, dB | 116.1 | 117.2 | 112.7 | 115.0 | at least 66 |
| bandwidth, MHz | 12.9 | 9.5 | 9.5 | 17.4 | at least 3 |
| phase margin, differential, deg | 67.3 | 71.5 | 70.2 | 62.7 | at least 55 |
| phase margin, common mode, deg | 64.6 | 67.9 | 67.9 | 60.3 | at least 45 |
| offset sigma, 50 samples, mV | 0.73 | 0.75 | 0.76 | 0.75 | at most 3 |
| THD, dBc | | -113.4 | | | at most -60 |
| supply current, mA | 0.685 | | | | at most 0.8 |
| noise at 1 kHz, nV/rtHz (stretch) | 60.3 | 53.8 | 66.7 | 65.8 | at most 60 |

The noise row is met with 0.35 % to spare at ss_hot. At that corner the input
resistors give 63 % of the noise power, the pair 15 %, the CMC devices 3.5 %, and
the top sources and their IbA and IbG sinks most of the rest (noise bench, five
largest parts printed). The extracted layout will add to it, so the pair and the
input resistors are the first places to look when the layout is drawn. The 1
kHz stretch figure is missed at three corners; the sinks and the top sources'
mirrors were given small gates for the stability of their own loops, which
raises their flicker noise.

The PSRR row reads above 250 dB because the balanced schematic passes no supply
signal to the differential output; the single-ended figure at 100 kHz is 51 dB
at tt (psrr bench).

## Design checks without rows

| Check | Run | Result |
|---|---|---|
| each ota mirror's step response (sw_step) | `make checks`, every corner | 0 % overshoot |
| each bias mirror's step response (bias_sw_step) | `make checks`, every corner | 0.3 to 0.7 % overshoot |
| headroom at ss_cold, pins at VCM - 0.2 V | `make checks` | fold 1.245 V, cascode gate 0.12 V, node A 0.20 V, IBN 0.34 V |
| THD at reltol 1e-6 | thd at ss_cold, once outside CI | -113.36 dBc, as at 1e-5 |
