# wealdamp datasheet

wealdamp is a fully differential, inverting ADC driver for the SAR ADC of a
SKY130 microcontroller, with a gain of 1, 2, 4 or 8 chosen by four one-hot pins.
A two-stage Miller OTA closes the loop through res_high_po resistors (Rin ~4.0
kohm, a feedback path of G units for gain G), and a current-mode common-mode
loop holds the outputs at the VCM pin. Every current source that limits the
swing at 1.62 V is a low-voltage super-Wilson mirror (B. A. Minch, "Low-Voltage
Wilson Current Mirrors in CMOS", sections on the high-swing and low-voltage
super-Wilson mirrors): it needs VGS + 2 VDSsat of supply and leaves 2 VDSsat of
compliance.

Figures name their run. The sections Gain matching, Layout and Every row with
the leaves drawn, and the power-down table at both supply splits, are from the
sign-off run of `.ci/run` on a clean clone of commit 66d9fa9, with all eight
leaves **extracted** from their Magic layouts (device and wire capacitance) and
the wires between blocks estimated in spice/wealdamp.spice (`wires`,
`gain_wires`, `pd_wires`, `bias_wires`, and the series resistance of fbnet's
feeds in `feeds`). Every row of that run was met but cmrr_mm_g8 (on
signoff/pending). Unless a line names another run, the older figures below are
from the sign-off run at commit b0d10d3, with ota and cmfb_amp extracted and the
other six leaves simulated from their schematics.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| INP, INN | input | VCM - 0.2 V to VCM + 0.5 V common mode | through Rin to the OTA's virtual grounds |
| OUTP, OUTN | output | 0.8 Vpp each around VCM | to the ADC; OUTP - OUTN = -G (INP - INN) |
| VCM | input (gate) | nominally VDD/2 | output common mode, from the ADC's reference |
| S1, S2, S4, S8 | input, logic | VSS or VDDD (1.62 to 1.98 V, either side of VDD), one-hot | 1 closes the feedback path of gain 1, 2, 4 or 8; with every pin low the gain-4 path closes |
| S1B, S2B, S4B, S8B | input, logic | VSS or VDDD | the complements of S1, S2, S4, S8 |
| PD | input, logic | VSS or VDDD | 1 powers down: every branch off, the feedback paths open, the outputs held at VSS (section Power-down) |
| PDB | input, logic | VSS or VDDD | the complement of PD; PD and PDB both low (VDDD off) power the part down |

Each control pin drives one nfet gate (W 1 um, L 0.15 um) of a cross-coupled
shifter on VDD in gain_drv or pd_drv and draws no DC current; a pin and its
complement must be complementary while VDDD is on, and any split of VDDD against
VDD within 1.62 to 1.98 V is allowed.

The ADC's 2 pF sampling capacitor a side is the load that every bench applies
(spice/adc_load.spice, with 50 fF of wire); it is not part of wealdamp, so the
chip carries it once. The specification's description places that capacitor in
the feedback network; design_review.rst (R2-3) gives the reason for the change.

## Input impedance and source resistance

Each input sees one Rin unit and its always-on matching switch in series to the
OTA's virtual ground, so the differential input impedance is twice that series
resistance and does not move with the gain. A source's own resistance Rs a side
adds to it, and the gain from the source falls to G x Rin / (Rin + Rs), with Rin
here the impedance of one side, while the gain at the pins stays G.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| differential input impedance at 1 kHz, kohm | 8.344 | 9.377 to 9.381 | 9.828 | 7.365 |
| one side, kohm | 4.172 | 4.688 to 4.690 | 4.914 | 3.682 |

The gain from the source (V/V, the magnitude of the inverting gain):

| G | Rs a side | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | 0 | 0.99996 | 0.99995 | 0.99993 | 0.99995 |
| 1 | 100 ohm | 0.97655 | 0.97907 | 0.97999 | 0.97351 |
| 1 | 1 kohm | 0.80661 | 0.82417 | 0.83085 | 0.78640 |
| 4 | 0 | 3.9998 | 4.0001 | 3.9999 | 3.9998 |
| 4 | 100 ohm | 3.9062 | 3.9167 | 3.9201 | 3.8941 |
| 4 | 1 kohm | 3.2265 | 3.2972 | 3.3235 | 3.1456 |
| 8 | 0 | 7.9996 | 8.0026 | 8.0002 | 7.9995 |
| 8 | 100 ohm | 7.8124 | 7.8356 | 7.8406 | 7.7880 |
| 8 | 1 kohm | 6.4529 | 6.5964 | 6.6474 | 6.2911 |

Every gain from the source is within 0.003 % of G x Zin / (Zin + 2 Rs) with the
same run's gain at the pins and differential impedance Zin. The figures are from
`signoff sim signoff/wealdamp.toml source_r --corner CORNER --at rsrc=0.001,100,1000
--at gset=1,4,8` at each corner, on the design of commit 0d23ed0 with ota and
cmfb_amp extracted and the other leaves from their schematics. The bench
(benches/source_r.sp) drives the pins from 0.1/G V peak a side at 1 kHz through
rsrc a side (0 is run as 1 milliohm) and correlates the pins' voltage, the
current into them and the outputs over one period. It is a transient from a
supply ramp because at ss_cold and gain 1 the operating point does not converge
and ngspice's transient fallback leaves the bias core off.

## Gains

The one-hot pins S1, S2, S4 and S8 choose the feedback path. Rin is one unit
(~4.1 kohm, two half units) a side with an always-on transmission gate of eight
units; the path of gain G is G units (2G half units) with a gate of 8/G units at
the summing node, so that each
gate is the same fraction of its path and the gain is G whatever the gates'
corner. The gates sit at the summing node, whose voltage does not move with the
signal. Each path carries a MIM lead capacitor across its units (about 2, 1,
0.62 and 0.25 pF at gains 1, 2, 4 and 8), which cancels the summing node's pole
so that every gain keeps its phase margin. At gains 1 and 2 the leaf boost adds
output current, and with every pin low gain_drv closes the gain-4 path. The
control block closes the new path one clock before it opens the old one
(make before break).

| Figure | Gain 1 | Gain 2 | Gain 4 | Gain 8 | Limit |
|---|---|---|---|---|---|
| gain error, %, worst corner (tran) | -0.020 | -0.047 | -0.069 | -0.085 | +-1 |
| bandwidth, MHz, worst corner | 10.02 | 8.49 | 5.97 | 4.16 | at least 3 |
| pm_dm, deg, worst corner (ff_hot) | 83.8 | 77.7 | 75.7 | 74.8 | at least 55 |
| pm_cm, deg, worst corner (ff_hot) | 61.2 | 59.3 | 55.5 | 55.9 | at least 45 |
| noise at 100 kHz, nV/rtHz, ss_hot | 26.63 | 21.62 | 19.01 | 17.69 | 28, 23, 20, 19 |
| THD at ss_cold, 1.6 Vpp, 10 kHz, dBc | -103.4 | -83.4 | -79.6 | -77.9 | at most -60 |
| gate on-resistance against its units, %, ss_cold | 3.13 | 3.16 | 3.17 | 3.18 | at most 5 |
| supply current at tt, mA | 0.953 | 0.810 | 0.715 | 0.715 | 0.8 at gain 4 |
| wake-up from PD, us, worst corner (ss_cold; commit 64152fd) | 2.78 | | 2.81 | 2.84 | at most 10 |

Gain 4's gain error is the function row's (3.9972 V/V at ss_cold). The supply
current at gains 1 and 2 is from `signoff sim signoff/wealdamp.toml
supply_corners --corner C --at gset=1,2,4` at commit fe74a8f: the boost legs
draw 83, 119 and 168 uA a side at gain 1 (ss_cold, tt, ff_hot) and 33, 48 and 67
uA at gain 2; they are mirrored from the ota's pfet reference, so they follow
its constant-gm current. At ss_cold with the pins at VCM - 0.2 V the positive
peak at gain 1 asks about 123 uA of each output, of which the class-A load gives
60 to 70; THD there is -99.4 dBc (-110.7 dBc at VCM + 0.5 V; `signoff sim
signoff/wealdamp.toml thd --corner ss_cold --at gset=1 --at icm_shift=-0.2,0.5`,
commit fe74a8f).

A gain change under a 0.1 V differential input, the new pin 20 ns ahead of the
old one, settles to 0.1 % of its new output as follows (bench gain_step, rows
gain_change_*, sign-off run at commit b0d10d3; the output common mode's largest
excursion from VCM below it, which earlier versions of this sheet printed ten
times too small; gain_step does not measure when the common mode is back within
25 mV of VCM):

