# 2026-12-26 fbnet layout: feeds at three quarters of their limit
Seen: the first complete layout/fbnet.tcl printed 3.15 ohm from VOP to the gain-1 path's first half unit and 3.05 ohm from the gain-8 path's end to its gate, against 4.14 ohm (0.1 % of a 4.14 kohm unit); DRC and LVS were clean.
Cause: every head reached its feed, bus or jog by a metal1 stub the head's width (2.81 um) for up to 23 um past the join tracks and the buses (0.125 ohm/sq: about 1 ohm a stub), the risers from the jogs to the small gates were no wider than a 2-finger pfet (0.98 um), and the feeds below the array were 4 um of metal4 for up to 95 um.
Fix: past the join tracks each stub turns onto metal3 of the same width (0.047 ohm/sq) through a via stack 2.8 um tall; the risers are 2 um wide up to the pfets; the feed tracks and the metal5 joiners at the right edge are 5 um wide. Worst now 2.54 ohm (VOP to gain 1 of side P, 61 % of the limit); every printed feed and jumper is listed by `make build/layout/fbnet.gds` in build/layout/fbnet.log.
Cross-check (not part of sign-off, which extracts capacitance only): Magic's own resistance extraction (`parasitics = "rc"` in a scratch copy of signoff/fbnet.toml, `signoff extract`) gives 6.27, 6.85 and 6.66 to 7.53 ohm from INP, INN and VOP to their first half units' terminals, of which 5.2 ohm is the head itself: a test cell of one half unit with a label on its head's metal1 reads 5.22 ohm, a part of the head that the kit's res_high_po model holds in its own head term (rhead) (two half units joined across the channel, through metal2 and two via1 areas, or crosswise read 10.63, 10.86 and 10.68 ohm). Less that, 1.07, 1.65 and 1.46 to 2.33 ohm against the script's 1.12, 1.69 and 1.51 to 2.54. Within the whole cell Magic's reduction of the two-head nets (the joins) reads 5.8 to 27 ohm with no such pattern, and was not used.
