# ota layout: the pair's gate wires drawn by position hid the planted fault

Cause: the first cut of pairgates wired row 1's outer bars and row 2's centre bar to one
run (VIP) and the others to the second run (VIN), by position. With
tests/faults/pair_swap.patch (row 2 drawn A B B A) the gates still followed the true
pattern, only the drains swapped: layout/centroid.py, which reads the gate nets, passed
the faulted layout (exit 0).

Fix: pairgates reads each bar's net and wires it to that net's run: the near run on
metal2, the far run on metal1 (down to row 2) or metal4 (up to row 1). The swapped layout
now matches its schematic and centroid.py fails it on the spread in x (exit 1).
