# boost layout: the output drive legs of wealdamp at gains 1 and 2 (leaves/boost.spice).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/boost.gds`; writes boost.gds in the current folder.
#
# Floorplan (um, y up):
#   device band, left to right over the MIMs' right half:
#     p-tap ring to VSS:  XMAG2 XMAG1 XMBG            (nfets W 1 L 0.15, gates up)
#     n-tap ring to VDD:  XMBH XMAH1 XMAH2 | the legs (pfets; the legs W 6 L 0.5 a
#                         finger, one row of ten fingers, gates down)
#   MIM band: XCIB1 XCIB2 (22.4 um squares), IBN on the top plates, VDD on the bottom
#
# Matching: the legs of both sides share one diffusion, drains at its ends, sources
# between; finger by finger (side, leg), left to right:
#     P b | N a | N b | P a | P b | N b | N b | P a | P b | N a
# (P: VOP, N: VON; a: gate ga, XMAP/XMAN, two fingers a side; b: gate gb, XMBP/XMBN,
# three). The a legs are a common-centroid quad (N P P N about the row's centre); the
# b legs alternate, their centroids a third of a finger apart. Each finger is 6 um
# wide as in the schematic (its W/nf).
#
# Wires: every source/drain strip and gate contact goes straight up or down on metal1
# to its net's metal2 line: ga, gb and IBN below the devices (a channel shared by both
# rings), S1N and S2N above the small devices, VOP and VON above the legs; the legs'
# sources rise to the n-tap ring's top side, the small pfets' sources drop to its
# bottom side. Ports: S1N, S2N and IBN on metal2 at the left edge, VOP and VON on metal2
# at the right edge, VDD on the n-tap ring's top side and VSS on a metal1 strap from
# the p-tap ring, both at the top edge. The MIMs' top plates reach the IBN line on
# metal4 and a via stack clear of the plates; their bottom plates join on a metal2
# line under them that rises at the right edge to the n-tap ring.

set cell boost
# start from an empty cell, whatever an earlier run left in this folder
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---- drawing helpers (coordinates in um)
source [file join [file dirname [info script]] draw.tcl]

# ---- the MIM band: XCIB1 and XCIB2 side by side, 3 um apart, centred on y = 0
set cw 24.26 ;# one unit's metal3 (bottom plate) width; its height is 22.8
set mgap 3.0
set xc1 [expr {$cw / 2.0}]
set xc2 [expr {$xc1 + $cw + $mgap}]
foreach {name xc} [list c1 $xc1 c2 $xc2] {
    set m [gen $name cap_mim_m3_1 {w 22.4 l 22.4}]
    lassign [dict get $m m3] a b c d
    put $m [expr {$xc - ($a + $c) / 2.0}] [expr {-($b + $d) / 2.0}]
}
set ytp 11.005 ;# top plate (metal4) edge from the unit's centre
set ybp 11.4   ;# bottom plate (metal3) edge
set xvd [expr {$cw / 2.0 - 0.86}] ;# bottom plate's via2 column, in the plate's right margin

# ---- the device band
set pl 0.79                      ;# the legs' finger pitch (L 0.5 + 0.29)
set yl [expr {$ybp + 2.7 + 6.5}] ;# the legs' gate centre
set ys [expr {$yl - 2.5}]        ;# the small devices' gate centre
# metal2 lines
set yga [expr {$yl - 4.1}]
set ygb [expr {$yl - 4.8}]
set yib [expr {$yl - 5.5}]
set ys1 [expr {$ys + 1.6}]
set ys2 [expr {$ys + 2.3}]
set yop [expr {$yl + 3.7}]
set yon [expr {$yl + 4.4}]
# rings' contact centres
set yrb [expr {$yl - 6.3}]
set ynt [expr {$yl + 5.2}]
set ypt [expr {$ys2 + 0.8}]
set xnr [expr {$xc2 + $xvd}]            ;# n-tap ring's right side, over the VDD column
set xl [expr {$xnr - 1.2 - 4.095}]       ;# the legs' centre
set xsp [expr {$xl - 4.095 - 1.5 - 0.365}] ;# rightmost small pfet
set xnl [expr {$xsp - 3.2 - 0.365 - 1.2}] ;# n-tap ring's left side
set xpr [expr {$xnl - 2.5}]             ;# p-tap ring's right side
set xsn [expr {$xpr - 1.2 - 0.365}]     ;# rightmost small nfet
set xpl [expr {$xsn - 3.2 - 0.365 - 1.2}] ;# p-tap ring's left side

