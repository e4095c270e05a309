# cmfb_amp layout: the common-mode feedback amplifier of wealdamp (leaves/cmfb_amp.spice).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/cmfb_amp.gds`; writes cmfb_amp.gds in the current folder.
#
# Floorplan (um, y up), centred on the pair's axis x = 0:
#   y 15.4  pfet row, n-well ring to VDD:  XMCP | XMLA XMLB | XMPDB XMPDA
#   y  6.8  lvt pair:                      dummy | XMPA XMPB XMPB XMPA | dummy
#   y  4.6  CLP's pull, left of the pair:  XMPDC
#   y  0    tail and detector:             XMDN | XMCN | XMTD XMT
# The pair and the tail row share one p-tap ring to VSS. The pair is a common-centroid
# quad of 4 um fingers in one diffusion (both centroids on x = 0); the pair's drains
# (CMC, dvcm) run up on metal1 into the diode loads. Power-down pulls (W 1 L 0.5 a
# finger): XMPDB and XMPDA as one two-finger pfet (dvcm VDD CMC, gate PDN) beside the
# loads, XMPDC (VSS CLP, gate PDX) above XMDN.

set cell cmfb_amp
# start from an empty cell, whatever an earlier run left in this folder
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---- drawing helpers (coordinates in um)
source [file join [file dirname [info script]] draw.tcl]

set yt 0.0 ;# tail row
set yp 6.8 ;# pair row
set yq 15.4 ;# load row
set p1 1.29 ;# finger pitch at L = 1

# ---- devices ----
# pair: one 4-finger lvt device, fingers A B B A (XMPA, XMPB, XMPB, XMPA), gates
# contacted below so the drains leave upward; strips CMC tc dvcm tc CMC
place qp nfet_01v8_lvt nmoslvt 0 $yp w 4 l 1 nf 4 topc 0 botc 1
# dummy finger at each row end, gate, source and drain on VSS
place dl nfet_01v8_lvt nmoslvt -3.85 $yp w 4 l 1 nf 1 topc 0 botc 1
place dr nfet_01v8_lvt nmoslvt 3.85 $yp w 4 l 1 nf 1 topc 0 botc 1
# loads XMLA | XMLB side by side on a shared VDD strip (CMC VDD dvcm), each one 8 um
# finger as in the schematic: the ota's CMC devices copy XMLA with 8 um fingers, and
# 4 um fingers moved CMC by 14 mV at tt (doc/notes/cmfb-layout-load-fingers.md)
place ll pfet_01v8 pmos 0 $yq w 8 l 1 nf 2 topc 1 botc 1
# detector XMCP beside XMLB's side of the row, same 8 um finger (strips CLP VDD)
place cp pfet_01v8 pmos -2.625 $yq w 8 l 1 nf 1 topc 1 botc 0
# tail XMTD | XMT as one 2-finger device sharing the VSS strip (IBC VSS tc)
place tl nfet_01v8 nmos 1.5 $yt w 4 l 2 nf 2 topc 1 botc 0
# detector nfets; gate contacts in line with the tail's, sources down to the ring
place cn nfet_01v8 nmos -2.525 [expr {$yt + 0.5}] w 3 l 2 nf 1 topc 1 botc 0
# XMDN W 1, its gate's top edge where W 2 had it, so that the gate pad and CLP's run stay
place dn nfet_01v8 nmos -5.405 [expr {$yt + 1.5}] w 1 l 2 nf 1 topc 1 botc 0
# power-down pulls, gate contacts below: dvcm and CMC to VDD beside XMLB (strips dvcm
# VDD CMC), CLP to VSS between the ring and CLP's wire (strips VSS CLP)
set xpd 3.0
set ypd 16.4
place pd pfet_01v8 pmos $xpd $ypd w 1 l 0.5 nf 2 topc 0 botc 1
set xpc -6.2
set ypc 4.6
place pc nfet_01v8 nmos $xpc $ypc w 1 l 0.5 nf 1 topc 0 botc 1

# ---- tap rings ----
# p-tap ring round pair and tail, metal1 on left, right and bottom sides (VSS)
ring p -7.3 -2.7 5.6 [expr {$yp + 2.6}] viagb 90 viagl 90 viagr 90
# n-tap ring round the pfets, metal1 on left, right and top sides (VDD), in one n-well
ring n -4.2 [expr {$yq - 4.9}] 4.7 [expr {$yq + 5.5}] viagt 90 viagl 90 viagr 90
rect nwell -4.6 [expr {$yq - 5.3}] 5.1 [expr {$yq + 5.9}]

