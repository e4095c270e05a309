# wealdamp

wealdamp is a fully differential, inverting ADC driver for a SKY130
microcontroller, with a gain of 1, 2, 4 or 8 chosen by four one-hot pins and a
power-down pin, which its control block (wealdamp_ctrl, logic on the chip's
digital supply) drives from the microcontroller's enable bit and gain code. It
takes a sensor bridge or an external pin to the chip's SAR ADC with 20 nV/rtHz
or less at its input at 100 kHz at gain 4, from one supply of 1.62 to 1.98 V.
Every headroom-critical current source is a low-voltage super-Wilson mirror
(B. A. Minch, "Low-Voltage Wilson Current Mirrors in CMOS"), so that a 1.62 V
supply still leaves the ADC a 1.6 Vpp differential swing.

```
                   G units, one path a gain (G = 1, 2, 4, 8), lead capacitor across each
   INP --Rin--TG--+--TG--/\/\--+-- OUTP --> ADC (2 pF a side, not part of wealdamp)
                  |  VIN       |
   INN --Rin--TG--+--TG--/\/\--|-+- OUTN --> ADC
                  |  VIP       | |
                  +--->[ ota ]-+-+---[ cm_sense ]-- VCMS
                        ^   ^              |
                        |   +-CMC, CLP--[ cmfb_amp ]<-- VCM
                     [ bias ] -- IBN, IBP --> ota ; IBC --> cmfb_amp
   S1 S2 S4 S8, S1B..S8B --> [ gain_drv: shifters to VDD ] --> path gates (fbnet), boost legs --> OUTP, OUTN
   PD, PDB -----------------> [ pd_drv: shifter to VDD ] --> PDN, PDX: pulls in bias, ota, cmfb_amp

   clk, rst_n, en, gain[1:0] --> [ wealdamp_ctrl, on VDDD ] --> PD, S1..S8 and their complements (above); ready --> ADC sequencer
```

OUTP - OUTN = -G (INP - INN), and the outputs' common mode follows the VCM pin.
With PD high every branch is off and the outputs are held at VSS. The control
block powers the driver down while en is 0, switches the feedback paths make
before break on a change of the gain code, and raises ready once the driver has
settled (5.6 us after en rises, 1.0 us after a gain change, at 50 MHz).

## Results

Sign-off run `signoff run signoff/wealdamp.toml` at commit b0d10d3, worst over
tt, ss_cold, ss_hot and ff_hot, ota and cmfb_amp extracted (details below):

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| Closed-loop gain, typical (function_tt) | 3.96 to 4.04 V/V | 3.9991 | tt | 0.039 V/V |
| Closed-loop gain (function) | 3.96 to 4.04 V/V | 3.9972 | ss_cold | 0.037 V/V |
| Output common-mode error (output_cm) | at most 25 mV | 5.7 | ff_hot | 19.3 mV |
| Start-up from a 10 us ramp (startup) | at most 20 us | 11.6 | ss_cold | 8.4 us |
| Input noise at 100 kHz (noise_100k) | at most 20 nV/rtHz | 19.01 | ss_hot | 5.0 % |
| OTA DC gain, unloaded (ota_gain) | at least 66 dB | 112.9 | ss_hot | 46.9 dB |
| Closed-loop bandwidth (bandwidth) | at least 3 MHz | 5.97 | ss_hot | 2.0x |
| Differential phase margin (pm_dm) | at least 55 deg | 75.7 | ff_hot | 20.7 deg |
| Common-mode phase margin (pm_cm) | at least 45 deg | 55.5 | ff_hot | 10.5 deg |
| THD, 1.6 Vpp, 10 kHz (thd) | at most -60 dBc | -79.6 | ss_cold | 19.6 dB |
| Offset sigma, 50 samples (offset_sigma) | at most 3 mV | 0.97 | ss_hot | 2.03 mV |
| Supply current (supply_current) | at most 0.8 mA | 0.715 | tt | 0.085 mA |
| Model against transistors, 0.1 % settling of a 0.5 V step (model_settling) | at most 15 % | 13.4 | ff_hot | 1.6 % |
| Noise at 1 kHz, stretch (noise_1k) | at most 60 nV/rtHz | 63.1 | ss_hot | missed by 3.1 |
| PSRR at 100 kHz, stretch (psrr_100k) | at least 40 dB | 61.7 | ss_cold, mismatch sample | 21.7 dB |

