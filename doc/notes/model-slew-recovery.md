# 2026-12-25 model: settled 20 to 31 % early against the transistors
Seen: the first model (three poles and one symmetric slew rate SR) settled a 0.5 V step to 0.1 % in 147, 210, 177 and 123 ns at tt, ss_cold, ss_hot and ff_hot, against 214, 299, 252 and 155 ns for the transistors (-31, -30, -30 and -20 %). SR was the rate between vod = -0.2 and +0.2 V of the ota driven open loop past full steering (5.1, 3.1, 4.4 and 8.4 V/us).
Cause: in a slew the pair's 176 uA exceeds the 103 uA that feeds each fold node, so one side's cascode turns off and its fold node falls by about 0.9 V (1.27 to 0.38 V at tt). When the error reverses, that node must recharge before the side follows, and the output slews on: a 60 ns pulse of the ota left vod moving another 145 to 217 mV at tt, ss_cold and ss_hot, and the closed loop overshot a 0.5 V step by 17 % at tt. The slewing rate also falls over the first 50 ns of a slew, so a rate read early is too high for the 100 to 200 ns of the closed loop's slew.
Attempts, each scored on the four corners with the transistor steps of benches/model_step.sp (attempts 1 and 2 computed with a Python transcription of the model's equations, attempt 3 with model/wealdamp.sv in Icarus through benches/model.py):
1. SR alone, as above: -31, -30, -30, -20 %.
2. SR read 20 to 60 ns into a 60 ns pulse of half the step, and VREC, the output volts the first stage still slews once its overdrive ends, set to the pulse's continuation less the model's own: -6, -26, -13, +11 %.
3. The model step's own 0.125 V for 150 ns, SR read 60 to 140 ns after the edge, VREC as in 2: 11.6, 2.0, 7.9 and 1.9 % (the model early at tt, ss_cold and ss_hot, late at ff_hot). Kept: benches/model_slew.sp, VREC in model/wealdamp.sv.
