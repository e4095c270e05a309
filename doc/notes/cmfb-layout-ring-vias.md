# cmfb_amp layout: tap-ring corners, and a stale cell hiding the fix
Seen: Magic reported 10 errors (mcon.2 spacing, mcon.1 width, met1.1 width), all at the corners of the two tap rings. After the fix, the next run reported the same 10 errors.
Cause: the kit's guard-ring routine (sky130::guard_ring), with viagb/viagl/viagr/viagt at 100, runs each side's mcon row up to the corner contact, so two rows meet at each corner. The second run still failed because `load cmfb_amp -force` read the cmfb_amp.mag that the first run had saved in the same folder, and the script drew over the old cell.
Fix: the rings' mcon rows are at 90 % of the side (viagX 90), which leaves the corners clear; the script deletes cmfb_amp.mag before it loads the cell. Magic reports 0 errors (make build/layout/cmfb_amp.gds).
