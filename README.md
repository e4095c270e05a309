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
spice/wealdamp.spice. doc/datasheet.md describes the design and its sizing, and
doc/design_review.rst the review of the plan.

## Results

Figures of the sign-off run `signoff run signoff/wealdamp.toml` at commit
6587b03, on the schematic (no layout is drawn yet), worst over the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors), ss_hot (1.62 V, 85 C,
high resistors) and ff_hot (1.98 V, 85 C, low resistors).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Closed-loop gain, typical (function_tt) | 3.96 to 4.04 V/V | 3.9996 | tt | met, schematic |
| Closed-loop gain (function) | 3.96 to 4.04 V/V | 3.9993 | ss_hot | met, schematic |
| Output common-mode error (output_cm) | at most 25 mV | 7.7 | ff_hot | met, schematic |
| Start-up from a 10 us ramp (startup) | at most 20 us | 11.0 | ss_cold | met, schematic |
| Input noise at 100 kHz (noise_100k) | at most 20 nV/rtHz | 19.93 | ss_hot | met, schematic |
| OTA DC gain, unloaded (ota_gain) | at least 66 dB | 112.7 | ss_hot | met, schematic |
| Closed-loop bandwidth (bandwidth) | at least 3 MHz | 9.5 | ss_cold | met, schematic |
| Differential phase margin (pm_dm) | at least 55 deg | 62.7 | ff_hot | met, schematic |
| Common-mode phase margin (pm_cm) | at least 45 deg | 60.3 | ff_hot | met, schematic |
| THD, 1.6 Vpp, 10 kHz (thd) | at most -60 dBc | -113.4 | ss_cold | met, schematic |
| Offset sigma, 50 samples (offset_sigma) | at most 3 mV | 0.76 | ss_hot | met, schematic |
| Supply current (supply_current) | at most 0.8 mA | 0.685 | tt | met, schematic |
| Model against transistors (model_settling) | at most 15 % | | | open: no model yet |
| Noise at 1 kHz, stretch (noise_1k) | at most 60 nV/rtHz | 66.7 | ss_hot | missed, schematic |
| PSRR at 100 kHz, stretch (psrr_100k) | at least 40 dB | 258 | tt | met, schematic, no mismatch |

The project's own rows hold the gain and the output common mode with the pins at
VCM - 0.2 V and VCM + 0.5 V (3.9993 V/V, 14.0 mV at ff_hot) and the recovery
from inputs held at 0 V through start-up (9.6 mV at ss_cold). The verdict of
that run is SIGNOFF OPEN: the model, the layouts and their configurations are not
built yet, and signoff/pending lists them. The PSRR figure is that of the
balanced schematic; without mismatch no supply signal reaches the differential
output.

The ADC's 2 pF sampling capacitor a side is not inside wealdamp, as the
specification's description of the feedback network has it: the benches load the
outputs with spice/adc_load.spice (2 pF cap_mim_m3_1 and 50 fF of wire a side),
so that the chip does not carry the ADC's load twice.

## Use

```
make sim     # netlists the leaves, runs the closed-loop transient at tt and prints its figures
make test    # pytest, then signoff run on every configuration in signoff/
```

`make ekv` refits kappa, VT0 and Is of the three device kinds at every corner
(ekv/params.md), and `make checks` runs the design checks that no row uses:
each mirror's step response at every corner and the headroom operating point at
ss_cold.

The project needs `signoff`, the sign-off command installed on the machine, with
ngspice, xschem and the sky130A kit under $PDK_ROOT; Python packages are pinned
in requirements.txt. Only a last line of SIGNOFF PASS from `signoff run` is
signed off.