The project's own rows, at every corner unless named:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain error at gains 1, 2, 8 (function_gains) | +-1 % | -0.085 % | ss_cold, gain 8 |
| Gain error with every gain pin low, held to 4 (function_default) | +-1 % | -0.069 % | ss_cold |
| Output CM error at gains 1, 2, 8 (output_cm_gains) | at most 25 mV | 5.7 | ff_hot |
| Gain at gain 4, pins at VCM - 0.2 V and VCM + 0.5 V (function_icm) | 3.96 to 4.04 V/V | 3.9985 | ss_hot |
| Output CM error, pins at both ends (output_cm_icm) | at most 25 mV | 13.8 | ss_hot |
| Gain error at gains 1 and 8, pins at both ends (function_icm_gains) | +-1 % | -0.075 % | ss_hot, gain 8 |
| Output CM error at gains 1 and 8, pins at both ends (output_cm_icm_gains) | at most 25 mV | 14.6 | ss_hot, gain 8 |
| Bandwidth at gains 1, 2, 8 (bandwidth_gains) | at least 3 MHz | 4.16 | ss_cold, gain 8 |
| Differential phase margin at gains 1, 2, 8 (pm_dm_gains) | at least 55 deg | 74.8 | ff_hot, gain 8 |
| Common-mode phase margin at gains 1, 2, 8 (pm_cm_gains) | at least 45 deg | 55.9 | ff_hot, gain 8 |
| Noise at 100 kHz, gain 1 / 2 / 8 (noise_100k_g1, _g2, _g8) | 28 / 23 / 19 nV/rtHz | 26.63 / 21.62 / 17.69 | ss_hot |
| THD at gains 1, 2, 8, ss_cold (thd_gains) | at most -60 dBc | -77.9 | gain 8 |
| Gate on-resistance against its units, gains 1 to 8 (switch_ron) | at most 5 % | 3.18 | ss_cold, gain 8 |
| Gain change 4 to 1, 0.1 % settling (gain_change_4to1) | at most 2 us | 0.22 | ss_cold |
| Gain change 1 to 8 (gain_change_1to8) | at most 2 us | 0.46 | ss_cold |
| Gain change 8 to 1 (gain_change_8to1) | at most 2 us | 0.27 | ss_cold |
| Recovery from inputs held at 0 V through start-up (input_sequence) | at most 25 mV | 11.6 | ss_cold |
| Supply current with PD high, tt (power_down_current_tt) | at most 1 uA | 0.0026 | tt |
| Supply current with PD high (power_down_current) | at most 10 uA | 0.530 | ff_hot |
| Wake-up from PD, three cycles, gain 4 (wake_up) | at most 10 us | 2.62 | ss_cold |
| Wake-up at gains 1 and 8 (wake_up_gains) | at most 10 us | 2.65 | ss_cold, gain 8 |
| Wake-up at gains 1 and 8, pins at both ends (wake_up_icm_gains) | at most 10 us | 2.66 | ss_cold, gain 8 |

