# cm_sense layout: the output common-mode sense of wealdamp (leaves/cm_sense.spice),
# XRA (VOP to VCMS) and XRB (VON to VCMS), 100 kohm each (res_high_po W 0.35 L 108).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/cm_sense.gds`; writes cm_sense.gds in the current folder.
#
# Floorplan (um, y up), centred on x = 0: one row of ten straight pieces of
# res_high_po_0p35, L 27 each, at the kit's own pitch for its arrays (0.83 um):
#     D  A  B  B  A  A  B  B  A  D
# Each resistor is four pieces in series (LVS merges them into L = 108): the pattern
# A B B A A B B A puts both centroids on x = 0, and the end dummies (D, both heads on
# VSS) give every active piece the same neighbours' poly. One p-tap ring to VSS round
# the row, metal1 on its left and right sides.
# Series joins alternate between the pieces' top and bottom heads; neighbours join on
# metal1, joins that pass over the other resistor's heads run on metal2. Both
# resistors start at the bottom (VOP at the first A, VON at the first B) and end at
# the bottom (the last B and A, joined on metal1: VCMS). The ports leave the row
# downwards on metal2, over the ring, to the cell's bottom edge; VSS is the ring's
# metal1 at the left edge.

set cell cm_sense
# start from an empty cell, whatever an earlier run left in this folder
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---- drawing helpers (coordinates in um)
source [file join [file dirname [info script]] draw.tcl]

set l 27.0       ;# one piece's body; four in series make 108
set p 0.83       ;# the generator's pitch for res_high_po_0p35 arrays
set h [expr {$l / 2.0}]
set order {D A B B A A B B A D}
set n [llength $order]
proc rx {k} { expr {($k - ($::n - 1) / 2.0) * $::p} }

# ---- the pieces, each centred at (rx k, 0)
for {set k 0} {$k < $n} {incr k} {
    set m [gen r$k res_high_po_0p35 [list w 0.35 l $l nx 1 guard 0]]
    lassign [dict get $m xpc] a b c d
    put $m [expr {[rx $k] - ($a + $c) / 2.0}] [expr {-($b + $d) / 2.0}]
    if {$k == 0} { set hx [expr {($d - $b) / 2.0}] }
}
# heads: metal1 from h - 0.055 to h + 2.05 either end; xpolycontact to hx
set yb [expr {$h + 0.9}]   ;# metal1 joins of neighbours
set yv [expr {$h + 1.6}]   ;# via1 and metal2 joins

# ---- tap ring to VSS: contact centres 0.565 um beyond the heads and the end pieces, as
# the kit's generator draws a resistor's own ring
set xr [expr {[rx [expr {$n - 1}]] + 0.175 + 0.565}]
set yr [expr {$hx + 0.565}]
ring p -$xr -$yr $xr $yr viagl 90 viagr 90

# ---- series joins: each resistor's pieces in order, first join at the top
proc rjoin {ks side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    lassign $ks a b
    set xa [rx $a]; set xb [rx $b]
    if {abs($b - $a) == 1} {
        rect m1 [expr {$xa - 0.125}] [expr {$s * $::yb - 0.115}] [expr {$xb + 0.125}] [expr {$s * $::yb + 0.115}]
    } else {
        set y [expr {$s * $::yv}]
        v1 $xa $y
        v1 $xb $y
        rect m2 [expr {$xa - 0.13}] [expr {$y - 0.13}] [expr {$xb + 0.13}] [expr {$y + 0.13}]
    }
}
foreach r {A B} {
    set ks {}
    for {set k 0} {$k < $n} {incr k} { if {[lindex $order $k] eq $r} { lappend ks $k } }
    set side top
    foreach a [lrange $ks 0 end-1] b [lrange $ks 1 end] {
        rjoin [list $a $b] $side
        set side [expr {$side eq "top" ? "bot" : "top"}]
    }
    set first($r) [lindex $ks 0]
    set last($r) [lindex $ks end]
}
# VCMS: the two resistors' last pieces are neighbours at the bottom
rjoin [list $last(B) $last(A)] bot

# ---- dummies: both heads to the ring's sides on metal1
foreach k [list 0 [expr {$n - 1}]] {
    set x [rx $k]
    set xe [expr {$x < 0 ? -$xr : $xr}]
    foreach s {1 -1} {
        rect m1 [expr {min($x, $xe) - 0.125}] [expr {$s * $yb - 0.115}] [expr {max($x, $xe) + 0.125}] [expr {$s * $yb + 0.115}]
    }
}

# ---- ports: down on metal2 from the bottom heads, over the ring, to the bottom edge
set ye [expr {-$yr - 1.0}]
foreach {net k} [list VOP $first(A) VON $first(B) VCMS $last(A)] {
    set x [rx $k]
    v1 $x -$yv
    rect m2 [expr {$x - 0.13}] $ye [expr {$x + 0.13}] -$yv
    pin $net m2 [expr {$x - 0.1}] $ye [expr {$x + 0.1}] [expr {$ye + 0.3}] 1
}
pin VSS m1 [expr {-$xr - 0.05}] -1.0 [expr {-$xr + 0.05}] 1.0 1

# the kit's ring routine sets the cell's FIXED_BBOX to the ring
property FIXED_BBOX {}

drc on
select top cell
puts "cm_sense: size [lmap v [box size] {magic::i2u $v}]"
drc check
drc catchup
puts "cm_sense: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "cm_sense: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
save $cell
gds write $cell.gds
quit -noprompt
