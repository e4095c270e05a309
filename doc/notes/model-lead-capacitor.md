# 2026-12-25 model and fbnet: model_settling after the lead capacitors
Seen: with the lead capacitors in fbnet (0.5 pF at gain 4), model_settling read 15.6 % at ff_hot (model 149 ns, transistors 177 ns, up step; limit 15 %), against 1.9 % before them (`signoff sim signoff/wealdamp.toml model --corner ff_hot`).
Cause: the model had no Cf. The closed loop's signal path gained a pole at 1/(2 pi Rf Cf), ~20 MHz, and the three-pole fit put the lead's phase into F3 (66.7 MHz at tt), so the model's loop was overdamped and settled early.
Attempts, each with the model bench (`signoff sim signoff/wealdamp.toml model --corner C`):
1. CF in the model (the summing node also follows the output by Cf/(Cin + Cf)) and the feedback zero in the fit, Cf read from fbnet by model_fbnet: ff_hot 12.75, ss_cold 9.30, ss_hot 5.05, tt 15.19 % (model 200.6 ns, transistors 236.5 ns). At tt both settle on the same ringing extremum after the slew, the model's 26 ns early: it slews at one rate where the transistors start near 10 V/us and slow to 3 to 4 V/us, and its overshoot is deeper (-104.7 against -69.7 mV).
2. As 1, gain-4 lead 0.35 pF: tt 11.55 %. 0.75 pF: tt 4.89, ss_cold 4.28, ss_hot 2.42, ff_hot 14.03 %; pm_dm at ff_hot 79.9 degrees, bandwidth at ss_hot 5.38 MHz, noise at ss_hot 19.02 nV/rtHz.
3. As 1, gain-4 lead 0.62 pF (17.6 x 17.6 um): tt 8.36 % (transistors 201.7 ns), ff_hot 13.65 % (transistors 175.4 ns).
Kept: attempt 3, the smallest worst case; its figures at every corner are the sign-off run's. The ff_hot margin is thin (the model settles ~24 ns early there); a slew model that follows the first stage's falling rate is the next handle.
