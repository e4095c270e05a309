# ota layout: first Magic DRC errors

Three causes, each met once in the first runs of layout/ota.tcl:
- Two equal kit devices generated at the same spot are refused ("Can't place a cell
  on an exact copy of itself") and leave no instance. Fix: each device is generated
  apart (a place of its own) and moved into place later.
- A via drawn by rounding both of its edges to the 5 nm grid came out 0.315 um wide
  (via3 needs 0.32) where its centre fell between grid points. Fix: round the centre,
  then add the half-widths.
- MIMs: Magic's capm.11 flagged metal3 tracks 0.95 um from a capacitor and the 1 um
  gap between the two sides' units on the axis. Fix: 1 um more between the MIM bands
  and their channels, 3 um between units. The tap contact's local interconnect alone
  was under li.6's area: it is drawn 0.385 um long over the ring.
