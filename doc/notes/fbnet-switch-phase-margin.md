# 2026-12-25 fbnet: phase margin lost to the gain switches
Seen: with the four feedback paths and their transmission gates in place and no other change, loop_dm at ff_hot read 53.2 degrees at gain 4 (limit 55, 61.1 before the switches), 53.6 at gain 1, 52.6 at gain 2 and 61.5 at gain 8 (`signoff sim signoff/wealdamp.toml loop_dm --corner ff_hot --at gset=1,2,4,8`, ota and cmfb_amp extracted).
Cause: the summing node carries the always-on gate of Rin, the selected path's gate and the junctions of the three open ones, about 0.5 pF more beside the pair's ~2.5 pF; the pole of Rin || Rf with that capacitance fell towards the crossover and took ~8 degrees at gain 4.
Fix: a MIM across the units of each path, top plate on the switch side, sized near Cin Rin / Rf (2, 1, 0.5 and 0.25 pF at gains 1, 2, 4 and 8), so that the network's zero cancels the summing node's pole at each gain. pm_dm at ff_hot: 84.5, 78.2, 72.1 and 74.9 degrees at gains 1, 2, 4 and 8; pm_cm at ff_hot 61.4, 59.4, 55.9, 56.0; bandwidth at ss_hot 10.0, 8.5, 6.5 and 4.2 MHz; noise_100k at ss_hot 26.6, 21.6, 19.0 and 17.7 nV/rtHz (same command, benches loop_cm, cl_ac and noise).
