# boost layout: the MIMs' via2 pads stood alone on metal3
Seen: a first cut of layout/boost.tcl joined each MIM's bottom plate (metal3) to the VDD line
through five via2s in the plate's right margin. Magic, with the subcells expanded, listed 30
met3.6 errors (area under 0.24 um2) at those vias; the script's own count did not show them.
Cause: each via2's metal3 pad (0.38 um square, 0.144 um2) lies over the generated MIM's plate,
but Magic judged the pads drawn in boost apart from the plate inside the MIM's cell.
Fix: boost draws one metal3 strip over the whole via column (0.38 x 18.4 um, on the plate, same
net). Magic's count with the subcells expanded, and on the flat copy the script now checks,
is 0.
