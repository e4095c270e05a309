# wealdamp

wealdamp is a fully differential, inverting gain-of-four ADC driver for a SKY130
microcontroller. It takes a sensor bridge or an external pin to the chip's SAR
ADC with 20 nV/rtHz or less at its input at 100 kHz, from one supply of 1.62 to
1.98 V. Every headroom-critical current source is a low-voltage super-Wilson
mirror (B. A. Minch, "Low-Voltage Wilson Current Mirrors in CMOS"), so that a
1.62 V supply still leaves the ADC a 1.6 Vpp differential swing.

```
                 Rf = 4 Rin
   INP --Rin--+--/\/\--+-- OUTP --> ADC (2 pF a side, not part of wealdamp)
              |  VIN   |
   INN --Rin--+--/\/\--|-+- OUTN --> ADC
              |  VIP   | |
              +->[ ota ]-+----[ cm_sense ]-- VCMS
                  ^   ^             |
                  |   +-CMC, CLP--[ cmfb_amp ]<-- VCM
               [ bias ] -- IBN, IBP --> ota ; IBC --> cmfb_amp
```

OUTP - OUTN = -4 (INP - INN), and the outputs' common mode follows the VCM pin.
The five leaf cells are xschem schematics of kit devices (xschem/), generated
from the leaf netlists in leaves/ by xschem/sch_from_spice.py; the level above is
spice/wealdamp.spice. ota and cmfb_amp are drawn by Magic Tcl scripts
(layout/ota.tcl, layout/cmfb_amp.tcl); bias, cm_sense and fbnet are not drawn
yet. doc/datasheet.md describes the design, its sizing and layout, and
doc/design_review.rst the reviews of the plan, the layout against it and the
crossings beyond the locked corners.

![ota layout](doc/plots/ota_layout.png)

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| INP, INN | input | common mode VCM - 0.2 V to VCM + 0.5 V; 0.4 V peak a side at gain 1 for full scale (0.4/G V at gain G) | through Rin to the OTA's virtual grounds |
| OUTP, OUTN | output | 0.8 Vpp each around VCM, 1.6 Vpp differential | to the ADC; OUTP - OUTN = -G (INP - INN) |
| VCM | input (gate) | nominally VDD/2 | the outputs' common mode |
| S1, S2, S4, S8 | input, logic | VSS or VDD, one-hot: exactly one high | 1 selects the feedback path of gain 1, 2, 4 or 8; driven from the control block's outputs |

## Results

Figures of the sign-off run `signoff run signoff/wealdamp.toml` at commit
14f6337 (CI on a clean clone), worst over the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high resistors), ss_hot (1.62 V, 85 C, high resistors) and
ff_hot (1.98 V, 85 C, low resistors). ota and cmfb_amp run **extracted** from
their Magic layouts in every row; bias, cm_sense and fbnet run from their
**schematics**; model_settling compares the **model** with those transistors.
In a configuration of kind models, signoff reads "met on the schematic" for a row
as long as any cell of the configuration is simulated from its schematic: bias,
cm_sense, fbnet, gain_drv and boost are not drawn yet (the last line of `signoff
sim` names them, "Schematic of bias, cm_sense, gain_drv, fbnet, boost"), while
every row runs on the extracted ota and cmfb_amp.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| Closed-loop gain, typical (function_tt) | 3.96 to 4.04 V/V | 3.9996 | tt | 0.040 V/V | extracted ota, cmfb_amp |
| Closed-loop gain (function) | 3.96 to 4.04 V/V | 3.9993 | ss_hot | 0.039 V/V | extracted ota, cmfb_amp |
| Output common-mode error (output_cm) | at most 25 mV | 5.7 | ff_hot | 19.3 mV | extracted ota, cmfb_amp |
| Start-up from a 10 us ramp (startup) | at most 20 us | 11.1 | ss_cold | 8.9 us | extracted ota, cmfb_amp |
| Input noise at 100 kHz (noise_100k) | at most 20 nV/rtHz | 18.94 | ss_hot | 5.3 % | extracted ota, cmfb_amp |
| OTA DC gain, unloaded (ota_gain) | at least 66 dB | 112.9 | ss_hot | 46.9 dB | extracted ota, cmfb_amp |
| Closed-loop bandwidth (bandwidth) | at least 3 MHz | 9.85 | ss_cold | 3.3x | extracted ota, cmfb_amp |
| Differential phase margin (pm_dm) | at least 55 deg | 61.1 | ff_hot | 6.1 deg | extracted ota, cmfb_amp |
| Common-mode phase margin (pm_cm) | at least 45 deg | 57.9 | ff_hot | 12.9 deg | extracted ota, cmfb_amp |
| THD, 1.6 Vpp, 10 kHz (thd) | at most -60 dBc | -111.4 | ss_cold | 51.4 dB | extracted ota, cmfb_amp |
| Offset sigma, 50 samples (offset_sigma) | at most 3 mV | 0.89 | ss_hot | 2.11 mV | extracted ota, cmfb_amp |
| Supply current (supply_current) | at most 0.8 mA | 0.715 | tt | 0.085 mA | extracted ota, cmfb_amp |
| Model against transistors, 0.1 % settling of a 0.5 V step (model_settling) | at most 15 % | 11.6 | tt | 3.4 % | model against extracted ota, cmfb_amp |
| Noise at 1 kHz, stretch (noise_1k) | at most 60 nV/rtHz | 63.1 | ss_hot | missed by 3.1 | extracted ota, cmfb_amp |
| PSRR at 100 kHz, stretch (psrr_100k) | at least 40 dB | 59.7 | ss_cold, mismatch sample 15 of 20 | 19.7 dB | extracted ota, cmfb_amp |

The project's own rows hold the gain and the output common mode with the pins at
VCM - 0.2 V and VCM + 0.5 V (3.9993 V/V and 13.8 mV, ss_hot) and the recovery
from inputs held at 0 V through start-up (11.6 mV, ss_cold). The faults check
caught all four planted faults (no_startup, no_clamp, pair_swap, three_rf). The
verdict line of that run was `SIGNOFF PASS wealdamp: 3 passed; not applicable:
logic, liberty, arcs, reference, rebuilt, goals`. The stretch row noise_1k is
missed and gates nothing; signoff/pending keeps it with its figure.
signoff/ota.toml and signoff/cmfb_amp.toml (DRC, LVS, extraction and a row on
each block alone) end SIGNOFF PASS, and signoff/crossings.toml holds the
start-up and common-mode rows at four crossings beyond the locked corners
(doc/design_review.rst).

The ADC's 2 pF sampling capacitor a side is not inside wealdamp, as the
specification's description of the feedback network has it: the benches load the
outputs with spice/adc_load.spice (2 pF cap_mim_m3_1 and 50 fF of wire a side),
so that the chip does not carry the ADC's load twice.

## Use

```
make sim        # netlists the leaves, draws ota and cmfb_amp, runs the closed-loop transient at tt and prints its figures
make layout     # draws ota and cmfb_amp with Magic into build/layout/
make test       # installs requirements.txt, then pytest, the placement check and signoff run on every configuration in signoff/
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
ngspice, xschem, Magic, Netgen and Icarus Verilog; the sky130A kit under $PDK_ROOT; and a Python
with KLayout's module at $PYTHON_EXE (default /opt/eda/bin/python3). Python
packages are pinned in requirements.txt. Only a last line of SIGNOFF PASS from
`signoff run` is signed off.