# the legs: strips and finger gates left to right
place legs pfet_01v8 pmos $xl $yl w 6 l 0.5 nf 10 topc 0 botc 1
set lstrips {VOP VDD VON VDD VOP VDD VON VDD VOP VDD VON}
set lgates {gb ga gb ga gb gb gb ga gb ga}
# the small devices: {name dev gate-layer x strips(left right) gate}
set small [list \
    [list mag2 nfet_01v8 nmos [expr {$xsn - 3.2}] {IBN ga} S2N] \
    [list mag1 nfet_01v8 nmos [expr {$xsn - 1.6}] {ga IBN} S1N] \
    [list mbg  nfet_01v8 nmos $xsn {IBN gb} S1N] \
    [list mbh  pfet_01v8 pmos [expr {$xsp - 3.2}] {gb VDD} S1N] \
    [list mah1 pfet_01v8 pmos [expr {$xsp - 1.6}] {VDD gah} S1N] \
    [list mah2 pfet_01v8 pmos $xsp {gah ga} S2N]]
foreach d $small {
    lassign $d name dev gl x
    place $name $dev $gl $x $ys w 1 l 0.15 nf 1 topc 1 botc 0
}

# ---- tap rings: metal1 on all four sides (90 %, so that the corners stay clear)
ring p $xpl $yrb $xpr $ypt viagl 90 viagr 90 viagt 90 viagb 90
ring n $xnl $yrb $xnr $ynt viagl 90 viagr 90 viagt 90 viagb 90
rect nwell [expr {$xnl - 0.4}] [expr {$yrb - 0.4}] [expr {$xnr + 0.4}] [expr {$ynt + 0.4}]

# ---- wires
# a pin's metal1 run from y0 to its line at y1, with via1 there
proc drop {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
    v1 $x $y1
}
set lineys [dict create ga $yga gb $ygb IBN $yib S1N $ys1 S2N $ys2 VOP $yop VON $yon]
set xs [dict create]
proc reach {net x} { dict lappend ::xs $net $x }

# the legs: drains up to VOP and VON, sources up to the ring's top side; gates down
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xl + ($k - 5) * $pl}]
    set net [lindex $lstrips $k]
    if {$net eq "VDD"} {
        rect m1 [expr {$x - 0.115}] [expr {$yl + 2.9}] [expr {$x + 0.115}] $ynt
    } else {
        drop $x [expr {$yl + 2.9}] [dict get $lineys $net]
        reach $net $x
    }
}
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$xl + ($j - 4.5) * $pl}]
    set net [lindex $lgates $j]
    drop $x [expr {$yl - 3.32}] [dict get $lineys $net]
    reach $net $x
}
# the small devices: strips down, gates up
foreach d $small {
    lassign $d name dev gl x strips g
    foreach net $strips dx {-0.24 0.24} {
        set xx [expr {$x + $dx}]
        if {$net eq "VDD"} {
            rect m1 [expr {$xx - 0.115}] $yrb [expr {$xx + 0.115}] [expr {$ys - 0.4}]
        } elseif {$net ne "gah"} {
            drop $xx [expr {$ys - 0.4}] [dict get $lineys $net]
            reach $net $xx
        }
    }
    set yp [expr {$dev eq "nfet_01v8" ? $ys + 0.775 : $ys + 0.82}]
    drop $x $yp [dict get $lineys $g]
    reach $g $x
}
# gah: XMAH1's right strip to XMAH2's left strip, just below them
set ygh [expr {$ys - 0.85}]
rect m1 [expr {$xsp - 1.6 + 0.24 - 0.115}] [expr {$ygh - 0.115}] [expr {$xsp - 0.24 + 0.115}] [expr {$ygh + 0.115}]
foreach x [list [expr {$xsp - 1.6 + 0.24}] [expr {$xsp - 0.24}]] {
    rect m1 [expr {$x - 0.115}] [expr {$ygh - 0.115}] [expr {$x + 0.115}] [expr {$ys - 0.4}]
}

