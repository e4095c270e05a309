# 2026-12-25 ota: degenerated references starved their feeds at 1.62 V
Seen: headroom at ss_cold: the pfet reference's feed had -12 mV over VDSsat and the sinks ran 10 uA instead of 15; at ss_hot the top sources' pfet feed ran 10 % below its twin. The output common-mode error spread from -22 mV (ss_cold, pins at VCM - 0.2 V) to +29 mV (ss_hot, VCM + 0.5 V).
Cause: 0.45 V and 0.75 V of resistor degeneration on top of a diode's VGS or VSG left too little for the device that feeds each reference at 1.62 V, worse with the high resistor corner at 85 C.
Fix: 0.2 V on the pfet reference and 0.5 V on the nfet reference (less noise reduction, 2.5x instead of 3x); feeds keep 0.04 V and 0.38 V over VDSsat at ss_cold, and the error stays within -10 to +14 mV over corners and input range (runs: headroom at ss_cold, tran at every corner).
