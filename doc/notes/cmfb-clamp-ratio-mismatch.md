# 2026-12-26 cmfb_amp: latched at VSS at gain 1, ss_cold, in three of 50 mismatch samples
Seen: the first mismatch runs of the gain (bench gain_mm, 50 fixed-seed samples, schematic leaves, operating point from a 10 us supply ramp) at ss_cold: at gain 1, samples 2, 4 and 27 ended with both outputs near VSS (common-mode error -756 to -769 mV), the tail at 3 mV and CLP at 0.69 to 0.71 V, drawing 0.62 mA. A transient start-up from a supply ramp of sample 4 (tran.sp's sources, gain 1) stayed latched the same way to 60 us. Gain 8 and tt started in every sample. (A first form of the bench, with optran set before `reset`, ran newton alone and left sample 7 in the bias's zero-current state: reset clears optran, so the bench now sets it after each reset.)
Cause: the latch of doc/notes/ota-clamp-crossing.md. At gain 1 the summing nodes sit halfway between the pins and the outputs, lower than at any other gain, so with the outputs at VSS the pair's tail has the least room, and the clamps (24x the detector's diode, up to 60 uA) could not pull the first stage down against the top sources in the samples whose mismatch favoured them.
Fix: the detector's diode XMDN at W 1 (was 2), so the clamps are 48x it; the clamps and the ota's layout stay as they are. Runs (schematic leaves): samples 2, 4 and 27 start at W 1 (two of the three at W 1.5); gain_mm at ss_cold, 50 samples, every sample starts; input_seq at the four corners holds the outputs' common mode flat while the pins sit at 0 V (0.43 mV peak to peak at ss_cold, the largest) and ends within 17.4 mV of VCM. The drawn cmfb_amp follows (XMDN W 1, its gate's top edge kept), signoff/cmfb_amp.toml SIGNOFF PASS. The rows gain_error_mm and cmrr_mm at ss_cold hold the case.