| Change | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| 4 to 1, us | 0.11 | 0.22 | 0.14 | 0.10 | at most 2 |
| 1 to 8, us | 0.33 | 0.46 | 0.41 | 0.28 | at most 2 |
| 8 to 1, us | 0.20 | 0.27 | 0.19 | 0.14 | at most 2 |
| output CM excursion, mV, 4 to 1 / 1 to 8 / 8 to 1 | 77.3 / 104.9 / 49.5 | 55.1 / 91.6 / 47.5 | 78.1 / 107.1 / 55.7 | 99.7 / 127.3 / 72.1 | |

What the gains cost, against the gain-4 amplifier before them: at gain 4 the
bandwidth fell from 9.85 to 5.94 MHz and THD at ss_cold from -111.4 to -79.6
dBc, both still far inside their limits, and the noise rose 0.4 %; the supply
current at gain 4 is unchanged (0.715 mA at tt). Gains 1 and 2 draw 0.24 and
0.10 mA more at tt. The drawn fbnet, gain_drv and boost take 31,988 um2 (section
Layout).

### Gain matching

The gain is a ratio of matched units: Rin is two half units a side and the path
of gain G is 2G half units, all of res_high_po 2.85/16.92 in one array, each
side's Rin and paths on one centroid. The kit's models (libs.tech/combined, as
signoff runs them) give the body a mismatch of 0.0206/sqrt(W L) and each head
0.063/sqrt(W) of its ~115 ohm: 0.30 % of a half unit's 1,955 ohm body and 3.7 %
of its head, 7.2 ohm in all, so sigma_u = 10.2 ohm / 4,141 ohm = 0.25 % for a
unit of two halves. A side's gain G (Rf/Rin) moves by sigma_u sqrt(1 + 1/G), and
the differential gain, the mean of the two sides, by that over sqrt 2: 0.25 % at
gain 1 and 0.19 % at gain 8, three sigma 0.74 % and 0.55 %. The pins' common
mode reaches the differential output through the sides' difference dG,
A_cm = dG / (1 + G), so CMRR = G (1 + G) / dG, with sigma(dG)/G = 0.49 % at gain
1 and 0.37 % at gain 8: 52.2 and 67.7 dB at one sigma, 42.6 and 58.2 dB at three.
The rows' limits at the worst of 50 samples are those three-sigma figures,
rounded down.

Bench gain_mm (50 fixed-seed mismatch samples at tt and at ss_cold, where the
gates are weakest; each sample's operating point from a supply ramp; a 0.2 V
step of the differential output read from the pins' voltage, and the pins'
common mode driven with 0.1 V at 1 kHz), sign-off run of commit 66d9fa9 (.ci/run on a clean clone):

| Figure | tt | ss_cold | Limit |
|---|---|---|---|
| gain error at gain 1, sigma / 3 sigma, % | 0.22 / 0.65 | 0.21 / 0.64 | 3 sigma at most 1 |
| gain error at gain 8, sigma / 3 sigma, % | 0.16 / 0.47 | 0.20 / 0.60 | 3 sigma at most 1 |
| CMRR at gain 1, 1 kHz, worst sample, dB | 42.02 | 42.48 | at least 42 |
| CMRR at gain 8, 1 kHz, worst sample, dB | 58.01 | 55.90 (missed) | at least 58 |

The gain error is within the hand figures. CMRR at gain 8 misses its limit in one
sample of 100 (sample 2 at ss_cold, 55.9 dB; the same sample reads 58.01 dB at tt
and 42.02 dB at gain 1): the limit counts the resistors only, and the gates' own
mismatch is largest at gain 8, where the path's gate is one unit. The row is on
signoff/pending until the gate-8 unit grows or the limit is derived with the
gates.

## Power-down