The control block's rows, from runs of their benches on the tree committed as
35d1ee4 (`signoff sim signoff/wealdamp.toml BENCH`: ctrl_cosim at every
corner, the logic's benches once):

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain error at each rise of ready, the control block's RTL driving the transistor circuit (ready_gain) | +-1 % | -0.027 % | ss_cold, gain 8 |
| Output CM error at each rise of ready (ready_output_cm) | at most 25 mV | 5.68 | ff_hot, gain 4 |
| Failed checks of the self-checking bench with the model, RTL and routed netlist (ctrl_failures_rtl, ctrl_failures_gl) | 0 | 0 and 0 | of 15,442 checks each |
| Unknown outputs from reset on, RTL and routed netlist (ctrl_unknown_rtl, ctrl_unknown_gl) | 0 | 0 and 0 | of 587 samples each |
| Violations of the routed block: router DRC, antenna, max slew, capacitance and fanout (ctrl_drc, ctrl_antenna_nets, ctrl_antenna_pins, ctrl_max_*) | 0 | 0 | |
| Setup slack at 50 MHz with a 5 % derate (ctrl_setup_slack_slow, ctrl_setup_slack_fast) | at least 0 ns | 9.943 | slow (fast 12.672) |
| Hold slack with a 5 % derate (ctrl_hold_slack_slow, ctrl_hold_slack_fast) | at least 0 ns | 0.158 | fast (slow 0.643) |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors),
ss_hot (1.62 V, 85 C, high resistors) and ff_hot (1.98 V, 85 C, low resistors).
ota and cmfb_amp run **extracted** from their Magic layouts in every row; bias,
cm_sense, fbnet, gain_drv, boost and pd_drv run from their **schematics**;
model_settling compares the **model** with those transistors. In a configuration
of kind models, signoff reads "met on the schematic" for a row as long as any
cell of the configuration is simulated from its schematic: bias, cm_sense,
fbnet, gain_drv, boost and pd_drv are not drawn yet (the last line of `signoff
sim` names them), while every row runs on the extracted ota and cmfb_amp. The
locked rows run at gain 4 with PD low.

Every row of that run was met. Its faults check stopped on two planted faults
(no_startup and gain_swap) whose patches no longer applied to the changed bias
and gain_drv; the next commit mended them, and each then failed its row on a
patched copy (`signoff sim tran --corner tt --at gset=1,4`: startup 56 us,
gain error 98.8 % at gain 1). The sixth fault, pd_sense, leaves the start-up's
sense closed in power-down and fails power_down_current_tt. The stretch row
noise_1k is missed and gates nothing; signoff/pending keeps it with its
figure, with the parts not built yet (the drawn macro, the chopper) and the
pins' levels from VDDD. signoff/ota.toml and signoff/cmfb_amp.toml (DRC, LVS, extraction and a
row on each block alone) end SIGNOFF PASS, and signoff/crossings.toml holds the
start-up and common-mode rows at four crossings beyond the locked corners
(doc/design_review.rst).

