# 2026-12-26 gain_drv, pd_drv: the pins from VDDD drew current on VDD at a supply split, and VDDD off woke the part
Seen: the two leaves as they were (plain inverters on VDD), alone at ff, 85 C with VDD at 1.98 V: 20.4 uA with S1 at 1.62 V (PD low) and 13.5 uA with PD at 1.62 V, against 0.80 and 0.58 uA with the same pins at 1.98 V (operating points of the two leaves alone, a deck outside signoff); PD low with VDDD off is PD's awake level (the plan's review D3; G1, PD1 and PD2 in doc/design_review.rst).
Cause: a pin at VDDD's level drove pfet gates whose sources sit on VDD: 0.36 V of VSG on the first stages' W 6, L 0.15 pfets, 5.6 uA each at ff, 85 C; and nothing told a pin that was low because VDDD was off from one that was low on purpose.
Fix: the control block gives each pin with its complement (PDB, S1B to S8B, inverters on the same flop); gain_drv and pd_drv shift each pair with a cross-coupled stage on VDD whose pins drive nfet gates only, and pd_drv's fail-safe, two L = 2 pfets in series gated by PD and PDB, pulls its latch into power-down when both are low (2 to 12 pA of leak when one pin is high at the split, where an L = 0.15 pfet leaks 0.3 uA). `signoff sim signoff/wealdamp.toml pd_supply supply wake gain_step --corner tt,ss_cold,ss_hot,ff_hot --out build/signoff/wealdamp.pins` (tt, ss_cold, ss_hot, ff_hot): power-down on VDD with VDDD 1.62 V and VDD 1.98 V 0.0041, 0.0007, 0.0094 and 0.530 uA, the reverse 0.0019, 0.0005, 0.0055 and 0.258 uA; the pin buffers' strap awake at gain 4 0.0033, 0.0001, 0.0087 and 0.487 uA, the reverse 0.0015, 0.0001, 0.0049 and 0.241 uA; VDDD at 0 V from the start 0.0027, 0.0004, 0.0056 and 0.532 uA, VDDD lost while awake 0.0027, 0.0004, 0.0054 and 0.530 uA, the outputs within 0.2 uV of VSS in both. Wake-up and the gain changes read what the tree without the shifters read (wake at ss_cold 2.834 us both, gain_step at tt within 0.7 ns).
