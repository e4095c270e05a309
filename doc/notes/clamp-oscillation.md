# 2026-12-25 cmfb_amp: start-up clamp oscillated while engaged, or held too weakly
Seen: input_seq at every corner: while the pins sat at 0 V the outputs' common mode swung 140 to 620 mV peak to peak. With the clamps' gates at VSS the outputs stayed latched at VSS at ss_cold after the pins rose to VCM - 0.2 V (vocm_err_mv 796).
Cause: CLP was a high-impedance node, a second integrator in the common-mode loop once the clamps conducted. A diode on CLP with the clamps at 4x its size removed the oscillation but could not pull the first stage down far enough at ss_cold, and the outputs latched.
Fix: CLP is a diode node (2/2) that takes only the excess of the detector's currents, and the clamps are 12x it; no oscillation while held, and the output common mode returns within 10 mV at every corner (run: input_seq at every corner; the planted fault no_clamp shows the latch).
