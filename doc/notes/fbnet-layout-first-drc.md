# 2026-12-26 fbnet layout: errors of the first Magic DRC runs
Seen: the first runs of layout/fbnet.tcl (Magic's count on the flat copy) listed, one cause at a time:
- psd.10b, nsd.10b and licon.7 (tap area and contact overlap) on side P's two tap rings of the gate row;
- met3.2, on both sides, between TG8's path-end riser (2 um wide) and the via stack of its pfet's gate beside it (a gate of 2 fingers, 1.28 um of strips);
- met3.2 in a notch 0.23 um wide between gain 4's path-end riser and the via stack on its own path's head;
- capm.11 (metal3 near a MIM) at the via3 landings 1.2 um above the lead capacitors' bottom plates;
- met5.2 between the two metal5 joiners of VOP and VON at the right edge (1 um apart);
- met2.2 in a 0.1 um notch between VON's metal2 drop to the bottom plates and the via stack of its gain-1 feed.

Cause: the kit's guard-ring routine draws from its centre with the given width, and side P, drawn as side N with x -> -x, handed it its corners in reverse order (a negative width); the other five are spacings the first cut did not leave: a riser as wide as TG4's strips in a gate of 2 fingers, two shapes of one net left apart, landings too near the plates, joiners and a drop placed without their neighbours' pads.

Fix: the rings' corners sorted; the riser 2 um wide below the pfets and the width of the pfet's strips less 0.3 um within them (0.98 um at TG8); metal3 across the gap from a riser to the stack on its own head; the landings 2 um above the plates; the joiners 7.6 um apart; the drop drawn up to the via stack. Magic's count 0, and `signoff run signoff/fbnet.toml` passes DRC (KLayout and Magic) and LVS.
