# ota layout: folded resistors extracted at the wrong length

Cause: the first cut drew each resistor of the ota as one kit PCell with several
segments (`nx`, `snake 1`), e.g. the sinks' 28.3 um source resistor as four 7.075 um
segments. Magic extracted these with lengths that do not add up to the segments:
0p69, 2 x 6.95 -> l = 14.89 (13.9 drawn); 4 x 7.075 -> 29.34 (28.3); 10 x 10.6 ->
105.31 (106); 1p41, 2 x 4.35 -> 8.97 (8.7); 0p35, 2 x 10.75 -> 17.47 (21.5). Most are
outside LVS's 1 %.

Fix: every resistor is drawn as straight single-segment pieces in series (rchain in
layout/ota.tcl), at most 10.75 um long so that each fits a device row: XRDR1..5 as ten
10.6 um pieces (two a schematic unit, so ndr1..ndr4 keep their places), XRDP1..3 as six 7.075 um, XRKTA/B two 10.75, XRTAS/B two 6.95,
XRSAS/B three 9.435, XRZA/B one 8.7. LVS merges series resistors, so the schematic
keeps its own split; `signoff extract signoff/ota.toml ota` matches.
