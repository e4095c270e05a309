# ota layout: no VSS track for the first pair row's ring tap

Cause: the ring of each pair row has its tap on its lower left corner, dropped to the VSS
track of the channel below. With row 1's strips and dummies rising to the channel above,
the channel below row 1 held no VSS pin and so no VSS track ("key VSS not known").

Fix: the tap stands on the ring's corner towards the row's own channel (the upper corner
for row 1) and goes where the row's other pins go. The rings are on VSSP now, so both taps
are in the dry pass too, which lays out the tracks.
