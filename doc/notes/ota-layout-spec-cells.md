# ota layout: the row on the ota alone failed with the other blocks as cells

Cause: signoff/ota.toml first listed bias, cmfb_amp, cm_sense and fbnet as cells
(with and without `layout = ""`) so that benches/ota_alone.sp could use them. signoff
then failed the row: "bias, cmfb_amp, cm_sense, fbnet has no layout yet; met on the
schematic".

Fix: the configuration's only cell is the ota; the bench includes the other blocks'
schematic netlists from build/xschem/*.sub.spice (`make netlist`), as
benches/cmfb_amp_gain.sp does with the bias leaf. The row then runs on the extracted
ota at every corner.
