# 2026-12-26 fbnet: CMRR at gain 8 under its limit in one mismatch sample
Seen: the sign-off run within `.ci/run` on a clean clone of 66d9fa9 (all eight leaves extracted): cmrr_mm_g8 read 55.9 dB at ss_cold, sample 2, against at least 58 dB; the other 99 samples passed, and the same sample read 58.01 dB at tt and 42.02 dB at gain 1 (limit 42). The run of 897706c, whose extracted netlists drew other mismatch per sample, read 59.8 dB worst.
Cause: the limit is the three-sigma figure of the resistors' matching alone (67.7 dB at one sigma, 58.2 at three). The gates add mismatch of their own in series with each path, and at gain 8 the path's gate is one unit (nfet 8/0.15, pfet 24/0.35), the smallest, so its on-resistance's mismatch (about 3 % of the path at ss_cold, the gates' worst) weighs most there.
Fix: none yet; the row stays at 58 dB on signoff/pending. A larger gate-8 unit (its fraction of the path kept), or a limit derived with the gates' mismatch and checked against the samples, is open.
