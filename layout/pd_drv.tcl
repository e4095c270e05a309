# pd_drv layout: the power-down pin's level shifter and buffer of wealdamp (leaves/pd_drv.spice).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/pd_drv.gds`; writes pd_drv.gds in the current folder.
#
# Floorplan (um, y up): one band, a row of pfets in an n-tap ring (VDD, the block's own strap)
# over a row of nfets in a p-tap ring (VSS), every device one finger; left to right:
#   the shifter     nfets  XME XMA | XMB   (XMA and XMB, the input pair, side by side)
#                   pfets      XMD | XMC   (the latch pair, side by side, on the same axis)
#   the fail-safe   pfets  XMF XMG, L 2, joined strip to strip (FS)
#   the inverters   XMI1P over XMI1N (PDN), XMO1P over XMO1N (PDX)
# Wires: every source/drain strip and gate goes straight on metal1 to its net's metal2 track
# (draw.tcl, band): the nfets' strips down, the pfets' strips up, both rows' gates into the
# channel between the rings; a net in more than one channel rises on a metal3 column at the
# right.
# Ports: PD and PDB at the left edge on metal2, PDN and PDX at the right edge on metal2, VDD
# and VSS at the top edge on metal2 from their metal3 straps (VDD to the n-tap ring's top
# side, VSS to the p-tap ring's bottom side).

set cell pd_drv
# start from an empty cell, whatever an earlier run left in this folder
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---- drawing helpers (coordinates in um)
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] buffer_band.tcl]

set xl 0.6    ;# the rings' left side (contact centre)
set xr 19.8   ;# their right side
set xe [expr {$xr + 0.6}] ;# the right edge
set xvss 1.4
set xvdd 2.2

# ---- the devices: {name dev W L x left-strip right-strip gate}
set nfets {
    {mxe nfet_01v8 0.42 0.15 3.6 VSS PDL PDH}
    {mxa nfet_01v8 1 0.15 4.8 PDL VSS PD}
    {mxb nfet_01v8 1 0.15 6.0 VSS PDH PDB}
    {mxi1n nfet_01v8 2 0.15 13.6 VSS PDN PDH}
    {mxo1n nfet_01v8 1 0.15 14.8 VSS PDX PDN}
}
set pfets {
    {mxd pfet_01v8 1 0.5 4.65 VDD PDL PDH}
    {mxc pfet_01v8 1 0.5 6.15 PDH VDD PDL}
    {mxf pfet_01v8 0.42 2 8.4 VDD *FS PD}
    {mxg pfet_01v8 0.42 2 11.4 *FS PDH PDB}
    {mxi1p pfet_01v8 4 0.15 13.6 VDD PDN PDH}
    {mxo1p pfet_01v8 2 0.15 14.8 VDD PDX PDN}
}
# gate tracks: PDH above PD (XMD over XMA), PDL above PDB (XMC over XMB)
set b [band 0 $xl $xr 0.6 [dict create nfets $nfets pfets $pfets \
    ntracks {PDL PDH PDN PDX} gtracks {PD PDB PDN PDH PDL} ptracks {PDL PDH PDN PDX}]]
property FIXED_BBOX {}

# ---- columns: each net from its strips' tracks to its gates' track
column 16.2 {0:n:PDL 0:g:PDL 0:p:PDL}
column 17.0 {0:n:PDH 0:g:PDH 0:p:PDH}
column 17.8 {0:n:PDN 0:g:PDN 0:p:PDN}
column 18.6 {0:n:PDX 0:p:PDX}

# ---- the pins' ends: PD and PDB at the left edge, PDN and PDX at the right edge
track_at 0:g:PD 0.13
track_at 0:g:PDB 0.13
track_at 0:g:PDN [expr {$xe - 0.13}]
track_at 0:p:PDX [expr {$xe - 0.13}]
draw_tracks

# ---- supply straps on metal3 up to the top edge: VDD from the n-tap ring's top side, VSS
# from the p-tap ring's bottom side
set ytop [expr {[dict get $b ynt] + 1.4}]
set yst [expr {$ytop - 0.4}]
foreach {net x side} [list VDD $xvdd ynt VSS $xvss y0] {
    set y [dict get $b $side]
    v1 $x $y
    v2 $x $y
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$yst + 0.19}]
    v2 $x $yst
    rect m2 [expr {$x - 0.14}] $yst [expr {$x + 0.14}] $ytop
}

# ---- labels: the ports at the edges, in the subcircuit's order
pin VDD m2 [expr {$xvdd - 0.14}] [expr {$ytop - 0.2}] [expr {$xvdd + 0.14}] $ytop 1
pin VSS m2 [expr {$xvss - 0.14}] [expr {$ytop - 0.2}] [expr {$xvss + 0.14}] $ytop 1
foreach {net key side} {PD 0:g:PD l PDB 0:g:PDB l PDN 0:g:PDN r PDX 0:p:PDX r} {
    set y [dict get $trk_y $key]
    if {$side eq "l"} {
        pin $net m2 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}] 1
    } else {
        pin $net m2 [expr {$xe - 0.3}] [expr {$y - 0.1}] $xe [expr {$y + 0.1}] 1
    }
}

drc on
select top cell
puts "pd_drv: size [lmap v [box size] {magic::i2u $v}]"
# Magic checks each generated device by itself as well: the kit's one-finger L 0.15
# devices carry a gate pad of 0.067 um2 of metal1 (met1.6 asks 0.083), which this cell's
# metal1 run from the pad covers. The count is taken on a flat copy of the cell, which is
# then dropped; the GDS keeps the devices as cells.
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc check
drc catchup
puts "pd_drv: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "pd_drv: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
load $cell
cellname delete ${cell}_flat
save $cell
gds write $cell.gds
quit -noprompt