PD = 1 turns every branch off. pd_drv buffers PD on VDD into PDN (low in
power-down) and PDX (high), and W 1 L 0.5 pulls hold every gate of a mirror and
of the output stage at its off rail: the bias core's G at VDD and VN at VSS,
both super-Wilsons of the bias, IBN at VDD, IBP and IBC at VSS, every mirror of
the ota and cmfb_amp, the ota's output stage and its tail. The start-up's latch
SU is held at VDD and its sense and floor opened by series pfets, so that
neither draws against the held core (the plan's review, M3), and all of them let
go on PD's one edge: the core is then in the zero-current state, and the
start-up fires as on a supply ramp. The one gate held at the
other rail is A, the bias core's pfet cascodes' gate: it goes to VSS, where a
supply ramp starts it, while G at VDD holds their mirrors off; held at VDD it
came down on the starved core's copies and the wake-up took 10.5 us at ss_cold
(doc/notes/bias-pd-cascode-gate.md).

Outputs in power-down: both are held at VSS by the ota's pulls, and gain_drv
opens every feedback path, so the inputs' sources see Rin into the summing node,
the pair's gates and the open gates' leakage only: at most 2.1 nA at tt, ss_cold
and ss_hot and 70 nA at ff_hot with the pins at VCM and 0.1 V differential;
0.20 uA at ff_hot with the pins at VCM + 0.5 V (`signoff sim
signoff/wealdamp.toml pd_supply --corner ff_hot --at icm_shift=-0.2,0,0.5` at
commit 97d5a51: 46, 70 and 200 nA). The ADC's 2 pF a side discharges to VSS.

Supply current with PD high (bench pd_supply: from a supply ramp awake, PD rises
at 20 us with the pins at VCM and 0.1 V differential; the means over 45 to 50
us; each block's supply strap has its own meter):

| Figure, uA | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VDD, all (rows power_down_current_tt, power_down_current) | 0.0026 | 0.0003 | 0.0053 | 0.530 |
| bias strap | 0.00017 | 0.00014 | 0.00028 | 0.00042 |
| ota | 0.00015 | 0.00010 | 0.00029 | 0.0011 |
| cmfb_amp | 0.00003 | 0.00002 | 0.00004 | 0.00005 |
| boost | 0.00002 | 0.00001 | 0.00002 | 0.00003 |
| pin buffers (gain_drv, pd_drv) | 0.0022 | 0.00004 | 0.0047 | 0.528 |
| fbnet's wells | 0.00003 | 0.00002 | 0.00004 | -0.00001 |

The limits are 1 uA at tt and 10 uA at every corner. Almost all of it is the pin
buffers' L 0.15 devices at ff, 85 C; the amplifier's own branches leak under 2
nA. (This table is from the run at b0d10d3, with the bias from its schematic; the
start-up's branches, read there as 3 to 5 pA, are not read one by one now that
the bias is drawn and its extraction renumbers the devices: the bias strap holds
them.)

The control pins come from the control block on VDDD with their complements, and
gain_drv and pd_drv shift each pair to VDD with a cross-coupled stage, so no
pfet's gate sits at a pin's level whatever the split of VDDD against VDD. With
PD and PDB both low (VDDD off, from the start or lost while awake) pd_drv's
fail-safe pulls it into power-down within about 10 ns and its latch holds it.
VDD's current, sign-off run of commit 66d9fa9 (.ci/run on a clean clone) (rows power_down_current_split*,
pin_buffers_awake_split*, supply_current_split*, power_down_vddd_off*,
power_down_vddd_lost*):

| Figure, uA | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| power-down, VDD 1.98 V, VDDD 1.62 V | 0.0038 | 0.0007 | 0.0097 | 0.531 | 1 at tt, 10 |
| power-down, VDD 1.62 V, VDDD 1.98 V | 0.0020 | 0.0007 | 0.0057 | 0.259 | 1 at tt, 10 |
| awake at gain 4, the pin buffers' strap, VDD 1.98 V, VDDD 1.62 V | 0.0033 | 0.0001 | 0.0086 | 0.487 | 10 |
| awake at gain 4, the pin buffers' strap, VDD 1.62 V, VDDD 1.98 V | 0.0015 | 0.0001 | 0.0049 | 0.241 | 10 |
| VDDD at 0 V from the start | 0.0030 | 0.0006 | 0.0058 | 0.532 | 10 |
| VDDD lost while awake | 0.0029 | 0.0006 | 0.0056 | 0.531 | 10 |

The outputs sit within 0.2 uV of VSS with VDDD off. The awake supply current at
tt reads 0.733 mA with VDD 1.98 V and VDDD 1.62 V and 0.692 mA the other way
(at most 0.8, rows supply_current_split and _rev), against 0.714 mA at 1.8 V.

Wake-up from PD falling (1 ns edge through 1 kohm) to the differential output
within 0.1 % of its final value and the output common mode within 25 mV of VCM,
with a held input that makes 0.4 V differential at the outputs: three power-down
cycles in one run, 6 us down, the worst of the three (bench wake, post
benches/wake.py), 10 us awake a cycle at reltol 1e-4. Figures from `signoff sim
signoff/wealdamp.toml wake` at commit 64152fd, every leaf extracted; the rows
at gains 1 and 8 run at ss_cold, where the wake-up binds:

| Wake-up, us | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| gain 4 (wake_up) | 1.37 | 2.81 | 1.97 | 1.07 | at most 10 |
| gain 1 (wake_up_gains) | | 2.78 | | | at most 10 |
| gain 8 (wake_up_gains) | | 2.84 | | | at most 10 |
| gains 1 and 8, pins at VCM - 0.2 V and VCM + 0.5 V (wake_up_icm_gains) | | 2.85 | | | at most 10 |

The three cycles of a run agree within 0.03 us except at tt, gain 1, where the
first (after the supply ramp) settles its differential output in 0.87 us and the
later ones in 1.27 us. The latch node SU falls to VSS after each release (the
bench prints its minimum after each edge). At gain 4 the differential output
binds, except at ff_hot, where the common mode does.

What power-down costs: 21 pulls in the ota (its area from 48,853 to 51,235 um2,
+4.9 %, now 236.65 x 216.5 um), three in cmfb_amp (its area unchanged), nine and
a series switch in bias, four devices in pd_drv and eight in gain_drv's NAND
stages. Awake, the supply current at tt reads 0.715 mA, as before, and every
locked row holds.

## Control block

wealdamp_ctrl (rtl/wealdamp_ctrl.sv) is the logic that sits beside the analog
macro as a macro of its own. It turns the microcontroller's enable bit and gain
code into PD and the one-hot gain pins, switches the feedback paths make before
break, and raises ready once the driver has settled. It runs on the
microcontroller's peripheral clock, 50 MHz at most, and on the chip's digital
supply VDDD and VSSD, so that neither its current nor its switching lands on the
amplifier's VDD.

| Pin | Direction | Function |
|---|---|---|
| clk | input | peripheral clock, 50 MHz at most |
| rst_n | input | reset, active low: asserted at once, released on the second rising edge of clk after rst_n rises |
| en | input | 1 wakes the driver, 0 powers it down |
| gain[1:0] | input | gain code, below |
| PD | output | to wealdamp's PD |
| S1, S2, S4, S8 | output | to wealdamp's gain pins: one high, two high for one clock during a change |
| PDB, S1B, S2B, S4B, S8B | output | to wealdamp's complement pins: each the inverse of its pin, from the same flop |
| ready | output | to the ADC's sequencer: 1 once the driver has settled after a wake-up or a gain change |
| VDDD, VSSD | supply | the chip's 1.8 V digital supply, 1.62 to 1.98 V |

| gain[1:0] | Gain | Pin high |
|---|---|---|
| 0 | 1 | S1 |
| 1 | 2 | S2 |
| 2 | 4 | S4 |
| 3 | 8 | S8 |

en and gain are read on the rising edge of clk, as register outputs of the
microcontroller. In reset PD is 1, ready is 0 and the gain-4 path (S4) is
closed. The events below count rising edges from the first one that sees the
change:

| Event | PD | Paths | ready |
|---|---|---|---|
| rst_n falls | 1 at once | S4 alone at once | 0 at once |
| en rises | 0 at edge 1 | | 1 at edge 1 + WAKE_COUNT |
| en falls | 1 at edge 1 | | 0 at edge 1 |
| gain changes | | the new path closes at edge 1, the old one opens at edge 2 | 0 at edge 1, 1 at edge 1 + SETTLE_COUNT, or at the end of a wake-up count that ends later |
| gain changes again at edge 2 | | the change waits for edge 3 | as above, from edge 3 |

| Parameter | Value | At 50 MHz | Against |
|---|---|---|---|
| WAKE_COUNT | 280 clocks | 5.6 us | wake-up at most 2.66 us (row wake_up_icm_gains, ss_cold, gain 8) when set: 2.1 times; 2.85 us with every leaf extracted and the start-up's floor (commit 64152fd): 1.96 times |
| SETTLE_COUNT | 50 clocks | 1.0 us | gain change at most 0.46 us to 0.1 % (row gain_change_1to8, ss_cold): 2.2 times |

The counts are in clocks, so at a slower clock the waits grow in proportion
(28 us and 5 us at 10 MHz) and only add margin; the clock has no lower limit. A
gain change in power-down moves the paths (every path is open in power-down
anyway) and leaves ready low. The make-before-break clock never lasts more than
one clock, and the loop always has a path: with every pin low gain_drv closes
the gain-4 path, and PD opens all of them.

The block gates its own clock with the kit's clock-gate cell
(sky130_fd_sc_hd__dlclkp_1). The gate is open while the block is in reset, while
a count runs, in the clock after a close, and as soon as en or gain differ from
their registered values; otherwise no register toggles, in power-down and once
ready. It has 20 flip-flops.

Routed with the kit's stock OpenROAD flow (platform sky130hd, `make ctrl`,
flow/ctrl) and read by flow/ctrl_report.py (bench ctrl_flow of the sign-off run
within `.ci/run` on a clean clone of 66d9fa9, with the complement outputs):

| Figure | Value |
|---|---|
| cells, without fill and tap | 145 (20 flip-flops, 1 clock gate) |
| cell area | 1,487.7 um2 |
| die | 3,248.4 um2 |
| DRC violations (detailed router), antenna violations, max slew, capacitance and fanout violations at both corners | 0 |
| worst setup slack at 50 MHz, slow / fast, 5 % derate | 9.133 / 12.478 ns |
| worst hold slack, slow / fast, 5 % derate | 0.65 / 0.16 ns |
| current from VDDD at 50 MHz, idle (ready, clock gate closed) | 0.72 uA |
| current from VDDD at 50 MHz, counting | 51.9 uA |

The slow corner is the kit's ss Liberty at -40 C and 1.60 V, below VDDD's 1.62
V and slower than ss at 100 C on this layout (9.64 against 10.32 ns of setup
slack; doc/notes/ctrl-slow-corner-cold.md); the fast one is ff at -40 C and 1.95
V, the kit's highest supply, 30 mV short of 1.98 V. Setup counts the recovery
and clock-gate checks, hold counts removal. Both corners use the flow's one
nominal extraction (6_final.spef). The currents come from the routed netlist in
Icarus with the kit's cell models, one VCD a state, read by OpenROAD's
report_power at the typical Liberty (tt, 25 C, 1.8 V) and divided by 1.8 V; the
wire from the clk pin to the clock gate, which the microcontroller's driver
charges, is left out.

Magic's full DRC of the flow's GDS was run once outside CI: it reads 20
licon.8a errors in the top cell, besides those that it finds inside the kit's
standard cells; KLayout's sky130A_mr deck (front end, back end, off-grid) reads
0. The routed block's own row is the router's check; the GDS is read again with
the macro (signoff/pending, macro_layout).

### Checks of the logic

The self-checking bench (benches/ctrl_tb.sv) drives the control block and the
real-number model with its typical parameters, and checks at every clock:

- PD against en, and PD 1, ready 0 and S4 alone in reset, at once when rst_n
  falls and for the two edges of its release;
- the paths: never none, never two for more than one clock, a change closing
  exactly the new path and keeping the old one, then opening exactly the old one;
- ready, exactly: high only with en high, PD low, the code's path alone closed,
  WAKE_COUNT edges after PD fell and SETTLE_COUNT edges after the last path
  closed;
- the model's gain within 1 % of the code's gain and its output common mode
  within 25 mV of VCM at every rise of ready and every 50 clocks while ready,
  and its outputs at VSS in power-down;
- no output moving while the clock is stopped.

It runs every gain code, en toggled and held, gain changes early and late in a
wake-up, codes changing on consecutive clocks, a gain change in power-down and
power-down in the middle of a change, reset in the middle of a wake-up and of a
settling count, and the clock stopped low while counting, stopped high while
idle with the gain changed, and stopped during a wake-up. It runs on the RTL and
again on the routed netlist with the kit's cell models (-DFUNCTIONAL, unit
delays), and prints the number of failures (rows ctrl_failures_rtl and
ctrl_failures_gl): 0 of 15,442 checks on each, with 16 rises of ready and 21
checks of the model. The reset test (benches/ctrl_reset.sv) asserts reset with
every input and register unknown and no clock, then runs a wake-up and every
gain code, and counts samples with an unknown output (rows ctrl_unknown_rtl and
ctrl_unknown_gl): 0 of 587 on each. The planted slip ctrl_break_before_make
(tests/faults/ctrl_break_before_make.patch: the old path opened on the clock the
new one closes) fails ctrl_failures_rtl. Three slips, each made in a copy of the
RTL and run once on it outside CI with the model, were caught too: gain codes 1
and 2 decoded to each other's paths (947 failures), break before make (21) and a
settling count one clock short (9).

