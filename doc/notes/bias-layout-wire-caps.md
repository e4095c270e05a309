# 2026-12-26 bias layout: LVS refused the schematic's wire-load capacitors
Seen: `signoff run signoff/bias.toml --only lvs` on the first drawn bias: "the schematic holds ideal elements, which can't be drawn: C1, C2, C3".
Cause: leaves/bias.spice carried the estimated wire loads on its outputs (50 fF each on IBN, IBP and IBC) as ideal capacitors, which no layout can match.
Fix: the three capacitors leave the leaf, as the plan's layout section asks of a drawn leaf (L9); LVS then matched (47 devices, 7 ports). The wires between bias and the blocks that it feeds are to stand in spice/wealdamp.spice with the other wire estimates; until they do, the circuit's rows simulate bias without them (50 fF on each output; IBN also carries boost's 2 pF MIM, in its own leaf). At ss_cold on the schematic, with and without them (XCA in two units both times): bias_sw_step ibn_overshoot_pct 0.36569 and 0.6187 (its deck loads the leaf with single diodes, so it will not see wire estimates placed in spice/wealdamp.spice); wake t_wake_us at gain 4, 2.6152 and 2.6066 (`signoff sim signoff/wealdamp.toml bias_sw_step --corner ss_cold`; the wake deck of `signoff sim signoff/wealdamp.toml wake --corner ss_cold` rerun by ngspice with the capacitors taken out of its bias, then benches/wake.py).
