# fbnet layout: the feedback network of wealdamp (leaves/fbnet.spice): the input resistors,
# the gain paths 1, 2, 4 and 8 with their transmission gates and lead capacitors.
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/fbnet.gds`; writes fbnet.gds in the current folder.
#
# Floorplan (um, y up): side P (INP, VOP, VIN) at x < 0, side N (INN, VON, VIP) its
# mirror image about the axis x = 0; from the top edge down:
#   pins        S1N..S8P, VDD, VSS, VIN, VIP on metal3 over ten metal2 gate lines
#   gate row    each side's five transmission gates side by side, nfets (w 8, L 0.15,
#               p-tap ring) over pfets (w 12, L 0.35, n-well and n-tap ring), from the
#               outer end TG8 TG4 TG2 TGM TG1 (TGM the matching switch); 1 2 4 8 8 nfet
#               and 2 4 8 16 16 pfet fingers, the switch units of the leaf
#   jog band    a metal4 jog from each path's end (and Rin's) to its gate
#   buses       VOP and VON on metal4 to the first units of gains 2, 4 and 8
#   array       two rows of 34 res_high_po W 2.85 L 16.92 half units in a p-tap ring
#   feeds       INP, INN and the gain-1 path's VOP, VON on metal4 tracks
#   lead caps   a metal4 routing band, then C2 C4 C8 and C1b C1a (from the axis) in two
#               rows, top plates (the paths' ends) from above, bottom plates (VOP, VON)
#               on metal2 under them
# INP and INN reach the left edge, VOP and VON the right edge (joined down it on metal5
# to the gain-1 path's feeds below the array).
#
# The array: column c (0 at the outer end, 15 next to the axis) of a side holds two
# half units, one a row; D are the dummies (all heads on the p-tap ring, VSS):
#     D  8 4 8 8 4 8 2 X X 2 8 4 8 8 4 8 | 8 4 8 8 4 8 2 X X 2 8 4 8 8 4 8  D
#        side P, c = 0 .. 15             | side N, c = 15 .. 0
# A column of gain G is one unit, its halves joined across the channel between the
# rows; each path's units chain in column order from the axis, joined alternately
# below and above the array, so that both its ends are above (VOP at the column nearest
# the axis). The two X columns hold Rin and the gain-1 path crosswise: Rin from the
# lower half of the second X column (INP, below) to the upper half of the first (rip,
# above), the gain-1 path from the lower half of the first (VOP, below) to the upper
# half of the second (f1, above). Every group of a side is symmetric about the middle
# of that side's columns (c = 7.5) and of the two rows, so that Rin and the four paths
# of a side share one centroid; side N is side P mirrored about x = 0. make placement
# reads this back from the GDS (layout/centroid.py --check fbnet).
#
# Wires: every head reaches its join, feed or jog by a stub the width of the head
# (metal1, then metal3 past the joins' tracks); joins of neighbouring columns are
# metal1 across the heads, the others metal2 tracks; the feeds, buses and jogs metal4,
# 4 to 5 um wide; the summing node metal2 along both transistor rows and metal4 over
# them. The script prints each feed's and jumper's resistance from the drawn widths,
# lengths and via cuts (the kit's sheet and via resistances, sky130A.tech; via cuts
# counted at the worst grid alignment) and fails, writing no GDS, when one is over
# 0.1 % of a unit.

set cell fbnet
# start from an empty cell, whatever an earlier run left in this folder
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---- drawing helpers (coordinates in um)
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- resistance of drawn wires
# sheet resistance (ohm/sq) and via resistance (ohm a cut) of the kit, as in its Magic
# technology file; a via's cut size, spacing and metal border as Magic writes its cuts
set rsh {li 12.8 m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029}
set rvia {via1 4.5 via2 3.41 via3 3.41 via4 0.38}
set cut {via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}}
set vmet {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
# the unit: two half units of L 16.92 at 2.07 kohm (leaves/fbnet.spice); the limit 0.1 % of it
set runit 4140.0
set rlimit [expr {0.001 * $runit}]
# cuts along a side of a via area, one fewer than fit when the area sits worst on the grid
proc ncut {via a} {
    lassign [dict get $::cut $via] s sp b
    expr {max(1, int(floor(($a - 2.0 * $b - $s) / ($s + $sp) + 1e-9)))}
}
# a wire's resistance: length along the current over its width
proc wr {layer len wid} { expr {[dict get $::rsh $layer] * abs($len) / $wid} }
# a via area wx by wy with both its metals; returns its resistance
proc varea {via x y wx wy} {
    lassign [dict get $::vmet $via] ma mb
    set e [expr {$via eq "via4" ? 0.2 : 0.09}]
    sq $ma $x $y [expr {$wx / 2.0 + $e}] [expr {$wy / 2.0 + $e}]
    sq $mb $x $y [expr {$wx / 2.0 + $e}] [expr {$wy / 2.0 + $e}]
    sq $via $x $y [expr {$wx / 2.0}] [expr {$wy / 2.0}]
    expr {[dict get $::rvia $via] / ([ncut $via $wx] * [ncut $via $wy])}
}
# a stack of via areas from metal a to metal b (1..5); returns its resistance
proc stack {x y wx wy a b} {
    set r 0.0
    for {set k $a} {$k < $b} {incr k} {
        set via [lindex {- via1 via2 via3 via4} $k]
        set r [expr {$r + [varea $via $x $y $wx $wy]}]
    }
    return $r
}
# horizontal and vertical wires: centre line, width; return their resistance
proc hline {layer x0 x1 y w} { rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]; wr $layer [expr {$x1 - $x0}] $w }
proc vline {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1; wr $layer [expr {$y1 - $y0}] $w }
set feeds {}
set jumpers {}
# a head's stub: metal1 the head's width from the head (y0) to y1, a via stack to metal3
# there, metal3 of the same width on to y2; returns its resistance
proc turn {x y0 y1 y2} {
    set w [expr {2 * $::hw}]
    set r [vline m1 $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $w]
    set r [expr {$r + [stack $x $y1 [expr {$w - 0.2}] 2.8 1 3]}]
    expr {$r + [vline m3 $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $w]}
}
proc feed {name r} { dict set ::feeds $name $r }
proc jumper {name r} { dict set ::jumpers $name $r }

# ---------------------------------------------------------------- the array
set p 3.33          ;# column pitch: the kit generator's own for res_high_po_2p85 arrays
set lh 16.92        ;# a half unit's length (leaves/fbnet.spice)
set yr0 11.48       ;# row centres at +-yr0: 2 um between the heads' metal1 across the channel
set hin 8.435       ;# a head's metal1 from hin to hout about the half unit's centre,
set hout 10.48      ;# 2.81 um wide (the kit's 2p85 head)
set hw 1.405
set order {8 4 8 8 4 8 2 X X 2 8 4 8 8 4 8}
set ncol [llength $order]
set sides {P -1 N 1}
# x of column c of side s (s = -1 for P, +1 for N); the dummies stand at c = -1
proc cx {s c} { expr {$s * ($::ncol - 0.5 - $c) * $::p} }
# a side's nets
proc net {s n} {
    set P {IN INP OUT VOP SUM VIN R rip}
    set N {IN INN OUT VON SUM VIP R rin}
    set d [expr {$s < 0 ? $P : $N}]
    if {[dict exists $d $n]} { return [dict get $d $n] }
    return "${n}[expr {$s < 0 ? "p" : "n"}]"
}

# the half units, each centred at (cx, +-yr0)
foreach {side s} $sides {
    for {set c -1} {$c < $ncol} {incr c} {
        foreach r {0 1} {
            set m [gen r${side}${r}_[expr {$c + 1}] res_high_po_2p85 [list w 2.85 l $lh nx 1 guard 0]]
            lassign [dict get $m xpc] a b c2 d
            put $m [expr {[cx $s $c] - ($a + $c2) / 2.0}] [expr {($r ? -$yr0 : $yr0) - ($b + $d) / 2.0}]
        }
    }
}
# heads: row 0 top (T) and bottom (C, on the channel); row 1 top (C) and bottom (B)
set yT [expr {$yr0 + ($hin + $hout) / 2.0}]
set yB [expr {-$yT}]

# ---- p-tap ring to VSS round the array, contact centres 0.565 um beyond the pieces
set xr [expr {($ncol + 1) * $p - 0.5 * $p + 1.425 + 0.565}]
set yr [expr {$yr0 + 10.54 + 0.565}]
ring p -$xr -$yr $xr $yr viagl 90 viagr 90
property FIXED_BBOX {}

# ---- the columns' units: halves joined across the channel (metal1 the width of a head)
set xa [lsearch $order X]
set xb [lsearch -start [expr {$xa + 1}] $order X]
foreach {side s} $sides {
    for {set c 0} {$c < $ncol} {incr c} {
        if {$c == $xa || $c == $xb} continue
        set x [cx $s $c]
        rect m1 [expr {$x - $hw}] [expr {-$yr0 + $hin}] [expr {$x + $hw}] [expr {$yr0 - $hin}]
        if {$c == 0 && $s < 0} {
            jumper "a column's halves (channel)" [wr m1 [expr {2 * $yr0 - $hin - $hout}] [expr {2 * $hw}]]
        }
    }
    # the X columns: Rin on metal1 from the upper half of xa to the lower half of xb,
    # the gain-1 path on metal2 from the upper half of xb to the lower half of xa
    set x0 [cx $s $xa]; set x1 [cx $s $xb]
    set yc [expr {$yr0 - $hout}]                ;# the heads' metal1 edge on the channel
    set yv [expr {$yr0 - ($hin + $hout) / 2.0}] ;# a channel head's middle
    set wz 1.4                                  ;# the crossing's width, mid-channel
    rect m1 [expr {$x0 - $hw}] [expr {$wz / 2.0}] [expr {$x0 + $hw}] [expr {$yc + 0.5}]
    rect m1 [expr {$x1 - $hw}] [expr {-$yc - 0.5}] [expr {$x1 + $hw}] [expr {-$wz / 2.0}]
    set r [hline m1 [expr {min($x0, $x1) - $hw}] [expr {max($x0, $x1) + $hw}] 0 $wz]
    set rl [wr m1 [expr {$yv - $wz / 2.0}] [expr {2 * $hw}]]
    jumper "Rin $side halves (channel, crossing)" [expr {2 * $rl + $r}]
    set rv1 [varea via1 $x1 $yv 2.61 1.845]
    set rv2 [varea via1 $x0 -$yv 2.61 1.845]
    rect m2 [expr {$x1 - $hw}] [expr {-$wz / 2.0}] [expr {$x1 + $hw}] $yv
    rect m2 [expr {$x0 - $hw}] -$yv [expr {$x0 + $hw}] [expr {$wz / 2.0}]
    set r [hline m2 [expr {min($x0, $x1) - $hw}] [expr {max($x0, $x1) + $hw}] 0 $wz]
    set rl [wr m2 [expr {$yv - $wz / 2.0}] [expr {2 * $hw}]]
    jumper "G1 $side halves (channel, crossing)" [expr {$rv1 + $rv2 + 2 * $rl + $r}]
}

# ---- dummies: all four heads to the ring's sides on metal1
foreach {side s} $sides {
    set x [cx $s -1]
    set xe [expr {$s * $xr}]
    foreach y [list $yT [expr {$yr0 - ($hin + $hout) / 2.0}] [expr {-$yr0 + ($hin + $hout) / 2.0}] $yB] {
        rect m1 [expr {min($x, $xe) - $hw}] [expr {$y - 1.0}] [expr {max($x, $xe) + $hw}] [expr {$y + 1.0}]
    }
}

# ---- the paths' chains: units of gain G in column order from the axis; the join from
# the k-th unit to the next is below the array for k even, above for k odd
set joins {}       ;# {side s G a b where}
set ends {}        ;# {side s net c}: a path's or Rin's end on a head above (T) or below (B)
foreach {side s} $sides {
    foreach g {2 4 8} {
        set cols [lsort -integer -decreasing [lsearch -all $order $g]]
        if {[llength $cols] != $g} { error "fbnet: gain $g has [llength $cols] columns in the order, not $g" }
        for {set k 0} {$k < $g - 1} {incr k} {
            lappend joins [list $side $s $g [lindex $cols $k] [lindex $cols [expr {$k + 1}]] [expr {$k % 2 ? "T" : "B"}]]
        }
        lappend ends [list $side $s [net $s OUT] [lindex $cols 0] T G$g] [list $side $s [net $s f$g] [lindex $cols end] T G$g]
    }
    lappend ends [list $side $s [net $s IN] $xb B Rin] [list $side $s [net $s R] $xa T Rin]
    lappend ends [list $side $s [net $s OUT] $xa B G1] [list $side $s [net $s f1] $xb T G1]
}

# joins of neighbouring columns: metal1 across the two heads; the others: metal2 tracks,
# each join on the first track that it shares with no join overlapping it
set wt 2.0          ;# track width
set tp 2.6          ;# track pitch
set tracks {T {} B {}}
set jt {}
foreach j $joins {
    lassign $j side s g a b where
    if {abs($a - $b) == 1} { lappend jt [list {*}$j -1]; continue }
    set lo [expr {min($a, $b)}]; set hi [expr {max($a, $b)}]
    set used [dict get $tracks $where]
    set k 0
    while {1} {
        set free 1
        foreach u $used {
            lassign $u kk ss l h
            if {$kk == $k && $ss == $s && !($hi < $l || $lo > $h)} { set free 0; break }
        }
        if {$free} break
        incr k
    }
    dict lappend tracks $where [list $k $s $lo $hi]
    lappend jt [list {*}$j $k]
}
set ntT 0; set ntB 0
foreach j $jt {
    set k [lindex $j end]
    if {[lindex $j 5] eq "T"} { set ntT [expr {max($ntT, $k + 1)}] } else { set ntB [expr {max($ntB, $k + 1)}] }
}
# track k's centre above (T) or below (B) the array
proc ytrack {where k} {
    set y [expr {$::yr + 1.0 + $::wt / 2.0 + $k * $::tp}]
    expr {$where eq "T" ? $y : -$y}
}
foreach j $jt {
    lassign $j side s g a b where k
    set x0 [cx $s $a]; set x1 [cx $s $b]
    set yh [expr {$where eq "T" ? $yT : $yB}]
    set name "G$g $side columns $a-$b ([expr {$where eq "T" ? "above" : "below"}])"
    if {$k < 0} {
        hline m1 [expr {min($x0, $x1) - $hw}] [expr {max($x0, $x1) + $hw}] $yh [expr {$hout - $hin}]
        jumper $name [wr m1 $p [expr {$hout - $hin}]]
        continue
    }
    set yt [ytrack $where $k]
    set r 0.0
    foreach x [list $x0 $x1] {
        set r [expr {$r + [vline m1 $x [expr {min($yh, $yt)}] [expr {max($yh, $yt)}] [expr {2 * $hw}]]}]
        set r [expr {$r + [varea via1 $x $yt [expr {2 * $hw - 0.2}] [expr {$wt - 0.2}]]}]
    }
    set r [expr {$r + [hline m2 [expr {min($x0, $x1) - $hw}] [expr {max($x0, $x1) + $hw}] $yt $wt]}]
    jumper $name $r
}

# ---------------------------------------------------------------- above the array
# VOP and VON buses (metal4) to the first units of gains 2, 4 and 8, then the jog band
set wb 4.0
set ytb [expr {[ytrack T [expr {max($ntT, 1) - 1}]] + $wt / 2.0}]
set ybus(P) [expr {$ytb + 1.0 + $wb / 2.0}]
set ybus(N) [expr {$ybus(P) + $wb + 0.8}]
# jog tracks, lowest first: f8 f4 f2 f1 rip
set wj 2.0
set jognets {f8 f4 f2 f1 R}
set yj0 [expr {$ybus(N) + $wb / 2.0 + 1.0 + $wj / 2.0}]
for {set k 0} {$k < 5} {incr k} { set yjog([lindex $jognets $k]) [expr {$yj0 + $k * 2.6}] }
set yjtop [expr {$yjog(R) + $wj / 2.0}]

# the gate row: transmission gates {name nfet-fingers pfet-fingers end-net gate-n gate-p}
set tgs {{TG8 1 2 f8 S8N S8P} {TG4 2 4 f4 S4N S4P} {TG2 4 8 f2 S2N S2P} {TGM 8 16 R VDD VSS} {TG1 8 16 f1 S1N S1P}}
set pn 0.48         ;# finger pitch, nfet L 0.15
set pp 0.64         ;# finger pitch, pfet L 0.35
# each gate's x (distance from the axis): over its path's end where the row allows, packed
# towards the axis, at least umin from it (room for the summing node's riser)
set umin 6.0
set prev 1e9
foreach t $tgs {
    lassign $t name nn np en
    set wtg [expr {$np * $pp + 0.29 + 1.6}]
    foreach e $ends { if {[lindex $e 0] eq "P" && [lindex $e 2] eq [net -1 $en]} { set want [expr {-[cx -1 [lindex $e 3]]}] } }
    set u [expr {min($want, $prev - 1.0 - $wtg / 2.0)}]
    set tgu($name) $u
    set tgw($name) $wtg
    set prev [expr {$u - $wtg / 2.0}]
}
if {$prev < $umin} { foreach t $tgs { set tgu([lindex $t 0]) [expr {$tgu([lindex $t 0]) + $umin - $prev}] } }
foreach t $tgs { puts "fbnet: [lindex $t 0] at x = -+[format %.2f $tgu([lindex $t 0])], [format %.2f $tgw([lindex $t 0])] wide" }

# ---- the paths' ends and first units above the array: stubs to their via stacks
foreach e $ends {
    lassign $e side s n c where grp
    if {$where ne "T"} continue
    set x [cx $s $c]
    if {$n eq [net $s OUT]} { set y $ybus($side); set wy $wb } else {
        foreach jn $jognets { if {$n eq [net $s $jn]} { set y $yjog($jn) } }
        set wy $wj
    }
    if {$n eq [net $s OUT]} {
        set rs [vline m1 $x $yT $y [expr {2 * $hw}]]
        set rv [stack $x $y [expr {2 * $hw - 0.2}] [expr {$wy - 0.2}] 1 4]
    } else {
        # past the joins' tracks onto metal3, under the buses to the jog
        set rs [turn $x $yT [expr {$ytb + 2.4}] $y]
        set rv [varea via3 $x $y [expr {2 * $hw - 0.2}] [expr {$wy - 0.2}]]
    }
    set top([expr {$n eq [net $s OUT] ? "$n/$grp" : $n}]) [list $x $y [expr {$rs + $rv}]]
}
# the buses: from the axis side's first unit to the right edge (set below)
# the jogs: from the path's end to its gate's x and to its lead capacitor's stub
foreach {side s} $sides {
    foreach t $tgs {
        lassign $t name nn np en
        set n [net $s $en]
        lassign $top($n) x y r0
        set xg [expr {$s * $tgu($name)}]
        set jog($n) [list $x $xg]
    }
}

# ---------------------------------------------------------------- the gate row
set yp [expr {$yjtop + 1.0 + 7.4 + 0.5}]   ;# pfet gates' centre line
set yn [expr {$yp + 14.0}]                 ;# nfet gates' centre line
# metal2 lines across each row: the summing node's above, the path end's below
set lnv [list [expr {$yn + 0.35}] [expr {$yn + 3.35}]]
set lnf [list [expr {$yn - 3.35}] [expr {$yn - 0.35}]]
set lpv [list [expr {$yp + 0.45}] [expr {$yp + 5.45}]]
set lpf [list [expr {$yp - 5.45}] [expr {$yp - 0.45}]]
set ylines [expr {$yn + 5.2 + 1.4}]        ;# the first gate line
set glines {VSS VDD S8P S4P S2P S1P S8N S4N S2N S1N}
set k 0
foreach g $glines { set yg($g) [expr {$ylines + $k * 1.2}]; incr k }
set ytop [expr {$yg(S1N) + 2.0}]
set gx {}          ;# x of every line's drops and risers, for its extent
proc gl {g x} { dict lappend ::gx $g $x }
set m3x {}         ;# x of every metal3 riser in the gate row, kept clear by the pins' risers

foreach {side s} $sides {
    set sum [net $s SUM]
    set xo [expr {$s * ($tgu(TG8) + $tgw(TG8) / 2.0)}]   ;# the row's outer end
    set xv [expr {$s * ($tgu(TG1) - $tgw(TG1) / 2.0 - 1.6)}] ;# the summing node's riser
    foreach t $tgs {
        lassign $t name nn np en gn gp
        set n [net $s $en]
        set xc [expr {$s * $tgu($name)}]
        place ${name}n$side nfet_01v8_lvt nmoslvt $xc $yn w 8 l 0.15 nf $nn topc 1 botc 0
        place ${name}p$side pfet_01v8_lvt pmoslvt $xc $yp w 12 l 0.35 nf $np topc 1 botc 0
        # strips: even ones the summing node, odd ones the path's end
        foreach {nf pitch lv lf h} [list $nn $pn $lnv $lnf 4.0 $np $pp $lpv $lpf 6.0] {
            set yc [expr {$pitch == $pn ? $yn : $yp}]
            for {set k 0} {$k <= $nf} {incr k} {
                set x [sx $xc $nf $pitch $k]
                lassign [expr {$k % 2 ? $lf : $lv}] y0 y1
                for {set y [expr {$y0 + 0.3}]} {$y < $y1 - 0.2} {set y [expr {$y + 0.7}]} { v1 $x $y }
            }
            # the path end's metal2 under the row's odd strips
            lassign $lf y0 y1
            rect m2 [expr {[sx $xc $nf $pitch 0] - 0.13}] $y0 [expr {[sx $xc $nf $pitch $nf] + 0.13}] $y1
        }
        # nfet gates: metal1 bars over the upper and lower gate contacts, joined at the
        # gate's outer end, where the bar rises on metal1 to its line
        set xe [expr {[sx $xc $nn $pn [expr {$s > 0 ? $nn : 0}]] + $s * 0.4}]
        set x0 [expr {[sx $xc $nn $pn 0] + 0.24 - 0.145}]
        set x1 [expr {[sx $xc $nn $pn $nn] - 0.24 + 0.145}]
        rect m1 [expr {min($x0, $xe) - 0.115}] [expr {$yn + 4.16}] [expr {max($x1, $xe) + 0.115}] [expr {$yn + 4.39}]
        if {$nn > 1} {
            rect m1 [expr {min($x0, $xe) - 0.115}] [expr {$yn - 4.39}] [expr {max($x1, $xe) + 0.115}] [expr {$yn - 4.16}]
        }
        rect m1 [expr {$xe - 0.115}] [expr {$yn - ($nn > 1 ? 4.39 : -4.16)}] [expr {$xe + 0.115}] [expr {$yg($gn) + 0.13}]
        v1 $xe $yg($gn)
        gl $gn $xe
        # pfet gates: a metal1 bar over the contacts, a via stack at the outer end and a
        # metal3 riser over the nfets to the line
        set xe [expr {[sx $xc $np $pp [expr {$s > 0 ? $np : 0}]] + $s * 0.57}]
        set x0 [expr {[sx $xc $np $pp 0] + 0.32 - 0.155}]
        set x1 [expr {[sx $xc $np $pp $np] - 0.32 + 0.155}]
        set ypg [expr {$yp + 6.32}]
        rect m1 [expr {min($x0, $xe) - 0.16}] [expr {$yp + 6.205}] [expr {max($x1, $xe) + 0.16}] [expr {$yp + 6.435}]
        v1 $xe $ypg x
        v2 $xe $ypg
        rect m3 [expr {$xe - 0.19}] [expr {$ypg - 0.19}] [expr {$xe + 0.19}] [expr {$yg($gp) + 0.19}]
        v2 $xe $yg($gp)
        gl $gp $xe
        lappend m3x $xe
        # the path's end: its jog's via3 at the gate's centre and a metal3 riser to the
        # pfet's and the nfet's lines, via2 at each
        lassign $jog($n) xj xg
        set yj $yjog($en)
        set r [hline m4 [expr {min($xj, $xg) - 1.3}] [expr {max($xj, $xg) + 1.3}] $yj $wj]
        set r [expr {$r + [varea via3 $xg $yj 2.0 [expr {$wj - 0.2}]]}]
        # a riser next to the stack on its path's head: metal3 across the gap between them
        if {abs($xg - $xj) < $hw + 1.0 + 0.6} {
            rect m3 $xj [expr {$yj - $wj / 2.0}] $xg [expr {$yj + $wj / 2.0}]
        }
        # the riser within the pfet's strips, clear of its gate's via at the outer end
        set wf [expr {min(2.0, $np * $pp - 0.3)}]
        set ym [expr {([lindex $lpf 0] + [lindex $lpf 1]) / 2.0}]
        set r [expr {$r + [vline m3 $xg $yj [expr {$yp - 6.5}] 2.0]}]
        set r [expr {$r + [vline m3 $xg [expr {$yp - 6.5}] $ym $wf]}]
        set r [expr {$r + [varea via2 $xg $ym [expr {$wf - 0.2}] [expr {[lindex $lpf 1] - [lindex $lpf 0] - 0.3}]]}]
        vline m3 $xg $ym [lindex $lnf 1] $wf
        varea via2 $xg [expr {([lindex $lnf 0] + [lindex $lnf 1]) / 2.0}] [expr {$wf - 0.2}] 2.7
        lassign $top($n) x y rs
        feed "[expr {$en eq "R" ? "Rin" : "G[string range $en 1 end]"}] $side end ($n) to $name" [expr {$rs + $r}]
    }
    # the summing node's metal2 lines along the row, to the riser inside the rings, and a
    # metal4 line over the nfets' one, joined to it by via stacks between the gates
    foreach l [list $lnv $lpv] {
        lassign $l y0 y1
        rect m2 [expr {min($xo, $xv) - 0.3}] $y0 [expr {max($xo, $xv) + 0.3}] $y1
        varea via2 $xv [expr {($y0 + $y1) / 2.0}] 1.2 [expr {$y1 - $y0 - 0.3}]
    }
    lassign $lnv y0 y1
    set yvm [expr {($y0 + $y1) / 2.0}]
    hline m4 [expr {min($xo, $xv) - 0.3}] [expr {max($xo, $xv) + 0.3}] $yvm [expr {$y1 - $y0}]
    set rst [stack $xv $yvm 1.2 [expr {$y1 - $y0 - 0.3}] 2 4]
    foreach a [lrange $tgs 0 end-1] b [lrange $tgs 1 end] {
        set u [expr {($tgu([lindex $a 0]) - $tgw([lindex $a 0]) / 2.0 + $tgu([lindex $b 0]) + $tgw([lindex $b 0]) / 2.0) / 2.0}]
        stack [expr {$s * $u}] $yvm 0.5 [expr {$y1 - $y0 - 0.3}] 2 4
    }
    rect m3 [expr {$xv - 0.7}] [lindex $lpv 0] [expr {$xv + 0.7}] $ytop
    pin $sum m3 [expr {$xv - 0.5}] [expr {$ytop - 0.4}] [expr {$xv + 0.5}] $ytop 1
    lappend m3x $xv
    # the summing node between the matching switch and each path's gate: the two rows'
    # metal2 lines and the metal4 line (with a via stack at each end) in parallel
    set rg [expr {[dict get $rvia via2] / ([ncut via2 0.5] * [ncut via2 [expr {$y1 - $y0 - 0.3}]]) + \
                  [dict get $rvia via3] / ([ncut via3 0.5] * [ncut via3 [expr {$y1 - $y0 - 0.3}]])}]
    foreach t $tgs {
        lassign $t name
        if {$name eq "TGM"} continue
        set d [expr {abs($tgu($name) - $tgu(TGM))}]
        set rn [wr m2 $d [expr {[lindex $lnv 1] - [lindex $lnv 0]}]]
        set rp [wr m2 $d [expr {[lindex $lpv 1] - [lindex $lpv 0]}]]
        set r4 [expr {[wr m4 $d [expr {$y1 - $y0}]] + 2 * $rg}]
        feed "$sum from TGM to $name" [expr {1.0 / (1.0 / $rn + 1.0 / $rp + 1.0 / $r4)}]
    }
    # rings: p-taps round the nfets, n-taps in an n-well round the pfets
    set ui [expr {abs($xv) - 1.4}]
    set uo [expr {$tgu(TG8) + $tgw(TG8) / 2.0 + 1.2}]
    lassign [lsort -real [list [expr {$s * $ui}] [expr {$s * $uo}]]] a b
    ring p $a [expr {$yn - 5.2}] $b [expr {$yn + 5.2}] viagl 90 viagr 90
    lassign [lsort -real [list [expr {$s * $ui}] [expr {$s * ($uo + 1.6)}]]] a b
    ring n $a [expr {$yp - 7.0}] $b [expr {$yp + 7.2}] viagl 90 viagr 90
    property FIXED_BBOX {}
    rect nwell [expr {$s * ($ui - 0.4)}] [expr {$yp - 7.4}] [expr {$s * ($uo + 2.0)}] [expr {$yp + 7.6}]
    # VSS and VDD: metal3 risers from the rings' outer sides to their lines
    foreach {g u y} [list VSS $uo [expr {$yn + 3.0}] VDD [expr {$uo + 1.6}] [expr {$yp + 5.0}]] {
        set x [expr {$s * $u}]
        v1 $x $y; v2 $x $y
        rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$yg($g) + 0.19}]
        v2 $x $yg($g)
        gl $g $x
        lappend m3x $x
    }
    # VSS of the array's ring: a metal3 strap up its outer side to the VSS line
    set x [expr {$s * ($xr)}]
    set ux [expr {max($xr, $uo + 3.2)}]
    set x2 [expr {$s * $ux}]
    v1 $x [expr {$yr - 1.5}]; v2 $x [expr {$yr - 1.5}]
    rect m3 [expr {min($x, $x2) - 0.4}] [expr {$yr - 1.9}] [expr {max($x, $x2) + 0.4}] [expr {$yr - 1.1}]
    rect m3 [expr {$x2 - 0.4}] [expr {$yr - 1.9}] [expr {$x2 + 0.4}] [expr {$yg(VSS) + 0.19}]
    v2 $x2 $yg(VSS)
    gl VSS $x2
    lappend m3x $x2
}
# the gate lines, each with a metal3 riser to the top edge (its pin), from the middle of
# side P's matching switch towards the axis, clear of the row's other risers
set xp [expr {-$tgu(TGM)}]
foreach g $glines {
    while {[llength [lmap x $m3x {expr {abs($x - $xp) < 1.0 ? $x : [continue]}}]]} { set xp [expr {$xp + 0.5}] }
    lappend m3x $xp
    gl $g $xp
    set xs [dict get $gx $g]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yg($g) - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yg($g) + 0.3}]
    v2 $xp $yg($g)
    rect m3 [expr {$xp - 0.25}] $yg($g) [expr {$xp + 0.25}] $ytop
    pin $g m3 [expr {$xp - 0.2}] [expr {$ytop - 0.4}] [expr {$xp + 0.2}] $ytop 1
    set xp [expr {$xp + 1.3}]
}

# ---------------------------------------------------------------- below the array
# INP, INN and the gain-1 path's VOP, VON on metal4 tracks: a INP (and VON), b INN, c VOP
set wf 5.0
set yfa [expr {[ytrack B [expr {max($ntB, 1) - 1}]] - $wt / 2.0 - 1.0 - $wf / 2.0}]
set ytrk(a) $yfa
set ytrk(b) [expr {$yfa - $wf - 0.8}]
set ytrk(c) [expr {$yfa - 2 * ($wf + 0.8)}]
set bfeed {INP a INN b VOP c VON a}
foreach e $ends {
    lassign $e side s n c where grp
    if {$where ne "B"} continue
    set x [cx $s $c]
    set y $ytrk([dict get $bfeed $n])
    set y1 [expr {[ytrack B [expr {max($ntB, 1) - 1}]] - $wt / 2.0 - 2.4}]
    set rs [turn $x $yB $y1 $y]
    set rv [varea via3 $x $y [expr {2 * $hw - 0.2}] [expr {$wf - 0.2}]]
    set bot($n) [list $x $y [expr {$rs + $rv}] $y1]
}

# ---------------------------------------------------------------- the lead capacitors
# {name size top-plate net}: row A (nearer the array) C2 C4 C8 from the axis, row B C1b C1a
set rowA {{CF2 22.4 f2} {CF4 17.6 f4} {CF8 11.2 f8}}
set rowB {{CF1b 22.4 f1} {CF1a 22.4 f1}}
set cgap 4.0       ;# between units: room for the gain-1 path's metal3 between C2 and C4
set u0 1.5         ;# the units' inner edge from the axis
# the routing band above the units: metal4 jogs from the stubs to the units, one track each
set wc 1.5
set ycb [expr {$ytrk(c) - $wf / 2.0 - 1.2 - $wc / 2.0}]
set cjog {f2 0 f1 1 f8 2 f4 3}
set yAt [expr {$ycb - 3 * 2.2 - $wc / 2.0 - 2.5}]   ;# row A's bottom plates' top edge
# each side's cap stub: where it leaves the jog band (a free column: no via stack on it)
set stubc {f8 0 f4 1 f2 6 f1 10}
set umax 0.0
set capat {}       ;# {side name net top-plate-middle-x top-y bottom-y via2-column-x}
foreach {side s} $sides {
    set k 0
    foreach row [list $rowA $rowB] {
        set u $u0
        set yt [expr {$k == 0 ? $yAt : $yAt - 22.8 - $cgap}]
        foreach cap $row {
            lassign $cap name size en
            set m [gen $name$side cap_mim_m3_1 [list w $size l $size]]
            lassign [dict get $m m3] a b c d
            set wd [expr {$c - $a}]; set ht [expr {$d - $b}]
            set x0 [expr {$s < 0 ? -($u + $wd) : $u}]
            put $m [expr {$x0 - $a}] [expr {$yt - $d}]
            # side N: the unit flipped, its bottom plate's margin on its outer side as on side P
            if {$s > 0} { select cell $name$side; sideways; select clear }
            set xm [expr {$s * ($u + 0.86)}]            ;# the bottom plate's via2 column
            set xc [expr {$s * ($u + 1.66 + ($wd - 1.86) / 2.0)}]   ;# the top plate's middle
            lappend capat [list $side $name $en $xc $yt [expr {$yt - $ht}] $xm]
            set umax [expr {max($umax, $u + $wd)}]
            set u [expr {$u + $wd + $cgap}]
        }
        incr k
    }
}
# side P's gap between C2 and C4 (and between C1b and C1a): the gain-1 path's lane
set ulane [expr {$u0 + 24.26 + $cgap / 2.0}]
foreach {side s} $sides {
    set vop [net $s OUT]
    # stubs: from the jog band down to the routing band; jogs to the units' middles
    foreach {en c} $stubc {
        set n [net $s $en]
        set xs [cx $s $c]
        set ys $yjog($en)
        varea via3 $xs $ys 1.0 [expr {$wj - 0.2}]
        set targets {}
        foreach q $capat { if {[lindex $q 0] eq $side && [lindex $q 2] eq $en} { lappend targets $q } }
        if {$en eq "f1"} { set xt [expr {$s * $ulane}] } else { set xt [lindex $targets 0 3] }
        if {[dict exists $cjog $en]} {
            set yc [expr {$ycb - [dict get $cjog $en] * 2.2}]
            vline m3 $xs $yc $ys 1.0
            varea via3 $xs $yc 1.0 [expr {$wc - 0.2}]
            hline m4 [expr {min($xs, $xt) - 0.6}] [expr {max($xs, $xt) + 0.6}] $yc $wc
            varea via3 $xt $yc 1.0 [expr {$wc - 0.2}]
        } else {
            set yc $ys
            if {abs($xs - $xt) > 0.01} { error "fbnet: $n's stub misses its unit" }
        }
        if {$en eq "f1"} {
            # down the lane between the rows' units to the bar over C1b and C1a
            set yb [expr {$yAt - 22.8 - $cgap + 2.0}]
            vline m3 $xt $yb $yc 1.0
            varea via3 $xt $yb 1.0 1.0
            set xs2 [lmap q $targets {lindex $q 3}]
            hline m4 [expr {[tcl::mathfunc::min {*}$xs2] - 0.6}] [expr {[tcl::mathfunc::max {*}$xs2] + 0.6}] $yb 1.2
            foreach q $targets { vline m4 [lindex $q 3] [expr {[lindex $q 4] - 1.5}] $yb 1.2 }
        } else {
            set q [lindex $targets 0]
            set yv [expr {[lindex $q 4] + 2.0}]
            vline m3 $xt $yv $yc 1.0
            varea via3 $xt $yv 1.0 1.0
            vline m4 $xt [expr {[lindex $q 4] - 1.5}] $yv 1.2
        }
    }
    # bottom plates: a via2 column in each unit's margin onto metal2 under the units, a
    # metal2 line along each row, and the output's metal2 drop from its feed's via stack
    set ys {}
    foreach q $capat {
        lassign $q sd name en xc yt yb xm
        if {$sd ne $side} continue
        for {set y [expr {$yb + 1.0}]} {$y < $yt - 0.9} {set y [expr {$y + 2.0}]} { v2 $xm $y }
        rect m2 [expr {$xm - 0.3}] [expr {$yb + 0.6}] [expr {$xm + 0.3}] [expr {$yt - 0.6}]
        dict lappend ys [expr {($yt + $yb) / 2.0}] $xm
    }
    lassign $bot($vop) xv - - yv
    set ymid {}
    dict for {y xl} $ys {
        lappend xl $xv
        rect m2 [expr {[tcl::mathfunc::min {*}$xl] - 0.3}] [expr {$y - 0.5}] [expr {[tcl::mathfunc::max {*}$xl] + 0.3}] [expr {$y + 0.5}]
        lappend ymid $y
    }
    rect m2 [expr {$xv - 1.0}] [expr {[tcl::mathfunc::min {*}$ymid] - 0.5}] [expr {$xv + 1.0}] $yv
}

# ---------------------------------------------------------------- the feeds and the edges
set xE [expr {max($xr + 1.0, $ux + 1.4, $umax + 1.0, $tgu(TG8) + $tgw(TG8) / 2.0 + 4.0) + 1.0}]
# VOP and VON buses above the array, from their first units to the right edge
foreach {side s} $sides {
    set vop [net $s OUT]
    set xs {}
    foreach g {2 4 8} { lappend xs [lindex $top($vop/G$g) 0] }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $hw}]
    set r [hline m4 $x0 $xE $ybus($side) $wb]
    pin $vop m4 [expr {$xE - 0.5}] [expr {$ybus($side) - 0.5}] $xE [expr {$ybus($side) + 0.5}] 1
}
# and down the right edge on metal5 to the gain-1 path's feeds
set xjn(P) [expr {$xE - 3.0}]
set xjn(N) [expr {$xE - 10.6}]
foreach {side s} $sides {
    set vop [net $s OUT]
    set tr [dict get $bfeed $vop]
    set rj [varea via4 $xjn($side) $ybus($side) 4.4 [expr {$wb - 0.4}]]
    set rj [expr {$rj + [vline m5 $xjn($side) $ytrk($tr) $ybus($side) 5.0]}]
    set rj [expr {$rj + [varea via4 $xjn($side) $ytrk($tr) 4.4 [expr {$wf - 0.4}]]}]
    lassign $bot($vop) x y rs
    set r [hline m4 [expr {$x - $hw}] $xE $y $wf]
    feed "$vop to G1 $side (below)" [expr {[wr m4 [expr {$xE - $xjn($side)}] $wb] + $rj + [wr m4 [expr {$xjn($side) - $x}] $wf] + $rs}]
    foreach g {2 4 8} {
        lassign $top($vop/G$g) x y rs
        feed "$vop to G$g $side (above)" [expr {[wr m4 [expr {$xE - $x}] $wb] + $rs}]
    }
}
# INP and INN from the left edge
foreach {side s} $sides {
    set in [net $s IN]
    lassign $bot($in) x y rs
    hline m4 -$xE [expr {$x + $hw}] $y $wf
    pin $in m4 -$xE [expr {$y - 0.5}] [expr {-$xE + 0.5}] [expr {$y + 0.5}] 1
    feed "$in to Rin $side (below)" [expr {[wr m4 [expr {$x + $xE}] $wf] + $rs}]
}

# ---------------------------------------------------------------- resistances against the limit
set worst 0.0
set over {}
foreach {kind d} [list feed $feeds jumper $jumpers] {
    dict for {name r} $d {
        puts [format "fbnet: %s %s: %.3f ohm" $kind $name $r]
        set worst [expr {max($worst, $r)}]
        if {$r > $rlimit} { lappend over "$name [format %.2f $r] ohm" }
    }
}
puts [format "fbnet: worst feed or jumper %.3f ohm, limit %.2f ohm (0.1 %% of a %.0f ohm unit)" $worst $rlimit $runit]
if {[llength $over]} {
    puts "fbnet: FAIL: over 0.1 % of a unit: [join $over {; }]"
    exit 1
}
drc on
select top cell
puts "fbnet: size [lmap v [box size] {magic::i2u $v}]"
# Magic checks each generated device by itself as well (the kit's one-finger L 0.15 nfet
# carries a gate pad under met1.6's area, which this cell's metal1 covers): the count is
# taken on a flat copy of the cell, which is then dropped; the GDS keeps the devices as cells
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc check
drc catchup
puts "fbnet: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "fbnet: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
load $cell
cellname delete ${cell}_flat
save $cell
gds write $cell.gds
quit -noprompt
