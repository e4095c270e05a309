# 2026-12-25 ota: pair current moved with the input common mode
Seen: operating points at tt with the pins at VCM - 0.2 V, VCM and VCM + 0.5 V: the pair carried 62, 63 and 66 uA a side, and the output common mode moved by 15 mV.
Cause: the plain nfet tail at L = 1 (and still at L = 2) changes its current with VDS through DIBL, and the CM loop has to absorb every change of pair current with a fixed CMC gain (error ~ nUT x misfit / CMC current).
Fix: tail 944/4 with its reference 59/4, and the CMC devices at 30 uA (6x the cmfb_amp diode) instead of 20; the pair now moves 52 to 56 uA at ss_cold over the input range (run: tran with icm_shift at every corner).
