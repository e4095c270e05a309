# 2026-12-25 ota and fbnet: 100 kHz noise margin
Seen: noise_100k read 19.93 nV/rtHz at ss_hot, 0.35 % under the 20 limit; the design aims at 19.0 (5 % under) on the schematic so that the extracted ota keeps the row.
Contributors at ss_hot (noise bench, `python3 benches/noise_top.py --freq 100e3 --count 30` in the run folder): Rin 51.5 %, Rf 13.4 %, the pair 15.2 %, the top sources' M1/M2 6.4 %, the CMC pfets 3.3 %, IbA/IbG 4 %.
Attempts, each run with `signoff sim signoff/wealdamp.toml noise --corner ss_hot` (and loop_dm at ff_hot) on the schematic:
1. Rin and each Rf unit 4.45 -> 4.0 kohm (res_high_po 2.85 x 39 -> 35.1 um): 19.26 nV/rtHz. The resistors' share scales with R; the OTA's does not.
2. As 1, with the pair 400 -> 600 um wide (nf 60): 19.02 nV/rtHz, and pm_dm at ff_hot fell from 64.9 to 55.2 degrees (limit 55): the pair's gate capacitance at the virtual ground lowers the feedback pole. Rejected.
3. As 2, with 10 % more pair current (tail 176 uA, top sources 73 uA): 18.68 nV/rtHz, pm_dm 53.3 degrees at ff_hot. Rejected for the phase margin.
4. As 1, with 10 % more pair current and the pair at 400 um: 18.91 nV/rtHz at ss_hot, pm_dm 63.1 degrees at ff_hot; the output common-mode error rose to 15.5 mV at ff_hot because the top sources' current did not follow the tail's exactly, and the top sources' degeneration resistor 16.3 -> 13.9 um (7.7 -> 6.6 kohm) brought it to 1 to 9 mV.
Kept: attempt 4. Figures (signoff sim, schematic, each corner): noise_100k 15.9 (tt), 14.8 (ss_cold), 18.9 (ss_hot), 16.3 (ff_hot) nV/rtHz; pm_dm 63.1 degrees worst (ff_hot); supply 0.719 mA at tt. noise_1k (stretch, 60) reads 62.9 at ss_hot, down from 66.7: the pair's 1/f needs more gate area, which costs phase margin as attempt 2 showed.
