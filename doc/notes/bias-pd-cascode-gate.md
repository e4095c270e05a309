# 2026-12-25 bias: the wake-up from power-down took 10.5 us at ss_cold
Seen: wake.t_wake_us 10.47 at ss_cold and 7.76 at tt (gain 4, schematic), against at most 10; the
latch fired at each release, and the core's copies (IBP, IBN's feed) carried 0.05 uA, a twentieth of
their current, for 7 us after it.
Cause: power-down held A, the gate of the core's pfet cascodes, at VDD with the other pfet gates. On
release A came down through the core's own iba into its 2 pF behind 80 kohm; while A sat above its
level the cascodes starved every copy, and the nfet super-Wilson that sinks IBN waited on them.
Fix: A goes to VSS in power-down, where a supply ramp starts it; G at VDD still holds every pfet of
the core off. wake.t_wake_us 2.37 at ss_cold and 1.06 at tt (schematic), 2.60 and 1.34 with the ota
and cmfb_amp extracted.
