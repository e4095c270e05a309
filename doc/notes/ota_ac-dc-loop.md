# 2026-12-25 benches: ota_ac found a wrong operating point at ss_cold
Seen: ota_ac at ss_cold printed vocm_err_mv 762 and, by its window, no figures.
Cause: the bench closed the differential loop at dc with inductors from the outputs straight to the inputs, so the ota's input common mode followed its outputs; from the operating point's start the outputs stayed near VDD.
Fix: the dc path runs through fbnet as in the closed loop (inductors from the outputs into fbnet, the ac drive through capacitors into fbnet's output side), so the dc bias is the closed loop's; a0_db reads 117 dB at ss_cold (run: ota_ac at every corner).
