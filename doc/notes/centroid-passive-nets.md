# 2026-12-25 layout/centroid.py: the dummies' gate net read as every resistor and MIM node
Seen: `make placement` on the drawn ota printed the end dummies' gate net as VSS together with asa, asb, ndr0 to ndr4, sta, stb and the other resistor nodes, while LVS of signoff/ota.toml matched.
Cause: the script's own connectivity took all poly as wire, resistor bodies included, and joined via3 to metal3 under a MIM's top plate, shorting each MIM's plates; the resistor and capacitor nodes tied to VSS all merged into one net. The pass or fail of the placement check did not depend on it (VIP, VIN and the tail's nets stayed apart).
Fix: poly under the poly-resistor marker (66/13) and via3 over capm (89/44) are not wires any more: the dummies read VSS alone. tests/test_centroid.py has a case with a resistor and a MIM hung on a dummy (tests/cases/centroid_gds.py, variant passives); it fails on the script before the fix.
