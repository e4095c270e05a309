# 2026-12-25 ota: input noise at 100 kHz over the limit
Seen: noise at tt read 21.3 nV/rtHz on the first cut and 21.6 at ss_hot after the mirrors were fixed, against 20.
Cause: the top sources' input sinks and their IbA and IbG sinks (their noise reaches the output x2) each took 4 to 5 % of the total, next to the pair's 15 % and the resistors' 55 %.
Fix: resistor-degenerated references for the top sources' and sinks' input currents, IbA and IbG cut to 2.75 uA, and the pair at 80 uA a side in 400/1. noise_100k is 19.9 nV/rtHz at ss_hot, 16.8 at tt (run: noise at every corner); the margin is small, see the datasheet.
