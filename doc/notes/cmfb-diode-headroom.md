# 2026-12-25 cmfb_amp: pair in triode at ss_cold
Seen: tran at ss_cold with the pins at VCM + 0.5 V: the outputs' common mode stayed 65 mV above VCM and t_start had no value.
Cause: the cmfb_amp diodes (4/2 at 5 uA) needed 1.39 V of VSG at ss_cold, so CMC sat at 0.23 V, only 0.03 V above the pair's sources, and the error amplifier lost its gain.
Fix: diodes 8/1 (IC ~ 1) and the CMC devices scaled with them; the pair keeps 0.2 V at ss_cold (run: headroom at ss_cold, cmfb_pair_a_margin 0.16 V).
