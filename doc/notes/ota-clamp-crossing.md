# 2026-12-25 ota: latched at start-up at ss, -40 C, 1.62 V with low resistors
Seen: the crossing runs (`make crossings`, signoff/crossings.toml, corner ss_cold_low) read an output common-mode error of 785 mV in input_seq and in tran with the pins at VCM - 0.2 V: both outputs stayed at VSS, CLP at 0.74 V. The design before the noise change (pair 80 uA, top sources 65 uA) passed the same case (13 mV), and the four locked corners passed with the new currents.
Cause: with the pins low through start-up the pair's tail has no room and the pair draws little, so the fold nodes carry the top sources' whole current into the first-stage outputs. The top sources' input currents come from resistor-degenerated references, so low resistors raise them by ~15 %; with the 10 % more current of the noise change they pushed more into o1a/o1b than the sinks (15 uA) and the clamps (12x the detector's diode, up to ~30 uA) could take.
Fix: clamps at 24x the detector's diode (W = 48, was 24). Scratch runs on the schematic: input_seq ends at 21.3 mV (ss_cold_low), 6.3, 7.9 and 2.5 mV at the other crossings and 1.9 to 17.2 mV at the locked corners, CLP 0.09 to 0.13 V after start-up (clamps off); pm_dm at ff_hot 62.7 degrees (63.1 before). The case is kept as rows (input_sequence, output_cm_icm) of signoff/crossings.toml at every crossing.