### The logic in the transistor circuit

The bench ctrl_cosim runs the RTL in Icarus through ngspice's d_cosim, its
bridges feeding wealdamp's own pin buffers (gain_drv and pd_drv, transistors) at
VDDD's levels with 1 ns edges through 1 kohm. The 50 MHz clock and the
microcontroller's pins come from sources through 1 kohm. From a 10 us supply
ramp with the block in reset, en rises at gain 4, the code changes to gain 1
and then to gain 8, each 0.4 us after ready rose, en falls for 3 us and rises
again, with 0.1 V differential held at the inputs. At each rise of ready the
post script benches/cosim_ready.py reads the gain against its code's and the
output common mode against VCM (rows ready_gain, at most +-1 %, and
ready_output_cm, at most 25 mV, every corner; `signoff sim
signoff/wealdamp.toml ctrl_cosim --corner C` on the tree committed as
35d1ee4). The run within `.ci/run` on a clean clone of 66d9fa9, with every leaf extracted
and the pins from VDDD through the shifters, reads ready_gain -0.044, -0.117,
-0.047 and -0.049 % and ready_output_cm 2.17, 3.45, 5.26 and 5.83 mV at tt,
ss_cold, ss_hot and ff_hot (the table below is the earlier run's):

| Rise of ready, at | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| wake-up, gain 4, 15.923 us: gain error %, CM error mV | -0.0044, +2.17 | -0.0145, -3.27 | -0.0046, +5.46 | -0.0052, +5.68 |
| gain 1, 17.323 us | -0.0039, +2.16 | -0.0048, -3.34 | -0.0071, +5.45 | -0.0050, +5.59 |
| gain 8, 18.723 us | -0.0055, +2.17 | -0.0266, -3.25 | -0.0041, +5.46 | -0.0065, +5.68 |
| wake-up, gain 8, 27.723 us | -0.0055, +2.16 | -0.0266, -3.27 | -0.0041, +5.45 | -0.0065, +5.67 |

When ready rises the output is within 1.1e-5 % of its final value at ss_cold,
where the 0.1 % settling takes 2.62 us after PD falls and 0.46 us after a gain
change, against the counts' 5.6 and 1.0 us. A corner's run takes 3 to 4
minutes: the clock's edges set the time step.

## Blocks

Every leaf is drawn (layout/LEAF.tcl) and runs extracted in every row.

| Leaf | Ports | Contents |
|---|---|---|
| bias | VDD VSS IBN IBP IBC PDN PDX | constant-gm core (nfet 1:4, RS res_high_po 1.41/61) with a PMOS low-voltage super-Wilson mirror, a latched start-up branch set by a G - VN sense and by a floor (four pfets W 0.5 L 20 in series), both opened in power-down, IBN as an NMOS super-Wilson (K = 2), IBP and IBC as copies of the core's output stack; XCA as two 22.6 x 22.6 um MIM units (2.08 pF); power-down pulls on G, SU and IBN (to VDD), on VN, A, GN, AN, IBP and IBC (to VSS) |
| ota | VDD VSS VIP VIN VOP VON CMC CLP IBN IBP PDN PDX | nfet_01v8_lvt pair on a plain nfet tail; PMOS super-Wilson top sources; pfet CMC devices; PMOS cascodes; NMOS super-Wilson sinks; two start-up clamps; class-A nfet outputs on PMOS super-Wilson loads (K = 4); Cc 5 pF (four 25 x 25 um MIM units) with Rz ~2 kohm; 21 power-down pulls (W 1 L 0.5) |
| cmfb_amp | VDD VSS VCMS VCM CMC CLP IBC PDN PDX | lvt pair, nfet tail, two pfet diode loads (CMC is the VCMS side's), and the start-up detector: a copy of the VCM side against 3/4 of the tail, its excess into the diode CLP (W 1 L 2); power-down pulls on CMC, dvcm and CLP |
| cm_sense | VOP VON VCMS VSS | two 100 kohm res_high_po, each four straight pieces of 0.35/27 |
| fbnet | INP INN VIP VIN VOP VON VDD VSS S1N S1P S2N S2P S4N S4P S8N S8P | a side: Rin, two half units of res_high_po 2.85/16.92 (2.07 kohm each, ~4.1 kohm), with an always-on transmission gate of eight units to the summing node; one feedback path a gain of 2G half units, a gate of 8/G units at the summing node and a MIM lead capacitor across the units (about 2, 1, 0.62 and 0.25 pF at gains 1, 2, 4, 8); gate unit nfet_01v8_lvt 8/0.15 with pfet_01v8_lvt 24/0.35 |
| gain_drv | VDD VSS S1 S2 S4 S8 S1B S2B S4B S8B PDN S1N S1P S2N S2P S4N S4P S8N S8P | a pin: a cross-coupled shifter to VDD (input nfets 1/0.15 from the pin and its complement, latch pfets 1/0.5, keepers 0.42/0.15), then a NAND with PDN and an inverter on VDD, making the gates' drive and its complement; the gain-4 pair takes S4 or none of S1, S2, S8; in power-down every path opens |
| pd_drv | VDD VSS PD PDB PDN PDX | a cross-coupled shifter to VDD from PD and PDB, a fail-safe of two series pfets 0.42/2 that pulls it into power-down with both pins low, and two inverters on VDD: PDN low and PDX high in power-down |
| boost | VDD VSS VOP VON IBN S1N S2N | two pfet legs a side (12/0.5 at gains 1 and 2, 18/0.5 at gain 1) mirrored from the ota's pfet reference IBN, gates passed from IBN or held at VDD; 2 pF MIM holding IBN |

The bias core, like any self-biased reference, has a zero-current state in
which its gates float on leakage. Its start-up is a latch on SU, the gate of a
pfet that injects 4 to 8 uA into the core nfet's gate VN. Two things set it: a
sense pfet that conducts while G - VN exceeds its threshold (nodes discharged,
as on a supply ramp or after power-down), and a floor, four pfets W 0.5 L 20 in
series from VDD into the hold mirror's diode (85 to 265 nA), whose mirrored
share pulls SU down. Only the release copy of a running core (XMSR) outweighs
that pull, by 11 times or more, so the latch sets whenever the core is off,
wherever its floating nodes sit. Awake, the branch draws 114 nA at ss_cold, 206
nA at tt and 320 nA at ff_hot (365 nA at ff, 1.98 V, -40 C) and injects
nothing. The figures below are from `signoff sim signoff/wealdamp.toml tran
restart zero_state` and `signoff run signoff/bias.toml` at commit 64152fd,
every leaf extracted.

| Start-up, us | tt | ss_cold | ss_hot | ff_hot | tt, 1.62 V, -40 C | Limit |
|---|---|---|---|---|---|---|
| from a 10 us supply ramp (row startup) | 9.57 | 12.10 | 10.10 | 8.40 | | 20 |
| after a 10 us cut of VDD, from the ramp's start (restart, restart_tt_cold) | 9.92 | 11.73 | 10.70 | 9.92 | 11.23 | 20 |
| let go from the zero-current state (zero_state, zero_state_tt_cold) | 1.40 | 3.03 | 1.88 | 1.09 | 2.36 | 20 |
| the bias alone, worst of 24 held states (bias_states, signoff/bias.toml) | 0.61 | 1.71 | 3.22 | 0.83 | 1.27 | 10 |

`make bias-states` lets the bias go from 72 held states at tt, ss and ff, 1.62 and
1.98 V, -40, 27 and 85 C (1296 runs): at commit 64152fd it was running within
4.79 us in every one (ss, 1.62 V, 85 C worst).

The start-up clamps (nfet 48/2, 48x the detector's diode) are off in operation:
CLP sits at 0.086 to 0.120 V after start-up at the four corners (input_seq).
When the pins are held near VSS while the chip starts, the pair is off and the
outputs fall to VSS; the detector then turns the clamps on, and once the pins
return to their range the outputs come back to VCM (input_seq, output common-mode
error at most 11.6 mV at ss_cold). The clamps were 12x until the crossing ss, -40
C, 1.62 V with low resistors latched (doc/notes/ota-clamp-crossing.md), and 24x
until three of 50 mismatch samples stayed latched at gain 1, ss_cold
(doc/notes/cmfb-clamp-ratio-mismatch.md).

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
| input resistors Rin | 2.85/35.1 res_high_po | | | ~4.0 kohm: the largest noise part, the least the specification allows (about 5 kohm asked, Rf = 4 Rin) |
| input pair | 400/1, 40 fingers | 88 uA | 0.31 | gm ~1.6 mS at tt for the 100 kHz noise; 400 um2 for 1/f and matching |
| tail | 1038.4/4, 88 fingers | 176 uA | 0.69 | keeps its current with 0.12 V across it at the low input common mode |
| top source M1 M2 M4 M5 | 26.4/1.6 | 73 uA | 7.8 | VDSsat ~0.2 V; small gates keep node G fast for the mirror's loop |
| top source M3 | 120/0.5 | 73 uA | 0.53 | VSG near VT, node A keeps 0.19 V at ss_cold |
| top source input nfet | 28.6/2 on 6.6 kohm | 73 uA | | 7.3x the degenerated reference; sets the fold balance |
| sink M1 M2 M4 M5 | 3/4.5 | 15 uA | 31 | low gm for noise, VDSsat ~0.25 V |
| CMC devices | 48/1 | 30 uA | 1.1 | 6x the cmfb_amp diode |
| cascodes | 40/0.5 | 15 uA | 0.33 | VSG near VT, own n-well |
| start-up clamps | 48/2 | off | | 24x the detector's diode |
| output nfet | 24/1 | 90 uA | 3.8 | class A with 22 uA into Rf at the peak |
| cmfb_amp pair | 8/1, 2 fingers | 5 uA | 0.87 | gm ~100 uS a side |

Supply current at tt is 0.715 mA (supply bench; 0.685 mA before the tail went
from 160 to 176 uA and the top sources from 65 to 73 uA for noise margin,
doc/notes/ota-noise-100k-margin.md). The bias core follows the constant-gm law:
its outputs run 10 uA at tt, 7.3 to 7.8 uA at ss_cold and 13.5 uA at ff_hot
(transients of the bias leaf alone at each corner, run while it was designed,
outside CI).

## Layout

Each leaf is drawn by a short Magic Tcl script (layout/LEAF.tcl) from the kit's
devices (`magic::gencell`) and its own wires; the scripts source the drawing
helpers of layout/draw.tcl (rectangles, via stacks, pins, a device placed by its
gate or generated apart and measured, the kit's tap ring), and the two pin
buffers also layout/buffer_band.tcl (their rows of one-finger devices on metal2
tracks). `make layout` writes build/layout/*.gds. Each leaf's configuration
signoff/LEAF.toml runs DRC, LVS and extraction and one row on the block alone at
the four corners; each ended SIGNOFF PASS in the clean-clone CI run of commit 66d9fa9 (.ci/run on a clean clone).

| Leaf | Size, um | Area, um2 | Matching | Its own row (commit 66d9fa9 (.ci/run on a clean clone), worst corner) |
|---|---|---|---|---|
| ota | 236.65 x 216.5 | 51,235 | input pair as two rows A B B A over B A A B with a dummy at each row end, gate wires of one length crossing once on the axis; tail as four rows centred on the axis; each super-Wilson's M1/M2 in one diffusion and M4/M5 interdigitated; side b side a mirrored; the pair's dummies and rings on their own return VSSP | open-loop gain 91.6 dB at ss_hot (at least 80) |
| cmfb_amp | 13.43 x 24.27 | 322 | pair as a common-centroid quad with end dummies, one tap ring with the tail | gain from VCMS to CMC 0.70 to 0.80 V/V (0.5 to 1) |
| bias | 87.32 x 100.09 | 8,734 | core nfets 1:4 in one row (dummy, XMN2 x2, XMN1, XMN2 x2, dummy) on one centroid; the core's pfet super-Wilson in one 16-finger diffusion with M1 and M2 on one centroid; RS one straight bar with a dummy bar each side; XCA two MIM units; the start-up's floor one four-finger device, its inner strips unconnected | bias currents 6.80 uA at ss_cold to 13.53 at ff_hot (6.4 to 14.5), and bias_states 3.22 us at most (ss_hot, at most 10), at commit 64152fd |
| cm_sense | 9.48 x 33.56 | 314 | the two 100 kohm resistors as four pieces each, interleaved D A B B A A B B A D | sensed common mode against the outputs' mean 0.11 mV at ss_hot (within 5) |
| fbnet | 136.56 x 200.87 | 27,431 | every half unit of both sides in one array of two rows, 16 columns a side and a dummy at each end; each side's Rin and paths on one centroid, the sides mirrored; the gates of a side in one row, fingers in the ratio of their paths; lead capacitors below, mirrored; feeds on metal4, each printed under 0.1 % of a unit (worst 2.54 ohm) | gain error at gains 1 to 8, -0.188 % at ss_cold, gain 8 (within 1) |
| gain_drv | 31.2 x 83.72 | 2,610 | each shifter's input nfets and latch pfets side by side, mirrored about one axis; pfets in an n-tap ring on the block's own VDD strap | VDD current at both splits and with VDDD off, 0.93 uA at ff_hot (at most 5) |
| pd_drv | 20.4 x 19.07 | 388 | as gain_drv | VDD current at both splits and with VDDD off, 0.15 uA at ff_hot (at most 5) |
| boost | 51.78 x 37.6 | 1,947 | the legs in one 10-finger row, Pb Na Nb Pa Pb Nb Nb Pa Pb Na | the legs' current at gain 1 79.5 uA at ss_cold (63 to 250) |

`make placement` reads the drawn layouts back from the GDS (layout/centroid.py,
KLayout's Python module): the ota's VIP and VIN gate-area centroids coincide
(offset 0 um, limit 0.5 um), its tail halves balance and every pair row end
has a dummy; the bias core's XMN1 and XMN2 share one centroid (offset 0 um) at
a 1:4 area ratio; fbnet's Rin and every path share their side's centroid and
the sides mirror (offset 0 um, tolerance 0.1 um: one half unit moved one column
moves a gain-8 centroid by 0.21 um). Two planted slips are caught by it
(pair_swap, fbnet_swap). The pictures are written by doc/plots/layout_png.py
(`make plots`).

![ota layout](plots/ota_layout.png)

![fbnet layout](plots/fbnet_layout.png)

![bias layout](plots/bias_layout.png)

![cmfb_amp layout](plots/cmfb_amp_layout.png) ![cm_sense layout](plots/cm_sense_layout.png)

![boost layout](plots/boost_layout.png)

![gain_drv layout](plots/gain_drv_layout.png) ![pd_drv layout](plots/pd_drv_layout.png)

The ota is 2.8 times the area the plan estimated (~150 x 120 um): its MIM
capacitors sit in bands above and below the device rows rather than over them,
and the pair's own return VSSP shares the p-substrate with VSS (design_review.rst,
section Layout against the plan). fbnet is the next largest: 64 half units and
two dummies in one array, 10 transmission gates and about 3,900 um2 of lead
capacitors.

## Every row with the leaves drawn

Each row's worst figure in the clean-clone CI run of 2cd992d (ota and cmfb_amp
extracted, the other six leaves from their schematics) beside the clean-clone CI
run of 66d9fa9 (all eight extracted). Rows marked new were added with the drawn
leaves; rows at gains other than 4 run since 95239e7 only at the corners where
they bind (the configuration names them).

| Row | Limit | Schematic leaves | Where | Extracted leaves | Where |
|---|---|---|---|---|---|
| function_tt | at least 3.96, at most 4.04 | 3.99906 V/V | tt | 3.99771 V/V | tt |
| function | at least 3.96, at most 4.04 | 3.99723 V/V | ss_cold | 3.99493 V/V | ss_cold |
| output_cm | at most 25 | 5.69777 mV | ff_hot | 5.85275 mV | ff_hot |
| startup | at most 20 | 11.6005 us | ss_cold | 12.4329 us | ss_cold |
| noise_100k | at most 20 | 19.00758 nV/rtHz | ss_hot | 19.05097 nV/rtHz | ss_hot |
| ota_gain | at least 66 | 112.8857 dB | ss_hot | 113.0381 dB | ss_hot |
| bandwidth | at least 3 | 5.967984 MHz | ss_hot | 5.537976 MHz | ss_hot |
| pm_dm | at least 55 | 75.6859 deg | ff_hot | 77.9685 deg | ff_hot |
| pm_cm | at least 45 | 55.5353 deg | ff_hot | 54.0875 deg | ff_hot |
| thd | at most -60 | -79.58 dBc | ss_cold | -79.34 dBc | ss_cold |
| offset_sigma | at most 3 | 0.9717729 mV | ss_hot, sigma of 50 samples | 1.116016 mV | ss_cold, sigma of 50 samples |
| supply_current | at most 0.8 | 0.71503 mA | tt | 0.714494 mA | tt |
| model_settling | at most 15 | 13.4159 % | ff_hot | 9.2682 % | tt |
| gain_error_mm_g1 | at most 1 | new |  | 0.6456256 % | tt, |
| gain_error_mm_g8 | at most 1 | new |  | 0.5997218 % | ss_cold, |
| cmrr_mm_g1 | at least 42 | new |  | 42.0206 dB | tt sample 2 |
| cmrr_mm_g8 | at least 58 | new |  | 55.89749 dB | ss_cold sample 2 |
| function_icm | at least 3.96, at most 4.04 | 3.99848 V/V | ss_hot icm_shift=-0.2 | 3.99712 V/V | ss_hot icm_shift=-0.2 |
| output_cm_icm | at most 25 | 13.8065 mV | ss_hot icm_shift=0.5 | 13.5954 mV | ss_hot icm_shift=0.5 |
| input_sequence | at most 25 | 11.596 mV | ss_cold | 11.5845 mV | ss_cold |
| function_gains | at least -1, at most 1 | -0.0845563 % | ss_cold gset=8 | -0.190551 % | ss_cold gset=8 |
| function_default | at least -1, at most 1 | -0.0692706 % | ss_cold gset=0 | -0.126852 % | ss_cold gset=0 |
| output_cm_gains | at most 25 | 5.67422 mV | ff_hot gset=8 | 5.82925 mV | ff_hot gset=8 |
| function_icm_gains | at least -1, at most 1 | -0.0751468 % | ss_hot gset=8 icm_shift=-0.2 | -0.129743 % | ss_hot gset=8 icm_shift=-0.2 |
| output_cm_icm_gains | at most 25 | 14.6021 mV | ss_hot gset=8 icm_shift=0.5 | 14.388 mV | ss_hot gset=8 icm_shift=0.5 |
| bandwidth_gains | at least 3 | 4.160535 MHz | ss_cold gset=8 | 3.758039 MHz | ss_cold gset=8 |
| pm_dm_gains | at least 55 | 74.7549 deg | ff_hot gset=8 | 78.6788 deg | ff_hot gset=2 |
| pm_cm_gains | at least 45 | 55.9475 deg | ff_hot gset=8 | 54.4023 deg | ff_hot gset=8 |
| noise_100k_g1 | at most 28 | 26.62582 nV/rtHz | ss_hot gset=1 | 26.69201 nV/rtHz | ss_hot gset=1 |
| noise_100k_g2 | at most 23 | 21.61539 nV/rtHz | ss_hot gset=2 | 21.65353 nV/rtHz | ss_hot gset=2 |
| noise_100k_g8 | at most 19 | 17.68802 nV/rtHz | ss_hot gset=8 | 17.71842 nV/rtHz | ss_hot gset=8 |
| thd_gains | at most -60 | -77.88 dBc | ss_cold gset=8 | -77.89 dBc | ss_cold gset=8 |
| gain_change_4to1 | at most 2 | 0.218509 us | ss_cold | 0.231981 us | ss_cold |
| gain_change_8to1 | at most 2 | 0.268423 us | ss_cold | 0.274921 us | ss_cold |
| gain_change_1to8 | at most 2 | 0.464389 us | ss_cold | 0.481244 us | ss_cold |
| switch_ron | at most 5 | 3.179339 % | ss_cold gset=8 | 3.202217 % | ss_cold gset=8 |
| power_down_current_tt | at most 1 | 0.00260198 uA | tt | 0.0029932 uA | tt |
| power_down_current | at most 10 | 0.529933 uA | ff_hot | 0.530715 uA | ff_hot |
| power_down_current_split_tt | at most 1 | new |  | 0.00377087 uA | tt vdd=1.98 vddd=1.62 |
| power_down_current_split_rev_tt | at most 1 | new |  | 0.00203191 uA | tt vdd=1.62 vddd=1.98 |
| power_down_current_split | at most 10 | new |  | 0.530874 uA | ff_hot vdd=1.98 vddd=1.62 |
| power_down_current_split_rev | at most 10 | new |  | 0.258794 uA | ff_hot vdd=1.62 vddd=1.98 |
| supply_current_split | at most 0.8 | new |  | 0.732577 mA | tt vdd=1.98 vddd=1.62 |
| supply_current_split_rev | at most 0.8 | new |  | 0.691762 mA | tt vdd=1.62 vddd=1.98 |
| pin_buffers_awake_split | at most 10 | new |  | 0.487175 uA | ff_hot vdd=1.98 vddd=1.62 |
| pin_buffers_awake_split_rev | at most 10 | new |  | 0.241151 uA | ff_hot vdd=1.62 vddd=1.98 |
| power_down_vddd_off | at most 10 | new |  | 0.532409 uA | ff_hot vddd=0 |
| power_down_vddd_off_outputs | at least -10, at most 10 | new |  | 0.0001665323 mV | ff_hot vddd=0 |
| power_down_vddd_lost | at most 10 | new |  | 0.530511 uA | ff_hot pd_hi=0 vddd_t0=2e-05 |
| power_down_vddd_lost_outputs | at least -10, at most 10 | new |  | 0.0001665251 mV | ff_hot pd_hi=0 vddd_t0=2e-05 |
| wake_up | at most 10 | 2.61816 us | ss_cold | 2.84369 us | ss_cold |
| wake_up_gains | at most 10 | 2.64752 us | ss_cold gset=8 | 2.87527 us | ss_cold gset=8 |
| wake_up_icm_gains | at most 10 | 2.65669 us | ss_cold gset=8 icm_shift=-0.2 | 2.88513 us | ss_cold gset=8 icm_shift=-0.2 |
| ready_gain | at least -1, at most 1 | -0.026623 % | ss_cold | -0.116548 % | ss_cold |
| ready_output_cm | at most 25 | 5.68074 mV | ff_hot | 5.83426 mV | ff_hot |

What moved them: the extracted fbnet carries its units' and gates' wiring (200
fF on each summing node within the leaf, 310 to 320 fF on each output) and the
feeds' series resistance; the gain error at gain 8 doubled (-0.085 to -0.19 %
at ss_cold) and the bandwidth at gain 8 fell from 4.16 to 3.76 MHz, both far
inside their limits. The drawn bias starts later at ss_cold (start-up 11.6 to
12.4 us, wake-up 2.62 to 2.84 us at gain 4), and the detector's smaller diode
(cmfb_amp) leaves the clamps stronger at start-up. pm_dm rose at gain 4 (75.7
to 78.0 degrees) and pm_cm fell 1.4 degrees at ff_hot. The noise at 100 kHz
moved 0.2 % (19.01 to 19.05 nV/rtHz at ss_hot). The offset's sigma rose from
0.97 to 1.12 mV: the drawn leaves' extracted devices draw other mismatch per
sample than their schematics.

## Results by corner

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and
capacitors), ss_hot (ss, 1.62 V, 85 C, high), ff_hot (ff, 1.98 V, 85 C, low).
Sign-off run at commit b0d10d3, ota and cmfb_amp extracted, gain 4, but for
the start-up, supply-current and wake-up rows, which are from `signoff sim
signoff/wealdamp.toml tran supply pd_supply wake` at commit 64152fd with every
leaf extracted and the start-up's floor.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| gain, V/V | 3.9991 | 3.9972 | 3.9983 | 3.9994 | 3.96 to 4.04 |
| output common-mode error, mV | 2.2 | 3.3 | 5.5 | 5.7 | at most 25 |
| start-up, us | 9.6 | 12.1 | 10.1 | 8.4 | at most 20 |
| noise at 100 kHz, nV/rtHz | 15.99 | 14.91 | 19.01 | 16.41 | at most 20 |
| OTA DC gain, dB | 116.3 | 117.3 | 112.9 | 115.2 | at least 66 |
| bandwidth, MHz | 8.07 | 5.99 | 5.97 | 11.01 | at least 3 |
| phase margin, differential, deg | 80.4 | 86.4 | 83.5 | 75.7 | at least 55 |
| phase margin, common mode, deg | 60.3 | 63.9 | 63.6 | 55.5 | at least 45 |
| offset sigma, 50 samples, mV | 0.95 | 0.96 | 0.97 | 0.95 | at most 3 |
| THD, dBc | | -79.6 | | | at most -60 |
| supply current, mA | 0.715 | 0.512 | 0.659 | 0.992 | at most 0.8 at tt |
| supply current in power-down, uA | 0.0033 | 0.0009 | 0.0060 | 0.531 | at most 1 at tt, 10 at every corner |
| wake-up from PD, us, worst of three cycles, gain 4 | 1.37 | 2.81 | 1.97 | 1.07 | at most 10 |
| noise at 1 kHz, nV/rtHz (stretch) | 57.4 | 51.2 | 63.1 | 62.5 | at most 60 |
| PSRR at 100 kHz, worst of 20 mismatch samples, dB (stretch) | 65.8 | 61.7 | 62.3 | 69.4 | at least 40 |
| gm1, mS (ota_ac) | 1.59 | 1.21 | 1.19 | 2.14 | |
| GBW, MHz (ota_ac) | 50.7 | 38.4 | 38.0 | 68.3 | |
| p2, MHz (ota_ac) | 79.6 | 69.9 | 64.5 | 93.2 | |
| 0.5 V step, 0.1 % settling, ns, up / down (transistors) | 201.9 / 201.3 | 302.6 / 302.0 | 256.0 / 255.6 | 175.3 / 175.2 | |
| 0.5 V step, common-mode excursion, mV, up / down | 35.2 / 32.8 | 39.9 / 37.1 | 31.0 / 29.0 | 35.5 / 34.3 | |
| differential slew rate, V/us, up / down (model_slew) | 5.12 / 5.25 | 2.53 / 2.72 | 4.04 / 4.05 | 8.54 / 8.53 | |
| model against transistors, 0.1 % settling, % | 8.8 | 5.3 | 3.1 | 13.4 | at most 15 |

The supply current at ss_cold, ss_hot and ff_hot is the awake current that
pd_supply reads before it powers down (15 to 19 us, gain 4) in the same run; the
supply row reads 0.715 mA at tt. The gains moved the gain-4 figures
where they touch the loop: the transmission gates and the lead capacitor
raised pm_dm (61.1 to 76.0 degrees worst) and lowered the bandwidth (9.85 to
5.94 MHz worst) and THD at ss_cold (-111.4 to -79.6 dBc: each gate's on-resistance
moves with its own drop, most near the middle of its range at ss_cold, where the
summing node sits). Noise at 100 kHz rose 0.4 % at ss_hot.

The project's own rows hold the gain and the output common mode with the pins at
VCM - 0.2 V and VCM + 0.5 V (3.9985 V/V worst at ss_hot, VCM - 0.2 V, and 13.8
mV worst at ss_hot, VCM + 0.5 V), and the recovery from inputs held at 0 V
through start-up (11.6 mV, ss_cold).

The 100 kHz noise keeps 5.0 % under its limit at ss_hot. There the input
resistors give about half of the noise power and each of the gain-4 path's
units under 2 %; on the extracted ota the pair is several drawn devices, so its
share is spread over parts that the bench's five-part list does not reach. The 1
kHz stretch figure is missed at ss_hot and ff_hot; the sinks and the top
sources' mirrors were given small gates for the stability of their own loops,
which raises their flicker noise (doc/notes/ota-noise-100k-margin.md).

The supply current is a row at tt only, as the specification states it (`make
characterise` repeats the supply deck at every corner). At ff_hot the bias core's constant-gm current rises with the fast process and
the 1.98 V supply, and the amplifier draws 0.992 mA.

The PSRR row runs 20 fixed-seed mismatch samples at each corner; without
mismatch the balanced circuit passes no supply signal to the differential
output.

The plots are written by doc/plots/plots.py from the sign-off run at commit
b0d10d3 (`make plots`), at gain 4.

![loop gain at the corner of least phase margin](plots/loop_gain.png)

![closed-loop response](plots/closed_loop.png)

![input noise at ss_hot](plots/noise.png)

![output spectrum at ss_cold](plots/thd.png)

## Beyond the locked corners

`make crossings` (outside CI, figures in design_review.rst, section Crossings)
runs each block's shortest bench at ss, -40 C, 1.62 V with low passives; ff, 85
C, 1.62 V with high ones; ff, -40 C, 1.98 V and ss, 85 C, 1.98 V with low ones.
Every figure holds its limit there; the worst are noise 19.13 nV/rtHz (ff, 85 C,
1.62 V), pm_cm 55.5 degrees and output common-mode error 15.7 mV (ss, -40 C,
1.62 V, low), pm_dm 60.0 degrees (ss, 85 C, 1.98 V), at commit 89ddc2e, before
the gains. At gains 1 and 8 (commit fe74a8f) every gain, bandwidth and phase
margin holds at the four crossings: gain error within 0.083 %, bandwidth at
least 4.07 MHz, pm_dm at least 74.0 and pm_cm at least 54.2 degrees, output
common-mode error at most 20.4 mV (gain 8, ss, -40 C, 1.62 V, low, pins at
VCM - 0.2 V). In power-down (design of commit b0d10d3, pd_supply and wake at the
four crossings) the supply current with PD high is at most 0.258 uA (ff, 85 C,
1.62 V) and the wake-up at most 1.80 us (ss, -40 C, 1.62 V, low).
signoff/crossings.toml keeps input_sequence and output_cm_icm as rows at the
four crossings, in CI.

## Design checks without rows

| Check | Run | Result |
|---|---|---|
| each ota mirror's step response (sw_step), drawn ota | `make checks` at 89ddc2e, every corner | steps of 12 to 23 mV at nodes G and A, 0 % overshoot |
| each bias mirror's step response (bias_sw_step) | `make checks` at 89ddc2e, every corner | 0.32 to 0.66 % overshoot |
| headroom at ss_cold, pins at VCM - 0.2 V, drawn ota | `make checks` at 89ddc2e | fold 1.246 V, cascode gate 0.120 V, top source node A 0.191 V, IBN 0.342 V, tail 0.116 V |
| THD at reltol 1e-6 | thd at ss_cold on the schematic, once outside CI, before the layout | -113.36 dBc, as at 1e-5 |

## Large-signal response

The first stage slews when a step asks more than its sinks' 15 uA of Cc: the
pair's 176 uA is more than the 103 uA that feeds each fold node, so in a slew
the cascode of one side turns off and its fold node falls by about 0.9 V. Once
the error reverses, that node must recharge before the side can follow, so the
output slews on for tens of nanoseconds and overshoots (17 % of a 0.5 V step at
tt). The common mode dips and recovers meanwhile; the start-up detector's CLP
stays at or under 0.28 V, so the clamps stay off.

| Full-scale step, 1.6 V differential at the outputs | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 % settling, ns, up / down | 419.9 / 420.9 | 638.3 / 642.1 | 501.9 / 504.4 | 285.7 / 286.0 |
| common-mode excursion, mV, up / down | 102.4 / 107.0 | 101.1 / 105.8 | 95.4 / 99.1 | 106.7 / 111.3 |
| highest CLP, V | 0.222 | 0.282 | 0.206 | 0.224 |
| lowest VSD of the top sources' M3, V | 0.153 | 0.068 | 0.116 | 0.232 |

These are from `signoff sim` of the bench fullscale at each corner on the design
of commit 14f6337 (`make characterise` repeats it; 0.4 V
differential at the sources through 100 ohm, 1 ns edges, each way, reltol 1e-5
and a 0.05 ns step; settling to 0.1 % of the step from the input edge, by
benches/settle.py). At ss_cold M3 of the top sources comes within 0.07 V of
triode in the full-scale step, and the step still settles.

![0.5 V step of transistors and model](plots/step.png)

## Real-number model

model/wealdamp.sv is a real-number SystemVerilog model of the whole amplifier
for the chip's simulations (Icarus Verilog 13, `iverilog -g2012`). INP, INN and
VCM in and OUTP and OUTN out are real ports; PD, S1, S2, S4 and S8 are 1-bit
logic inputs. It takes a fixed step of DT_NS (0.05 ns by default, at most 0.1
ns) and stops the simulation if an output is not a finite number. An unconnected
pin (z) stops it at the first step; an x holds it powered down until every pin
has been 0 or 1 at a step (the control block before its reset), and stops it
after that. Its defaults are the tt set below.

```
wealdamp #(.NOISE(1), .SEED(7))   // the tt set; another corner's as parameters, e.g. .RIN(4689.7), .RF1(4688.1), ...
    driver (.INP(inp), .INN(inn), .VCM(vcm), .OUTP(outp), .OUTN(outn),
            .PD(pd), .S1(s1), .S2(s2), .S4(s4), .S8(s8));
```

The model is a loop of three poles. Each gain's path is its own resistance RFk
(k = 1, 2, 4, 8, with its gate) and lead capacitor CFk, closed while Sk is high
and PD low; with S1, S2 and S8 low the gain-4 path closes whatever S4 is, as
gain_drv does, and two pins high put both paths in parallel. Of the closed
paths RF = 1/(sum of 1/RFk) and CF = sum of CFk, and beta = RIN/(RIN + RF). The
summing node, CIN of its own, relaxes with pole F3 = 1/(2 pi (RIN || RF)(CIN +
CF)) towards (1 - beta)(vid + VOS + vn) + beta vod and follows the output's change
by CF/(CIN + CF), the lead's share. The first stage integrates -A0 times that
node with pole F1, at most SR, and once it has been driven past SR it slews on
by up to VREC as the fold nodes recover. The second stage follows with pole F2,
and OUTP and OUTN sit at VCM +- vod/2. The steady state is OUTP - OUTN =
-(RF/RIN)(INP - INN + VOS). With NOISE = 1 a seeded sequence adds input noise of
density EN at 100 kHz with its 1/f corner at FC. When the pins change, beta, F3
and the lead's share change at once and the summing node holds its voltage.

PD high opens every path and holds OUTP and OUTN at 0.0 V (VSS, as the
transistors' outputs are held). On PD's fall the loop stays dead for TWAKE (the
bias start-up, with the settling of its last 0.1 % folded in) and then settles
from rest; the output common mode's error starts at -VCM and decays from the
fall with time constant TCM. The wake-up to 0.1 % of the final differential
output and 25 mV of VCM is then the larger of TWAKE plus the loop's own settling
and TCM ln(VCM/25 mV). At gain 4 with PD low the model computes, to the bit, what
it computed before the pins (tests/cases/model_gain4.sv against a copy of that
model), and the bench prints the same figures as that model's bench at tt and
ff_hot (the runs below and the same bench at commit 64b8f59: model_settling
8.8467 % at tt and 13.4159 % at ff_hot in both).

The bench `model` (benches/model.py) fits the parameters at each corner from
block runs made there: A0 and p2 (F2) from the ota's open-loop ac run; GBW and
F3 so that the model's gain-4 loop crosses unity at the loop_dm run's crossover
with its phase, and CIN from F3 and the gain-4 path; SR and VREC from a
large-signal step of the ota with its own bias and common-mode loop
(benches/model_slew.sp); RIN, each RFk and each CFk from fbnet through the pin
buffers (benches/model_fbnet.sp at gset 1, 2, 4 and 8, each path checked to read
within 10 % of its gain times RIN); EN and FC from the noise bench; TWAKE and
TCM from one power-down cycle of the transistors (benches/model_wake.sp, the
wake bench's deck cut to one cycle, read with benches/wake.py's measure): TCM
from their common mode's figure, TWAKE from their differential output's figure
less the model's own settling from rest, read from a model run with a dead time
of 0.2 us. It then runs the model and the transistors on a 0.5 V differential
step each way, and the model's wake-up once more against the transistors'
(model_wake_us, transistor_wake_us; no row). The additions cost about 35 s a
corner at ss_cold (19 s of it the wake deck). The defaults of model/wealdamp.sv
are the tt set.

Runs `signoff sim signoff/wealdamp.toml model --corner C` for each corner, on
the tree committed as 35d1ee4 (the model and its bench as committed there):

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| RIN, ohm (with its gate) | 4171.7 | 4689.7 | 4913.2 | 3682.3 |
| RF1, ohm (the gain-1 path with its gate) | 4171.7 | 4688.1 | 4913.0 | 3682.3 |
| RF2, ohm | 8343.3 | 9377.0 | 9826.2 | 7364.6 |
| RF4, ohm | 16686.6 | 18756.8 | 19653.0 | 14729.1 |
| RF8, ohm | 33373.3 | 37525.0 | 39308.3 | 29457.9 |
| CF1, fF (the gain-1 path's lead) | 2001.5 | 2164.9 | 2222.3 | 1772.3 |
| CF2, fF | 997.9 | 1078.8 | 1107.7 | 883.9 |
| CF4, fF | 613.1 | 663.6 | 681.7 | 542.2 |
| CF8, fF | 238.7 | 258.1 | 265.9 | 210.6 |
| CIN, fF (the summing node's own) | 2888.0 | 2354.3 | 2797.8 | 3083.3 |
| A0, dB | 116.27 | 117.31 | 112.89 | 115.15 |
| F1, Hz | 69.65 | 47.66 | 77.85 | 105.92 |
| GBW = A0 F1, MHz | 45.35 | 34.97 | 34.32 | 60.62 |
| F2, MHz | 79.62 | 69.87 | 64.52 | 93.24 |
| F3 at gain 4, MHz | 13.62 | 14.06 | 11.64 | 14.90 |
| SR, V/us | 5.18 | 2.63 | 4.04 | 8.53 |
| VREC, mV | 172.6 | 141.3 | 143.0 | 209.0 |
| EN, nV/rtHz | 15.99 | 14.91 | 19.01 | 16.41 |
| FC, kHz | 13.6 | 12.2 | 11.3 | 15.8 |
| TWAKE, us | 1.182 | 2.364 | 1.644 | 0.638 |
| TCM, us | 0.304 | 0.693 | 0.421 | 0.274 |
| 0.1 % settling of the 0.5 V step, model, ns | 184.0 | 286.6 | 248.1 | 151.8 |
| 0.1 % settling, transistors, worse direction, ns | 201.9 | 302.6 | 256.0 | 175.3 |
| difference, % (row model_settling, at most 15) | 8.85 | 5.29 | 3.08 | 13.42 |
| wake-up, transistors, one cycle, us (differential / common mode) | 1.348 (1.348 / 1.088) | 2.618 (2.618 / 2.409) | 1.870 (1.870 / 1.466) | 1.009 (0.780 / 1.009) |
| wake-up, model, us | 1.348 | 2.618 | 1.870 | 1.009 |

Each path reads its gain times RIN within 0.04 % at every corner (its units
and its gate are a ratio of Rin's). The model settles within 0.1 % at half its
step. At ff_hot it settles 24 ns before the transistors: it slews at one rate
where the first stage starts faster and slows, so its last ringing extremum comes
early (doc/notes/model-lead-capacitor.md). The transistors settled within 1 ps of
the same time at reltol 1e-6 (tt, run once outside CI, before the gains). The
one-cycle wake-up of the transistors is the wake bench's worst of three cycles
within 0.01 us at every corner (1.35, 2.62, 1.87 and 1.01 us above). The model's
matches it by its fit: the differential output binds at tt, ss_cold and
ss_hot and the common mode at ff_hot, and each is fitted to its own figure
(doc/notes/model-wake-form.md).

The model leaves out what the chip's simulation of an ADC driver should not
depend on, and a user must not rely on it for these:

- the output common mode is VCM exactly once awake: the transistors' 37 to 47 mV
  dip in a 0.5 V step (100 to 111 mV full scale), a gain change's excursion and
  the common-mode loop's own dynamics are not modelled;
- each output's own slew (the sinks' 15 uA against about 88 uA the other way) is
  folded into one differential rate;
- the wake-up's waveform before it settles: the model's differential output is
  0 for TWAKE, where the transistors' wanders by up to 0.18 V and passes half its
  final value about 0.5 us before the model's (tt: 0.73 against 1.22 us after the
  fall), and its common mode is one exponential from VSS; PD's rise takes the
  outputs to VSS at once, where the transistors' pulls discharge the ADC's 2 pF;
- the wake-up at gains 1, 2 and 8, whose fit is gain 4's: with each set above and
  S1 or S8 high (model/tb_step.sv, read by benches/model.py's model_wake) the
  model wakes in 1.33 and 1.41 us at tt, 2.60 and 2.74 at ss_cold, 1.83 and 1.95
  at ss_hot and 1.01 and 1.01 at ff_hot, against the wake bench's 1.27 and 1.37,
  2.58 and 2.65, 1.47 and 1.92, 1.01 and 1.01: late by at most 0.09 us, and by
  0.36 us at ss_hot, gain 1;
- a gain change's own transient: the pins act at the step they change (the
  gates' edges of a few ns are not modelled), and the charge that a closing
  path's lead capacitor shares with the summing node is left out; the loop's
  settling at gains 1, 2 and 8 follows from the gain-4 fit of A0, F1, F2 and SR
  with each path's beta, F3 and lead, and has no row;
- the pins' levels and thresholds (they are logic), the current that the inputs
  draw (none in power-down, where the transistors' sources see the open gates'
  leakage), the supply, its rejection and its current, the input common-mode
  range, the start-up from a supply ramp and the clamps, distortion, and the
  output's drive into any load but the ADC's 2 pF a side;
- temperature and process other than through the corner's parameter set, and
  mismatch other than through VOS (sigma 0.85 to 0.89 mV at the pins, offset row);
- the 1/f noise below about 3 Hz and above 3 MHz (model/wealdamp.sv).