# ---- IBN: each MIM's top plate on metal4 up past its bottom plate, a via stack to
# metal2, and a metal2 drop from the IBN line
set yi [expr {$ybp + 1.4}]
foreach xc [list $xc1 $xc2] {
    set x [expr {$xc - 6.0}]
    rect m4 [expr {$x - 0.19}] [expr {$ytp - 0.5}] [expr {$x + 0.19}] [expr {$yi + 0.19}]
    v3 $x $yi
    v2 $x $yi
    rect m3 [expr {$x - 0.19}] [expr {$yi - 0.19}] [expr {$x + 0.19}] [expr {$yi + 0.5}]
    rect m2 [expr {$x - 0.14}] $yi [expr {$x + 0.14}] $yib
    v1 $x $yib
    reach IBN $x
}
# the port ends: IBN, S1N and S2N at the left edge, VOP and VON at the right edge
set xle 0.0
set xre [expr {$xc2 + $cw / 2.0}]
foreach net {IBN S1N S2N} { reach $net $xle }
foreach net {VOP VON} { reach $net $xre }
# the lines
dict for {net xl0} $xs {
    set y [dict get $lineys $net]
    set a [tcl::mathfunc::min {*}$xl0]; set z [tcl::mathfunc::max {*}$xl0]
    rect m2 [expr {$a - 0.13}] [expr {$y - 0.14}] [expr {$z + 0.13}] [expr {$y + 0.14}]
}

# ---- VDD: the bottom plates' via2 columns, joined under the plates on metal2, rising at
# the right edge to the n-tap ring's bottom side
foreach xc [list $xc1 $xc2] {
    set x [expr {$xc + $xvd}]
    foreach y {-9.0 -4.5 0.0 4.5 9.0} { v2 $x $y }
    rect m2 [expr {$x - 0.14}] -9.0 [expr {$x + 0.14}] 9.0
    # metal3 over the column, so that no via's own pad stands alone (met3.6)
    rect m3 [expr {$x - 0.19}] -9.19 [expr {$x + 0.19}] 9.19
}
rect m2 [expr {$xc1 + $xvd - 0.14}] -0.14 [expr {$xc2 + $xvd + 0.14}] 0.14
set xv [expr {$xc2 + $xvd - 1.5}]
rect m2 [expr {$xv - 0.14}] 0.0 [expr {$xv + 0.14}] $yrb
rect m2 [expr {$xv - 0.14}] -0.14 [expr {$xc2 + $xvd}] 0.14
v1 $xv $yrb

# ---- VSS: a metal1 strap from the p-tap ring's top side to the top edge
set xg [expr {($xpl + $xpr) / 2.0}]
rect m1 [expr {$xg - 0.3}] $ypt [expr {$xg + 0.3}] [expr {$ynt + 0.085}]

# ---- labels: ports at the edges, the legs' gates on their lines
set yt [expr {$ynt + 0.085}]
pin VDD m1 [expr {$xl - 0.5}] [expr {$ynt - 0.05}] [expr {$xl + 0.5}] [expr {$ynt + 0.05}] 1
pin VSS m1 [expr {$xg - 0.2}] [expr {$yt - 0.3}] [expr {$xg + 0.2}] $yt 1
foreach net {IBN S1N S2N} {
    set y [dict get $lineys $net]
    pin $net m2 $xle [expr {$y - 0.1}] [expr {$xle + 0.3}] [expr {$y + 0.1}] 1
}
foreach net {VOP VON} {
    set y [dict get $lineys $net]
    pin $net m2 [expr {$xre - 0.3}] [expr {$y - 0.1}] $xre [expr {$y + 0.1}] 1
}
foreach net {ga gb} {
    set y [dict get $lineys $net]
    pin $net m2 [expr {$xl - 0.5}] [expr {$y - 0.1}] [expr {$xl - 0.3}] [expr {$y + 0.1}]
}

# the kit's ring routine sets the cell's FIXED_BBOX to the last ring drawn
property FIXED_BBOX {}

drc on
select top cell
puts "boost: size [lmap v [box size] {magic::i2u $v}]"
# Magic checks each generated device by itself as well: the kit's one-finger L 0.15
# devices carry a gate pad of 0.067 um2 of metal1 (met1.6 asks 0.083), which this cell's
# metal1 drop to the pad covers. The count is taken on a flat copy of the cell, which
# is then dropped; the GDS keeps the devices as cells.
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc check
drc catchup
puts "boost: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "boost: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
load $cell
cellname delete ${cell}_flat
save $cell
gds write $cell.gds
quit -noprompt
