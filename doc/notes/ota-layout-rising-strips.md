# ota layout: the pair's rising strips met the tail row's drops

Cause: to free the gap between the pair's rows for the gate wires, row 1's source/drain
strips were taken up to the channel above on metal2. That channel also takes the tail
row's drops from above. The tail's strips (pitch 4.29 um) and the pair's (1.29 um) come
within 0.4 um of each other at x = 0, +-12.9, +-17 and +-25.8, and where a rise passes a
drop to a track beyond it Magic found 24 met2.2 spacing errors.

Fix: the pair's rising strips stack via1 to via3 on the strip and go up on metal4 (v14
in layout/ota.tcl); the metal4 column search keeps clear of them, as of the MIMs' stubs.
The dummies and the ring tap, clear of the tail's strips, stay on metal2.
