# 2026-12-26 model: the wake-up's form, and unknown pins before the control block's reset
Seen, twice while the model gained PD and the gain pins:
1. A first form of the wake-up held the whole model (outputs at VSS) for one dead time after PD's fall and then let the loop and the common mode settle. It cannot fit tt. Cause: at tt the transistors' common mode is within 25 mV of VCM 1.09 us after the fall, while their differential output reaches 0.1 % at 1.35 us: it slews at about 0.72 us as the bias comes up and then creeps its last 0.8 mV in as the common mode overshoots (one-cycle run of benches/model_wake.sp at tt). A dead time fitted to the differential output (1.18 us) already lies past the transistors' common-mode figure. Fix: the common mode's error decays from the fall with its own TCM, and the loop alone has the dead time TWAKE; the bench fits each to its own figure (benches/model.py, wake_fit).
2. The control block's bench holds its reset with no clock for 50 ns, and its flops' outputs are x until the first clock: a model that stopped on any unknown pin from the first step would stop there. Fix: an x holds the model powered down until every pin has been 0 or 1 at a step, and stops the run after that; an unconnected pin (z) stops it at once (tests/cases/model_pins.sv, cases 1, 3 and 5).
