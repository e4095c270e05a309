# ota layout: lone metal3 squares in the via stacks of the gate wires

Cause: VIN's metal4 run between the pair's rows ends in via stacks (metal2 to metal4)
whose metal3 was only the via's 0.38 um square: 6 met3.6 errors (minimum area 0.24 um2).

Fix: each stack draws metal3 0.5 um on from the via, away from the channel's tracks
(v14 and the stack at VIN's run in layout/ota.tcl); the pair's rising strips use the
same stack.