# ---- CMC and dvcm: pair drains up into the diode loads ----
# the pair's two CMC strips joined on metal2 across the row
via -2.58 [expr {$yp + 1.0}]
via 2.58 [expr {$yp + 1.0}]
rect m2 -2.71 [expr {$yp + 0.87}] 2.71 [expr {$yp + 1.13}]
# CMC: strip 0 of the pair to XMLA's strip, dvcm: strip 2 to XMLB's, one jog each at y 10
set yj 10.0
strip -2.58 [expr {$yp + 2.0}] [expr {$yj + 0.115}]
rect m1 -2.695 [expr {$yj - 0.115}] -1.175 [expr {$yj + 0.115}]
strip -1.29 [expr {$yj - 0.115}] [expr {$yq - 4.0}]
strip 0 [expr {$yp + 2.0}] [expr {$yj + 0.115}]
rect m1 -0.115 [expr {$yj - 0.115}] 1.405 [expr {$yj + 0.115}]
strip 1.29 [expr {$yj - 0.115}] [expr {$yq - 4.0}]
# load diodes: each outer strip tied to its finger's gate pads, top and bottom
# (pad rows at 4.205..4.435 um from the row centre)
foreach s {1 -1} {
    set ya [expr {$yq + $s * 4.0}]
    set yb [expr {$yq + $s * 4.435}]
    set yc [expr {$yq + $s * 4.205}]
    foreach x {-1.29 1.29} { strip $x [expr {min($ya,$yb)}] [expr {max($ya,$yb)}] }
    rect m1 -1.405 [expr {min($yb,$yc)}] -0.165 [expr {max($yb,$yc)}]
    rect m1 0.165 [expr {min($yb,$yc)}] 1.405 [expr {max($yb,$yc)}]
}
# dvcm: XMLB's gate to XMCP's gate on metal2 above the row
set yd [expr {$yq + 4.92}]
rect m1 0.515 [expr {$yq + 4.3}] 0.775 [expr {$yd + 0.16}]
via 0.645 $yd
rect m1 -2.755 [expr {$yq + 4.3}] -2.495 [expr {$yd + 0.16}]
via -2.625 $yd
rect m2 -2.755 [expr {$yd - 0.13}] 0.775 [expr {$yd + 0.13}]

# ---- VDD: sources of the loads and XMCP to the ring's sides on metal2 ----
set yv [expr {$yq + 1.0}]
foreach x [list 0 -1.98 -4.2 $xpd 4.7] { via $x $yv }
rect m2 -4.33 [expr {$yv - 0.13}] 4.83 [expr {$yv + 0.13}]

# ---- power-down pulls ----
# dvcm strip up to the dvcm link, CMC strip up and over on metal2 to XMLA's strip
set xdv [expr {$xpd - 0.79}]
set xcm [expr {$xpd + 0.79}]
set ycm [expr {$yq + 3.6}]
strip $xdv [expr {$ypd + 0.4}] [expr {$yd + 0.16}]
via $xdv $yd
rect m2 0.645 [expr {$yd - 0.13}] [expr {$xdv + 0.13}] [expr {$yd + 0.13}]
strip $xcm [expr {$ypd + 0.4}] [expr {$ycm + 0.16}]
via $xcm $ycm
via -1.29 $ycm
rect m2 -1.42 [expr {$ycm - 0.13}] [expr {$xcm + 0.13}] [expr {$ycm + 0.13}]
# PDN: a bar over both gate contacts, its via in the middle
set ypn [expr {$ypd - 0.82}]
rect m1 [expr {$xpd - 0.595}] [expr {$ypn - 0.115}] [expr {$xpd + 0.595}] [expr {$ypn + 0.115}]
via $xpd $ypn h
# CLP's pull: VSS strip to the ring's left side, CLP strip to CLP's wire, PDX on its gate contact
rect m1 -7.3 [expr {$ypc + 0.15}] [expr {$xpc - 0.395}] [expr {$ypc + 0.45}]
rect m1 [expr {$xpc + 0.395}] [expr {$ypc + 0.15}] -5.3 [expr {$ypc + 0.45}]
set ypx [expr {$ypc - 0.78}]
via $xpc $ypx h

# ---- CLP: XMCP's drain, down the left side to XMDN (diode) and XMCN ----
strip -3.27 [expr {$yj - 0.115}] [expr {$yq - 4.0}]
rect m1 -5.45 [expr {$yj - 0.115}] -3.155 [expr {$yj + 0.115}]
rect m1 -5.45 [expr {$yt + 2.2}] -5.15 [expr {$yj + 0.115}]
# XMDN drain strip (right) up to its gate pad; to XMCN's drain strip (left)
strip -4.26 [expr {$yt + 2.0}] [expr {$yt + 2.39}]
rect m1 -4.425 [expr {$yt + 2.16}] -4.26 [expr {$yt + 2.39}]
rect m1 -4.375 [expr {$yt + 1.1}] -3.555 [expr {$yt + 1.5}]

