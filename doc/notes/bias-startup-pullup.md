# 2026-12-25 bias: long pfet pull-up for the start-up did not fit
Seen: single-device sweeps. A pfet_01v8 W 0.42 L 20 with its gate at VN (0.45 V) carries 330 nA at ff_hot, 1.98 V; eight in series still carry 39 nA. The same device needs more than 1.6 V of VSG for 1 nA at ss_cold and ss_hot.
Cause: an always-on pull-up sees the whole 1.98 V at ff_hot, while narrow pfets have the highest threshold at slow corners, so no size meets both under 1 % of the core current.
Fix: no always-on element. The start-up is set from G - VN, held by a copy of its own injection, and released by a copy of the core's output (see bias-startup-early-release).
