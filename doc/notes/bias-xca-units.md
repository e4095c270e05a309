# 2026-12-26 bias: XCA was larger than the kit's MIM generator draws
Seen: the plan's review (D5): XCA, A's 2 pF lead-lag capacitor, was one 32 x 32 um cap_mim_m3_1, and the kit's generator clamps a side at 30 um without an error, so the drawn capacitor would have been 1.82 pF against the 2.07 pF that the schematic simulated.
Cause: the schematic was sized before the layout; nothing in simulation limits a MIM's side.
Fix: XCA1 and XCA2, two 22.6 um units (2.08 pF at tt), in leaves/bias.spice and layout/bias.tcl. At ss_cold on the schematic, before and after: bias_sw_step sw_overshoot_pct 0.36569 and 0.36569 (ibp_overshoot_pct 5.97e-5 and 5.96e-5); wake t_wake_us 2.6182 and 2.6152 at gain 4, at most 2.6475 and 2.6442 at gains 1 and 8, 2.6567 and 2.6536 with the pins at VCM - 0.2 V and + 0.5 V (`signoff sim signoff/wealdamp.toml bias_sw_step --corner ss_cold`, and `wake`, on copies of the tree that differed only in XCA). One 30 um unit, what the generator would have drawn of the old XCA, gave the same bias_sw_step figures (0.3657 %).