Every bench that starts from an operating point takes it from a 10 us supply
ramp (ngspice's transient operating point, `optran`), because Newton's method
can fail or land in the bias core's zero-current state (gains 1 and 2 at
ss_cold); each prints the supply current and gives no figure unless it shows the
bias on. signoff notes each such bench ("an operating point converged only by
ngspice's transient fallback").

The ADC's 2 pF sampling capacitor a side is not inside wealdamp, as the
specification's description of the feedback network has it: the benches load the
outputs with spice/adc_load.spice (2 pF cap_mim_m3_1 and 50 fF of wire a side),
so that the chip does not carry the ADC's load twice.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| INP, INN | input | common mode VCM - 0.2 V to VCM + 0.5 V; 0.4 V peak a side at gain 1 for full scale (0.4/G V at gain G) | through Rin to the OTA's virtual grounds |
| OUTP, OUTN | output | 0.8 Vpp each around VCM, 1.6 Vpp differential | to the ADC; OUTP - OUTN = -G (INP - INN) |
| VCM | input (gate) | nominally VDD/2 | the outputs' common mode |
| S1, S2, S4, S8 | input, logic | VSS or VDDD, one-hot: exactly one high | 1 selects the feedback path of gain 1, 2, 4 or 8 (all low: gain 4); from the control block, on VDDD |
| S1B, S2B, S4B, S8B | input, logic | VSS or VDDD | the complement of S1, S2, S4, S8, from the control block |
| PD | input, logic | VSS or VDDD | 1 powers down: every branch off, the feedback paths open and the outputs held at VSS; wakes within 10 us of its fall |
| PDB | input, logic | VSS or VDDD | the complement of PD; PD and PDB both low (VDDD off) power the part down |

The control block, wealdamp_ctrl, a macro of its own beside the analog one:

| Pin | Direction | Function |
|---|---|---|
| clk | input | the microcontroller's peripheral clock, 50 MHz at most |
| rst_n | input | reset, active low: PD high, ready low, gain-4 path; released on the second clock |
| en | input | 1 wakes the driver, 0 powers it down |
| gain[1:0] | input | 0, 1, 2, 3 for gains 1, 2, 4, 8 |
| PD, S1, S2, S4, S8, PDB, S1B, S2B, S4B, S8B | output | to wealdamp's pins of the same names; each complement from the same flop as its pin |
| ready | output | to the ADC's sequencer: 1 once the driver has settled, 280 clocks after en rises and 50 after a gain change |
| VDDD, VSSD | supply | the chip's digital supply, 1.62 to 1.98 V |

## Design

Rin is one resistor unit a side (two half units) with an always-on transmission
gate (TG); each gain has its own feedback path of G units (2G half units) and a
TG at the summing node, sized so that the gain is a ratio of matched units and
gates, every side's Rin and paths drawn on one centroid. With every gain pin low the
gain-4 path closes, so the loop never opens. At gains 1 and 2, boost legs add
output current for the heavier feedback load. PD pulls every mirror's gate and
the output stage's gates to their rails, holds the start-up's latch and opens
its sense, so that on PD's fall the bias starts as from a supply ramp.

The eight leaf cells (bias, ota, cmfb_amp, cm_sense, fbnet, gain_drv, boost,
pd_drv) are xschem schematics of kit devices (xschem/), generated from the leaf
netlists in leaves/ by xschem/sch_from_spice.py; the level above is
spice/wealdamp.spice, which puts each block on its own supply strap
(wealdamp_blocks) and joins the straps at VDD.
All eight are drawn by short Magic Tcl scripts, one a leaf (layout/LEAF.tcl),
which source the drawing helpers of layout/draw.tcl (the two pin buffers also
layout/buffer_band.tcl); each leaf has its own configuration signoff/LEAF.toml
(DRC, LVS, extraction and one row on the block alone). The control pins arrive
from the control block on VDDD with their complements, and gain_drv and pd_drv
shift each pair to VDD with a cross-coupled stage. doc/datasheet.md
describes the design, its sizing and layout, and doc/design_review.rst the
reviews of the plan, the layout against it and the crossings beyond the locked
corners.

The control block (rtl/wealdamp_ctrl.sv) is synthesisable SystemVerilog in one
clock domain, with 20 flip-flops behind the kit's clock-gate cell, which stops
its clock whenever nothing counts. It goes through the kit's stock OpenROAD flow
(sky130hd) by `make ctrl` (flow/ctrl), on its own supply nets VDDD and VSSD. Its
self-checking bench and reset test run in Icarus on the RTL and on the routed
netlist, and the transistor bench ctrl_cosim runs the RTL through ngspice's
d_cosim into the analog side's own pin buffers.

![ota layout](doc/plots/ota_layout.png)

## Use

```
make sim        # netlists the leaves, draws them, runs the closed-loop transient at tt and prints its figures
make layout     # draws the eight leaves with Magic into build/layout/
make ctrl       # takes the control block through the stock OpenROAD flow into build/ctrl/ (netlist, GDS, LEF)
make test       # installs requirements.txt, builds the above and the co-simulation's RTL, then pytest beside the placement check and signoff run on every configuration in signoff/
```

model/wealdamp.sv is the real-number model for the chip's simulations
(Icarus Verilog); doc/datasheet.md gives its parameters at each corner and what
it leaves out. `make characterise` runs the datasheet's supply current and
full-scale step at every corner. `make plots` redraws doc/plots/*.png from the
last sign-off run and the layouts.

`make placement` reads the drawn input pair and tail from build/layout/ota.gds
(layout/centroid.py) and fails when their centroids part. `make ekv` refits kappa, VT0 and Is of the
three device kinds at every corner (ekv/params.md); `make checks` runs the design
checks that no row uses (each mirror's step response at every corner, the
headroom operating point at ss_cold); `make crossings` runs the blocks' benches
at four crossings beyond the locked corners, outside CI.

The project needs `signoff`, the sign-off command installed on the machine;
ngspice (with d_cosim's Icarus library), xschem, Magic, Netgen, Icarus Verilog, Yosys and
OpenROAD with the OpenROAD flow scripts at $FLOW_HOME (default /opt/orfs/flow); the sky130A
kit under $PDK_ROOT; and a Python
with KLayout's module at $PYTHON_EXE (default /opt/eda/bin/python3). Python
packages are pinned in requirements.txt. Only a last line of SIGNOFF PASS from
`signoff run` is signed off.
