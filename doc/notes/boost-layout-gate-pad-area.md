# boost layout: Magic counted 6 errors in the small switches' own cells
Seen: the first full build of layout/boost.tcl printed `boost: magic drc count 6`, with nothing
listed for the cell itself; `drc listall count` gave 3 errors in each of the two generated
one-finger devices (nfet_01v8 and pfet_01v8, W 1 L 0.15), all met1.6. The kit's KLayout deck and
Magic's full rules in `signoff run signoff/boost.toml --only drc,lvs,pex` passed the same GDS.
Cause: `drc listall count total` also counts each generated device checked by itself. A
one-finger L 0.15 device's gate contact carries 0.29 x 0.23 um of metal1 (0.067 um2; met1.6 asks
0.083 um2), which is short of the area only until boost's own metal1 drop from the pad to the
S1N or S2N line covers it. The ota's and cmfb_amp's devices have larger pads, so their scripts
never met this.
Fix: layout/boost.tcl takes the count on a flat copy of the cell (`flatten boost_flat`), which it
drops before saving; the GDS keeps the devices as cells. It prints 0 (make
build/layout/boost.gds).
