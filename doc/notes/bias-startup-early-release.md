# 2026-12-25 bias: start-up let go before the core ran
Seen: scratch tran from a 10 us ramp. With injection into VN from VDD and a VN-gated kill, the core sat at 1 nA 40 us after the ramp at all four corners, with G and A still high. With a G - VN sense releasing the injection, the core crept at 10 nA at 40 us at ss_cold.
Cause: the kill read the core nfet's current, which was the injection itself, so it let go before G and A (1.8 pF and 2 pF) had slewed. A G - VN threshold releases near +0.4 V, but at ss_cold the running core has G - VN = -0.26 V, so the pfets were still off.
Fix: latched start-up. The G - VN sense only sets it; a 1/4 copy of the injection holds SU low through a 4:1 nfet mirror, and a copy of the core's output (XMSR, XMSC) releases it. The core settles within 1 % by 11.0 us at every corner, and the branch then draws under 0.1 nA at ff_hot (run: tran, all four corners).