# ---- IBC: XMTD diode, gates of XMTD, XMT, XMCN ----
strip -0.79 [expr {$yt + 2.0}] [expr {$yt + 2.39}]
rect m1 -0.79 [expr {$yt + 2.16}] -0.6 [expr {$yt + 2.39}]
set yi [expr {$yt + 2.275}]
foreach x {-2.525 0.355 2.645} { via $x $yi h }
rect m2 -2.685 [expr {$yi - 0.13}] 2.805 [expr {$yi + 0.13}]

# ---- VSS: tail and detector sources down to the ring's bottom side ----
strip 1.5 -2.7 [expr {$yt - 2.0}]
strip -1.38 -2.7 [expr {$yt - 1.0}]
strip -6.55 -2.7 [expr {$yt + 1.2}]
# dummies: strips and gate tied on metal1, local interconnect out to the ring's sides
foreach {cx xr} {-3.85 -7.3 3.85 5.6} {
    foreach k {0 1} { strip [sx $cx 1 $p1 $k] [expr {$yp - 2.39}] [expr {$yp - 2.0}] }
    rect m1 [expr {$cx - 0.76}] [expr {$yp - 2.39}] [expr {$cx + 0.76}] [expr {$yp - 2.16}]
    set xo [sx $cx 1 $p1 [expr {$cx < 0 ? 0 : 1}]]
    rect li [expr {min($xo,$xr)}] [expr {$yp - 0.15}] [expr {max($xo,$xr)}] [expr {$yp + 0.15}]
}

# ---- VCMS, VCM: the pair's gates (fingers 1 and 4 to VCMS, 2 and 3 to VCM) ----
set ys [expr {$yp - 2.9}]
set ym [expr {$yp - 3.5}]
foreach {x y} [list -1.935 $ys 1.935 $ys -0.645 $ym 0.645 $ym] {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$yp - 2.2}]
    via $x $y
}
rect m2 -2.065 [expr {$ys - 0.13}] 2.065 [expr {$ys + 0.13}]
rect m2 -0.775 [expr {$ym - 0.13}] 0.775 [expr {$ym + 0.13}]

# ---- tc: the pair's sources to XMT's drain, round the right-hand side on metal2 ----
set yc [expr {$yp - 1.0}]
via -1.29 $yc
via 1.29 $yc
via 3.79 $yt
rect m2 -1.42 [expr {$yc - 0.13}] 5.13 [expr {$yc + 0.13}]
rect m2 4.87 [expr {$yt - 0.13}] 5.13 [expr {$yc + 0.13}]
rect m2 3.66 [expr {$yt - 0.13}] 5.13 [expr {$yt + 0.13}]

# ---- labels: ports and the inner nets tc and dvcm ----
pin VDD m1 -1.0 [expr {$yq + 5.45}] 1.0 [expr {$yq + 5.55}] 1
pin VSS m1 -1.0 -2.75 1.0 -2.65 1
pin VCMS m2 -1.0 [expr {$ys - 0.1}] 1.0 [expr {$ys + 0.1}] 1
pin VCM m2 -0.5 [expr {$ym - 0.1}] 0.5 [expr {$ym + 0.1}] 1
pin CMC m2 -1.0 [expr {$yp + 0.9}] 1.0 [expr {$yp + 1.1}] 1
pin CLP m1 -5.4 4.0 -5.2 6.0 1
pin IBC m2 -1.5 [expr {$yi - 0.1}] -0.5 [expr {$yi + 0.1}] 1
pin PDN m2 [expr {$xpd - 0.1}] [expr {$ypn - 0.1}] [expr {$xpd + 0.1}] [expr {$ypn + 0.1}] 1
pin PDX m2 [expr {$xpc - 0.1}] [expr {$ypx - 0.1}] [expr {$xpc + 0.1}] [expr {$ypx + 0.1}] 1
pin tc m2 4.9 2.0 5.1 4.0
pin dvcm m2 -2.0 [expr {$yd - 0.1}] 0.0 [expr {$yd + 0.1}]

# the kit's ring routine sets the cell's FIXED_BBOX to the last ring drawn
property FIXED_BBOX {}

drc on
select top cell
puts "cmfb_amp: size [lmap v [box size] {magic::i2u $v}]"
drc check
drc catchup
puts "cmfb_amp: magic drc count [drc listall count total]"
save $cell
gds write $cell.gds
quit -noprompt
