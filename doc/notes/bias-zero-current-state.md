# 2026-12-26 bias: a zero-current state after a short supply cut at 1.62 V and -40 C
Seen: with every leaf extracted, a 10 us cut of VDD while awake at gain 4 (bench restart, commit 501bbdf) left the driver off at ss_cold and at tt, 1.62 V, -40 C: the differential output never came back within the bench's 40 us from the ramp's start, and the supply drew 6.6 and 7.2 nA at its end. Let go from the state G 0.624 V under VDD, VN 0.296 V, A 0.512 V, SU 0.656 V under VDD (bench zero_state), the circuit stayed there, drawing 2.9 nA (ss_cold) and 3.3 nA (tt, 1.62 V, -40 C). The supply ramp from discharged nodes, which every other bench uses, never reached that state.
Cause: with no current flowing, G, VN, A and B float on leakage. In that state the core's devices carry 3 to 20 pA into nodes of 0.5 to 2 pF, so the core's own loop takes milliseconds to regenerate, and the start-up's sense, a pfet with its source on G (0.62 V under its well, threshold 1.2 V there), saw G - VN of 0.70 V and never set the latch. At 1.62 V and -40 C the running and the floating states differ by the devices' overdrives only, so no sense on node voltages alone holds at every corner.
Attempts, on the bias leaf alone let go from 72 held states of G, VN, B, A and SU a corner (scratch runs; the check is now the bench bias_states):
1. The sense as it was: 28 to 30 states of 72 stayed off at 30 us at 1.62 V, -40 C with ss, tt and ff transistors, 10 to 14 at 1.98 V, -40 C, and 13 at ss, 1.62 V, 27 C.
2. A second sense on B, the core nfet's drain, which falls to VSS while the 4x nfet outpulls its pfet: the state above started, but 14 to 15 states still stayed off at 1.62 V, -40 C, with B high and VN at 0.2 to 0.33 V behind pfets that carried 30 to 100 pA.
3. A floor: a stack of long pfets, gates at VSS, from VDD through a power-down switch into the hold mirror's diode SUH. Through the hold mirror it pulls SU down, and only the release copy of a running core outweighs it, so the latch sets in any state in which the core carries less. With eight W 0.5 L 20 devices (43 to 132 nA) every held state started at every corner (commit dfe3fae), but a review of the change found VDD stepping from 1.98 to 1.62 V in 0.1 us while awake left the core starved: A (2 pF) cannot follow the step, and the weak hold let the latch go at 70 to 110 nA of core current, after which the core crept up as XMNA discharged A (back within 1 % after 27.4 us at ss, 85 C). The same review found dips of VDD below its range (1.0 to 1.1 V for 30 to 60 us, back to 1.62 V in 0.1 us) recovering in about 10 us at ss, and 4.7 us at most with a floor of four devices (its scratch runs).
Fix: the floor as four W 0.5 L 20 pfets in series (XMSF1 to XMSF4, switch XMSFW), 85 to 265 nA into SUH (commit 64152fd). The supply step recovers in 3.1 to 7.9 us at ss, tt and ff, 85 C and -40 C, and at ss, 27 C (scratch runs of the leaf). With the hold mirror's share (0.33 to 0.38 of the floor) the branch draws 114 nA at ss_cold, 206 nA at tt, 320 nA at ff_hot and 365 nA at ff, 1.98 V, -40 C, and the release copy still carries 11 times the hold there; the bias's outputs are unchanged (bias_currents 6.80 to 13.53 uA, as before). The drawn floor is one four-finger device with its inner strips unconnected, beside the switch; bias grows to 87.3 x 100.1 um. Runs at commit 64152fd on the extracted leaves are in the datasheet (section Blocks): the rows restart, zero_state and bias_states and `make bias-states`. VDD dips to 0.6 V for 10 us at 1.62 V, -40 C (ss, tt, ff, gains 1 and 4) and a cut of VDD and VDDD together were run once on the eight-device floor (scratch decks through `signoff sim`): settled 3.1 to 5.0 us after VDD began to return in 1 us, at the end of a 50 us return, and 12.6 to 14.5 us after the cut.
