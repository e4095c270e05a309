# 2026-12-26 bias layout: RS in pieces ran every output 9 % low
Seen: the first cut of layout/bias.tcl drew RS (res_high_po 1.41/61) as five straight 12.2 um pieces in series with a dummy piece at each end (one kit resistor, nx 7), and RA, RAN (0.35/80) as eight 10 um pieces each. LVS matched (series resistors merge), but bias_alone on the extracted leaf read IBN 8.61 uA at tt against 9.44 on the schematic, and 6.21 against 6.91 uA at ss_cold (`signoff sim signoff/bias.toml bias_alone`, with and without --schematic).
Cause: the kit's res_high_po models add their contact resistance once an instance (rcon 254.77 ohm for 1p41, 589.99 for 0p35, besides the body's rsheet x l), and Magic extracts each piece as an instance: four more pieces put about 1 kohm (7 %) on RS's 14 kohm, and the constant-gm current goes as 1/RS^2 or so. RA and RAN each gained 4.1 kohm (+4.6 %) the same way.
Fix: each resistor is one straight bar, as in the schematic, turned to lie along x: RS as one 61 um bar between two dummy bars tied to VSS (nx 3), RA and RAN as one 80 um bar each (nx 2). Extracted IBN 9.43 uA at tt (schematic 9.44) and 6.80 at ss_cold (6.91); the 1.6 % left at ss_cold is the model, not the drawing: the schematic's XMN2 as one W 20 nf 4 instance reads 1.1 % above the same device as four W 5 instances, which is how Magic extracts the drawn fingers (scratch runs of the ss_cold deck with the instance split by hand).
