# 2026-12-25 ota layout: the power-down pulls moved the pair's rows apart
Seen: with the references' two pulls placed among the vcasp and ntref devices of their row, `make layout` gave channel 4 (between the pair's rows) 7 tracks instead of 6, and the rows' gate bars 11.82 um apart instead of 11.02 (`ota: pair gates`). With the pulls of asa/gsa and o1a/VOP in the cascode row, channel 4 got 9 tracks (13.42 um).
Cause: a net's metal4 column stands on its leftmost pin that is clear of the other columns, and its track in each channel reaches that column. The centre row is packed about x = 0, so two items added inside it moved the vcasp devices 4.75 um left; vcasp's track in channel 4 then overlapped asa's and took a track of its own. An item at a side row's outer end likewise becomes its nets' leftmost pin and drags their columns and tracks outwards.
Fix: the ndref/ntref pull at the left end of the references' row and the pdref/vcasp pull at its right end, so that the row's other items stay in place; the pulls of asa/gsa and o1a/VOP at the outer end of the row of nfets that feed the mirrors (at the sink row's outer end they made that row the widest and the cell 252.0 um wide instead of 236.65). Channel 4 keeps 6 tracks and the bars 11.02 um (make layout; make placement passes). After any change to the item lists, compare `ota: channel 4` and `ota: pair gates` in build/layout/ota.log.
