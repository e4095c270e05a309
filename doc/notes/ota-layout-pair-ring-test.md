# ota layout: the first pair row lost its ring when its gate contacts moved

Cause: layout/ota.tcl found the pair's rows by `[lindex $it 2 9] == 0 && [lindex $it 2 5]
== 40`, meant as guard 0 and nf 40. The tenth element of the generator's parameters (w l nf
topc botc guard) is botc's value, not guard's. Once row 1 had its gate contacts at its
bottom (botc 1), it no longer matched: no ring was drawn round it, and the gate wiring found
one ring where it needed two (Tcl error, no GDS).

Fix: `ispair` reads nf from the parameters by name; the ring's guard state is never tested
by position.
