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

`signoff run signoff/wealdamp.toml` within `.ci/run` on a clean clone of commit
75cb5f1, worst over tt, ss_cold, ss_hot and ff_hot (rows with samples: the
statistic or the worst sample), all eight leaves **extracted** from their
layouts. Every row was met but cmrr_mm_g8, which is on signoff/pending; the
stretch row noise_1k (63.3 nV/rtHz at ss_hot, at most 60) gates nothing.
doc/datasheet.md gives each row beside its figure with six leaves from their
schematics (the run of 2cd992d), and what moved it.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_tt | at least 3.96, at most 4.04 | 3.99771 V/V | tt |
| function | at least 3.96, at most 4.04 | 3.99493 V/V | ss_cold |
| output_cm | at most 25 | 5.85278 mV | ff_hot |
| startup | at most 20 | 12.098 us | ss_cold |
| noise_100k | at most 20 | 19.05096 nV/rtHz | ss_hot |
| ota_gain | at least 66 | 113.0381 dB | ss_hot |
| bandwidth | at least 3 | 5.537977 MHz | ss_hot |
| pm_dm | at least 55 | 77.9685 deg | ff_hot |
| pm_cm | at least 45 | 54.0875 deg | ff_hot |
| thd | at most -60 | -79.34 dBc | ss_cold |
| offset_sigma | at most 3 | 1.154401 mV | ss_cold, sigma of 50 samples |
| supply_current | at most 0.8 | 0.714701 mA | tt |
| model_settling | at most 15 | 9.2682 % | tt |
| gain_error_mm_g1 | at most 1 | 0.687909 % | tt, 3sigma of 50 samples |
| gain_error_mm_g8 | at most 1 | 0.7566364 % | ss_cold, 3sigma of 50 samples |
| cmrr_mm_g1 | at least 42 | 45.01723 dB | ss_cold sample 21 |
| cmrr_mm_g8 | at least 58 | 57.2588 dB (missed; signoff/pending) | ss_cold sample 37 |
| function_icm | at least 3.96, at most 4.04 | 3.99712 V/V | ss_hot icm_shift=-0.2 |
| output_cm_icm | at most 25 | 13.5954 mV | ss_hot icm_shift=0.5 |
| input_sequence | at most 25 | 11.5844 mV | ss_cold |
| restart | at most 20 | 11.7265 us | ss_cold |
| restart_tt_cold | at most 20 | 11.2306 us | tt temp=-40 vdd=1.62 |
| zero_state | at most 20 | 3.03224 us | ss_cold |
| zero_state_tt_cold | at most 20 | 2.36497 us | tt temp=-40 vdd=1.62 |
| function_gains | at least -1, at most 1 | -0.190551 % | ss_cold gset=8 |
| function_default | at least -1, at most 1 | -0.126852 % | ss_cold gset=0 |
| output_cm_gains | at most 25 | 5.82927 mV | ff_hot gset=8 |
| function_icm_gains | at least -1, at most 1 | -0.129743 % | ss_hot gset=8 icm_shift=-0.2 |
| output_cm_icm_gains | at most 25 | 14.388 mV | ss_hot gset=8 icm_shift=0.5 |
| bandwidth_gains | at least 3 | 3.758041 MHz | ss_cold gset=8 |
| pm_dm_gains | at least 55 | 78.6789 deg | ff_hot gset=2 |
| pm_cm_gains | at least 45 | 54.4022 deg | ff_hot gset=8 |
| noise_100k_g1 | at most 28 | 26.692 nV/rtHz | ss_hot gset=1 |
| noise_100k_g2 | at most 23 | 21.65353 nV/rtHz | ss_hot gset=2 |
| noise_100k_g8 | at most 19 | 17.71842 nV/rtHz | ss_hot gset=8 |
| thd_gains | at most -60 | -77.89 dBc | ss_cold gset=8 |
| gain_change_4to1 | at most 2 | 0.23198 us | ss_cold |
| gain_change_8to1 | at most 2 | 0.27492 us | ss_cold |
| gain_change_1to8 | at most 2 | 0.481243 us | ss_cold |
| switch_ron | at most 5 | 3.202218 % | ss_cold gset=8 |
| power_down_current_tt | at most 1 | 0.00332058 uA | tt |
| power_down_current | at most 10 | 0.531099 uA | ff_hot |
| power_down_current_split_tt | at most 1 | 0.00410281 uA | tt vdd=1.98 vddd=1.62 |
| power_down_current_split_rev_tt | at most 1 | 0.00239769 uA | tt vdd=1.62 vddd=1.98 |
| power_down_current_split | at most 10 | 0.531083 uA | ff_hot vdd=1.98 vddd=1.62 |
| power_down_current_split_rev | at most 10 | 0.25908 uA | ff_hot vdd=1.62 vddd=1.98 |
| supply_current_split | at most 0.8 | 0.732875 mA | tt vdd=1.98 vddd=1.62 |
| supply_current_split_rev | at most 0.8 | 0.691893 mA | tt vdd=1.62 vddd=1.98 |
| pin_buffers_awake_split | at most 10 | 0.487174 uA | ff_hot vdd=1.98 vddd=1.62 |
| pin_buffers_awake_split_rev | at most 10 | 0.241151 uA | ff_hot vdd=1.62 vddd=1.98 |
| power_down_vddd_off | at most 10 | 0.53244 uA | ff_hot vddd=0 |
| power_down_vddd_off_outputs | at least -10, at most 10 | 0.0001665323 mV | ff_hot vddd=0 |
| power_down_vddd_lost | at most 10 | 0.530882 uA | ff_hot pd_hi=0 vddd_t0=2e-05 |
| power_down_vddd_lost_outputs | at least -10, at most 10 | 0.0001665251 mV | ff_hot pd_hi=0 vddd_t0=2e-05 |
| wake_up | at most 10 | 2.81033 us | ss_cold |
| wake_up_gains | at most 10 | 2.84143 us | ss_cold gset=8 |
| wake_up_icm_gains | at most 10 | 2.85137 us | ss_cold gset=8 icm_shift=-0.2 |
| ctrl_failures_rtl | at most 0 | 0 | tt |
| ctrl_failures_gl | at most 0 | 0 | tt |
| ctrl_unknown_rtl | at most 0 | 0 | tt |
| ctrl_unknown_gl | at most 0 | 0 | tt |
| ctrl_complements_rtl | at most 0 | 0 | tt |
| ctrl_complements_gl | at most 0 | 0 | tt |
| ctrl_drc | at most 0 | 0 | tt |
| ctrl_antenna_nets | at most 0 | 0 | tt |
| ctrl_antenna_pins | at most 0 | 0 | tt |
| ctrl_max_slew_slow | at most 0 | 0 | tt |
| ctrl_max_cap_slow | at most 0 | 0 | tt |
| ctrl_max_fanout_slow | at most 0 | 0 | tt |
| ctrl_max_slew_fast | at most 0 | 0 | tt |
| ctrl_max_cap_fast | at most 0 | 0 | tt |
| ctrl_max_fanout_fast | at most 0 | 0 | tt |
| ctrl_setup_slack_slow | at least 0 | 9.133 ns | tt |
| ctrl_setup_slack_fast | at least 0 | 12.478 ns | tt |
| ctrl_hold_slack_slow | at least 0 | 0.65 ns | tt |
| ctrl_hold_slack_fast | at least 0 | 0.16 ns | tt |
| ready_gain | at least -1, at most 1 | -0.116548 % | ss_cold |
| ready_output_cm | at most 25 | 5.83443 mV | ff_hot |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors),
ss_hot (1.62 V, 85 C, high resistors) and ff_hot (1.98 V, 85 C, low resistors).
All eight leaves run **extracted** from their Magic layouts in every row, with
the wires between the blocks estimated in spice/wealdamp.spice; model_settling
compares the **model** with those transistors. The locked rows run at gain 4
with PD low.

The paragraphs below describe the earlier run at commit b0d10d3 (ota and
cmfb_amp extracted, the other leaves from their schematics). Every row of that run was met. Its faults check stopped on two planted faults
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
ramp (ngspice's transient operating point, `optran`), so that the bias starts
as it does on the chip; each prints the supply current and gives no figure
unless it shows the bias on. signoff notes each such bench ("an operating point
converged only by ngspice's transient fallback"). The bias core has a real
zero-current state, with its gates floating on leakage. The start-up's floor
sets the start-up's latch whenever the core is off, so the bias leaves that
state at every corner: after a 10 us cut of VDD the driver holds its outputs
within 11.7 us of the ramp's start (row restart), and within 3.0 us once let go
from the state itself (zero_state); the bias alone starts from each of 72 held
states of its floating nodes within 4.8 us at tt, ss and ff, 1.62 and 1.98 V,
-40, 27 and 85 C (`make bias-states`). Figures from `signoff sim` at commit
64152fd.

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
its sense and floor, so that on PD's fall the bias starts as from a supply ramp.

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
