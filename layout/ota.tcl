# ota layout: the folded-cascode ota of wealdamp (leaves/ota.spice).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/ota.gds`; writes ota.gds in the current folder.
#
# Floorplan (y down the page), mirror-symmetric about the pair's axis x = 0:
#   MIM band   Cc of side a (four 25 um units) | Cc of side b
#   band 0     references, bias of the cascodes, their resistors; the pulls of
#              ndref and ntref at the left end, of pdref and vcasp and of the
#              tail at the right
#   band 1..6  centre: tail (22 fingers) twice, the pair's two rows, tail twice;
#              either side: output loads, the pull of ala and gla; top sources with
#              their degenerated input reference (nfet and resistor), the pull of
#              ata and gta; CMC and cascodes; sinks with theirs (pfet and resistor),
#              the clamp and the output nfet; the nfets that feed the mirrors and
#              the pulls of o1a and VOP, of asa and gsa; Rk and Rz
#   MIM band   the mirrors' node-A capacitors
# Every device row has a wiring channel below it: each pin (a source/drain strip, a
# gate run, the guard ring) drops on metal2 to its net's metal3 track in that channel;
# a net in several channels joins its tracks with one metal4 column. The pair's first
# row is the exception: its strips, dummies and ring rise to the channel above (the
# strips on metal4, past the tail row's drops), so that the gap between the rows
# holds the gate wires (pairgates). The MIMs reach the channel next to them on
# metal4. Side b is side a drawn through x -> -x.
# Resistors are straight pieces in series (doc/notes/ota-layout-snake-resistors.md).
# Power-down pulls: two to one rail share a two-finger device (W 1 L 0.5 a finger),
# the rail on its middle strip: pfets to VDD, gate PDN; nfets to VSS, gate PDX.
#
# Matching: the pair is two rows A B B A over B A A B (10 fingers a group, w = 10),
# a dummy finger at each row end; the rows' gate contacts face each other, and the
# VIP and VIN wires are of one length, symmetric about the axis and cross once on it;
# the tail's four 22-finger rows are centred on the axis. The super-Wilsons' M1 and
# M2 share one diffusion (top source M1 M2 M2 M1, load M2 M2 M1 M2 M2, sink M1 M2);
# M4 and M5 are interdigitated in single-finger and two-finger cells (top source and
# sink M4 M5 M5 M4, load M5 M5 M4 M5 M5); M3 next. The pair's dummies and tap rings
# return to VSS on a net of their own (VSSP) that meets VSS only at the VSS label,
# at the left edge of the lower pair row's channel.

set cell ota
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---------------------------------------------------------------- drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- side b's names
set bmap {kta1 ktb1 sta1 stb1 ssa1 ssb1 ssa2 ssb2 fa fb o1a o1b za zb VOP VON xta xtb ata atb gta gtb bta btb kta ktb sta stb
    bsa bsb gsa gsb asa asb xsa xsb ssa ssb bla blb gla glb ala alb xla xlb}
proc bname {n} { if {[dict exists $::bmap $n]} { return [dict get $::bmap $n] } ; return $n }



# ---------------------------------------------------------------- items
# An item: {kind dev params gates strips bulk}
#   mos: gates = one net, or one net a finger; strips = one net a source/drain strip,
#        left to right as drawn on side a
#   res: strips = its two ends (left, right: an even number of segments puts both
#        at the bottom)
#   mim: strips = {top bottom}
# An item is drawn with x -> s*x about its own centre. It returns its pins as
# {x y net layer dir}: a drop (dir -1) or rise (+1) on metal2 (layer 2) or metal4 (4).

# reference point of an item in its cell: x centre and bottom (ring or MIM plate)
proc refpt {m kind} {
    foreach key {m3 ring} {
        if {[dict exists $m $key] && ($key eq "ring" || $kind eq "mim")} {
            lassign [dict get $m $key] a b c d
            return [list [expr {($a+$c)/2.0}] $b]
        }
    }
    lassign [dict get $m gate] a b c d
    return [list [expr {($a+$c)/2.0}] [expr {$b - [botm $m]}]]
}
# space below the gate of a device without a ring of its own, to its row's ring
proc botm {m} { expr {[dict exists $m botc] && [dict get $m botc] ? 0.87 : 0.56} }

proc ringpin {m ox oy s bulk} {
    lassign [dict get $m ring] a b c d
    set xr [expr {$s > 0 ? $ox + $a + 0.085 : $ox + $c - 0.085}]
    set yr [expr {$oy + $b + 0.085}]
    if {!$::dry} { tapv $xr $yr }
    return [list $xr $yr $bulk 2 -1]
}

proc draw_item {it m cx yb s dir} {
    lassign $it kind dev params gates strips bulk
    lassign [refpt $m $kind] rx ry
    set ox [expr {$cx - $rx}]; set oy [expr {$yb - $ry}]
    put $m $ox $oy
    set pins {}
    if {$kind eq "mim"} {
        lassign [dict get $m m4] a b c d
        lassign [dict get $m v3] va vb vc vd
        set xs [expr {$ox + ($va+$vc)/2.0}]
        set xt [expr {$ox + ($a+$va)/2.0 - 0.7}]
        set y [expr {$dir < 0 ? $oy + $b + 0.4 : $oy + $d - 0.4}]
        lassign $strips nt nb
        return [list [list $xt $y $nt 4 $dir] [list $xs $y $nb 4 $dir]]
    }
    if {$kind eq "res"} {
        # one straight piece: its bottom end drops where it is, its top end beside the body
        lassign [dict get $m xpc] a b c d
        set w [dict get $params w]
        set xc [expr {$ox + ($a + $c) / 2.0}]
        set xt [expr {$xc + $s * ($w / 2.0 + 0.5)}]
        set y0 [expr {$oy + $b + 0.3}]; set y1 [expr {$oy + $d - 0.3}]
        lassign $strips n1 n2
        if {!$::dry} {
            v1 $xc $y0
            rect m1 $xc [expr {$y1 - 0.13}] $xt [expr {$y1 + 0.13}]
            v1 $xt $y1
        }
        lappend pins [list $xc $y0 $n1 2 -1] [list $xt $y1 $n2 2 -1]
        lappend pins [ringpin $m $ox $oy $s $bulk]
        return $pins
    }
    lassign [dict get $m gate] ga gb gc gd
    set nf [dict get $params nf]
    set l [dict get $params l]
    set p [expr {$l + 0.29}]
    set gx0 [expr {$ox + $ga}]; set gy0 [expr {$oy + $gb}]
    set c0 [expr {$ox + ($ga + $gc) / 2.0}]
    set sx {}; set fx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sx [expr {$c0 + $s * ($k - $nf/2.0) * $p}] }
    for {set k 0} {$k < $nf} {incr k} { lappend fx [expr {$c0 + $s * ($k + 0.5 - $nf/2.0) * $p}] }
    # source/drain strips: a via at the strip's end towards the item's channel; the
    # pair's rising strips ride on metal4, past the tail row's drops into that channel
    set y [expr {$dir < 0 ? $gy0 + 0.16 : $oy + $gd - 0.16}]
    set lay [expr {$dir > 0 && $nf == 40 ? 4 : 2}]
    foreach x $sx n $strips {
        if {!$::dry} { if {$lay == 4} { v14 $x $y y -0.5 } else { v1 $x $y } }
        lappend pins [list $x $y $n $lay $dir]
    }
    # gates: a metal1 bar over each run of fingers on one net, its via on the run's
    # first finger (L >= 1) or beyond the last strip, over the ring (short gates)
    lassign [dict get $m pc] pa pb pc pd
    set yg0 [expr {$oy + $pb - 0.03}]; set yg1 [expr {$oy + $pd + 0.03}]
    set yg [expr {($yg0 + $yg1) / 2.0}]
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    set k 0
    while {$k < $nf} {
        set n [lindex $gates $k]
        set j $k
        while {$j + 1 < $nf && [lindex $gates [expr {$j+1}]] eq $n} { incr j }
        set xa [expr {[lindex $fx $k] - $s * ($l/2.0 - 0.02)}]
        set xb [expr {[lindex $fx $j] + $s * ($l/2.0 - 0.02)}]
        if {$l >= 0.99} {
            set xg [lindex $fx $k]
        } else {
            set xg [expr {[lindex $sx end] + $s * 0.57}]
            set xb [expr {$xg + $s * 0.16}]
        }
        if {$n in {VIP VIN}} {
            # the pair's gates: their bars only; wired by pairgates
            if {!$::dry} { rect m1 $xa $yg0 $xb $yg1; lappend ::pairbars [list $n $xa $xb $yg] }
        } else {
            if {!$::dry} { rect m1 $xa $yg0 $xb $yg1; v1 $xg $yg x }
            lappend pins [list $xg $yg $n 2 $dir]
        }
        set k [expr {$j + 1}]
    }
    if {[dict exists $m ring]} { lappend pins [ringpin $m $ox $oy $s $bulk] }
    return $pins
}

# ---------------------------------------------------------------- the devices
proc nch {w l nf {guard 1}} { list w $w l $l nf $nf topc 1 botc 0 guard $guard }
# a resistor as straight pieces in series (Magic's extraction adds a bend's length
# in its own way): nets from one end to the other, one piece between each two; the
# schematic's inner nodes (ndr1.., pdr1..) keep their names where two pieces make one unit
proc rchain {dev w l nets} {
    set r {}
    foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
        lappend r [list res $dev [list w $w l $l nx 1 guard 1] {} [list $a $b] VSS]
    }
    return $r
}
set lvt nfet_01v8_lvt
set nmos nfet_01v8
set pmos pfet_01v8

# the pair: one row of 40 fingers (four groups of 10), gates and drains by group;
# its gate contacts on the side towards the other row (top or bot)
proc pairrow {groups {side top}} {
    set g {}; set st {}
    foreach d $groups { lappend g {*}[lrepeat 10 [expr {$d eq "A" ? "VIP" : "VIN"}]] }
    for {set k 0} {$k <= 40} {incr k} {
        if {$k % 2 == 0} { lappend st tail } else {
            lappend st [expr {[lindex $groups [expr {$k / 10}]] eq "A" ? "fa" : "fb"}]
        }
    }
    list mos $::lvt [cside [nch 10 1 40 0] $side] $g $st VSS
}
proc ispair {it} { expr {[lindex $it 0] eq "mos" && [dict get [lindex $it 2] nf] == 40} }
proc cside {par side} { if {$side eq "bot"} { dict set par topc 0; dict set par botc 1 }; return $par }
# the pair's dummies and rings are on VSSP, VSS's own return from the pair to the port
set dummy [list mos $lvt [nch 10 1 1 0] VSSP {VSSP VSSP} VSSP]
set dummyb [list mos $lvt [cside [nch 10 1 1 0] bot] VSSP {VSSP VSSP} VSSP]
set pairx1 [expr {27.345 + 0.645 + 0.62}]   ;# the pair's ring, half its width
set tailrow [list mos $nmos [nch 11.8 4 22] ntref \
    [lrange [string repeat "VSS tail " 12] 0 22] VSS]
proc alt {a b n} { set r {}; for {set k 0} {$k <= $n} {incr k} { lappend r [expr {$k % 2 ? $b : $a}] }; return $r }

# bands, top to bottom: {dir centre-items side-a-items}; centre items {x item ?dir?},
# side items packed outwards from the centre, nearest first; dir -1: pins drop to
# the channel below, +1: they rise to the channel above
set bands [list \
  [list -1 {} [list \
    {mim cap_mim_m3_1 {w 25 l 25} {} {za VOP} {}} \
    {mim cap_mim_m3_1 {w 25 l 25} {} {za VOP} {}} \
    {mim cap_mim_m3_1 {w 25 l 25} {} {za VOP} {}} \
    {mim cap_mim_m3_1 {w 25 l 25} {} {za VOP} {}}]] \
  [list -1 [list \
    [list p [list mos $nmos [nch 1 0.5 2] PDX {ndref VSS ntref} VSS]] \
    [list p [list mos $pmos [nch 8 2 6] IBN {VDD IBN VDD ntref VDD ndref VDD} VDD]] \
    [list p [list mos $pmos [nch 8 2 2] pdref {pdr0 pdref pdr0} VDD]] \
    [list p [list mos $pmos [nch 2 2 1] vcasp {VDD ncb} VDD]] \
    [list p [list mos $pmos [nch 9 0.5 3] vcasp {ncb vcasp ncb vcasp} ncb]] \
    [list p [list mos $nmos [nch 7.375 4 8] ntref [alt VSS ntref 8] VSS]] \
    [list p [list mos $lvt [nch 4 2 1] ndref {ndr0 ndref} VSS]] \
    [list p [list mos $lvt [nch 4 2 2] IBP {IBP VSS pdref} VSS]] \
    [list p [list mos $lvt [nch 4 2 1] IBP {VSS vcasp} VSS]] \
    {*}[lmap r [rchain res_high_po_0p69 0.69 10.6 {ndr0 rd1 ndr1 rd3 ndr2 rd5 ndr3 rd7 ndr4 rd9 VSS}] {list p $r}] \
    {*}[lmap r [rchain res_high_po_0p69 0.69 7.075 {pdr0 rp1 pdr1 rp3 pdr2 rp5 VDD}] {list p $r}] \
    [list p [list mos $pmos [nch 1 0.5 2] PDN {pdref VDD vcasp} VDD]] \
    [list p [list mos $nmos [nch 1 0.5 1] PDX {tail VSS} VSS]]] {}] \
  [list -1 [list [list 0 $tailrow]] [list \
    [list mos $pmos [nch 5 1 10] gla {VDD xla VDD xla VDD bla VDD xla VDD xla VDD} VDD] \
    [list mos $pmos [nch 10 1 2] gla {xla gla xla} VDD] \
    [list mos $pmos [nch 10 1 1] gla {bla ala} VDD] \
    [list mos $pmos [nch 10 1 2] gla {xla gla xla} VDD] \
    [list mos $pmos [nch 10 0.5 4] ala {xla VOP xla VOP xla} VDD] \
    [list mos $pmos [nch 1 0.5 2] PDN {ala VDD gla} VDD]]] \
  [list -1 [list [list 0 $tailrow]] [list \
    [list mos $pmos [nch 6.6 1.6 8] gta {VDD bta VDD xta VDD xta VDD bta VDD} VDD] \
    [list mos $pmos [nch 13.2 1.6 1] gta {bta ata} VDD] \
    [list mos $pmos [nch 13.2 1.6 2] gta {xta gta xta} VDD] \
    [list mos $pmos [nch 13.2 1.6 1] gta {ata bta} VDD] \
    [list mos $lvt [nch 14.3 2 2] ndref {sta bta sta} VSS] \
    {*}[rchain res_high_po_0p69 0.69 6.95 {sta sta1 VSS}] \
    [list mos $pmos [nch 10 0.5 12] ata [alt xta fa 12] VDD] \
    [list mos $pmos [nch 1 0.5 2] PDN {ata VDD gta} VDD]]] \
  [list -1 [list [list 0 [pairrow {A B B A} bot] 1] [list -27.345 $dummyb 1] [list 27.345 $dummyb 1]] [list \
    [list mos $pmos [nch 8 1 6] CMC [alt VDD fa 6] VDD] \
    [list mos $pmos [nch 10 0.5 4] vcasp {fa o1a fa o1a fa} fa] \
    [list mos $pmos [nch 1.6 2 2] IBN {asa VDD gsa} VDD]]] \
  [list -1 [list [list 0 [pairrow {B A A B}]] [list -27.345 $dummy] [list 27.345 $dummy]] [list \
    [list mos $lvt [nch 3 4.5 2] gsa {bsa VSS xsa} VSS] \
    [list mos $lvt [nch 1.5 4.5 1] gsa {bsa asa} VSS] \
    [list mos $lvt [nch 1.5 4.5 2] gsa {xsa gsa xsa} VSS] \
    [list mos $lvt [nch 1.5 4.5 1] gsa {asa bsa} VSS] \
    [list mos $pmos [nch 12 2 2] pdref {ssa bsa ssa} VDD] \
    {*}[rchain res_high_po_0p69 0.69 9.435 {ssa ssa1 ssa2 VDD}] \
    [list mos $lvt [nch 5 0.5 2] asa {xsa o1a xsa} VSS] \
    [list mos $nmos [nch 12 2 4] CLP {VSS o1a VSS o1a VSS} VSS] \
    [list mos $nmos [nch 6 1 4] o1a [alt VSS VOP 4] VSS]]] \
  [list -1 [list [list 0 $tailrow]] [list \
    [list mos $lvt [nch 1.1 2 2] IBP {ata VSS gta} VSS] \
    [list mos $lvt [nch 8 2 1] IBP {VSS bla} VSS] \
    [list mos $lvt [nch 1 2 1] IBP {VSS ala} VSS] \
    [list mos $lvt [nch 4 2 1] IBP {VSS gla} VSS] \
    [list mos $nmos [nch 1 0.5 2] PDX {o1a VSS VOP} VSS] \
    [list mos $nmos [nch 1 0.5 2] PDX {asa VSS gsa} VSS]]] \
  [list -1 [list [list 0 $tailrow]] [list \
    {*}[rchain res_high_po_0p35 0.35 10.75 {ata kta1 kta}] \
    {*}[rchain res_high_po_1p41 1.41 8.7 {o1a za}]]] \
  [list 1 {} [list \
    {mim cap_mim_m3_1 {w 22.4 l 22.4} {} {asa VSS} {}} \
    {mim cap_mim_m3_1 {w 22.4 l 22.4} {} {asa VSS} {}} \
    {mim cap_mim_m3_1 {w 22.4 l 22.4} {} {kta VDD} {}} \
    {mim cap_mim_m3_1 {w 15.8 l 15.8} {} {ala VDD} {}}]] \
]

# ---------------------------------------------------------------- the pair's gate wires
# Row 1 (A B B A) has its gate contacts at its bottom, row 2 (B A A B) at its top, so
# both rows' gate bars face the gap between them. Each gate net has a metal2 run in
# the gap: the net of row 1's outer bars (VIP) 0.9 um below row 1's ring, the other
# (VIN) 0.9 um above row 2's ring, mirrored about the gap's middle. Each bar is
# reached at its centre: from the near run on metal2, from the far run on metal1
# (down) or metal4 (up), under or over the other run. Drawn A B B A over B A A B,
# both wires are symmetric about x = 0 and of one length, and they cross once, at
# x = 0, where VIP goes down to row 2 and VIN up to row 1. Labels sit on the axis.
proc pairgates {} {
    set ys [lsort -real -decreasing [lsort -unique [lmap q $::pairbars {lindex $q 3}]]]
    lassign $ys y1 y2
    set rings [lsort -real -decreasing -index 0 $::pairring]
    set r1 [lindex $rings 0 0]; set r2 [lindex $rings 1 1]
    set d [expr {$y1 - $r1 + 0.9}]
    set tp [g5 [expr {$y1 - $d}]]; set tn [g5 [expr {$y2 + $d}]]
    puts "ota: pair gates: bars $y1 $y2, runs $tp $tn, bar to ring [expr {$y1 - $r1}] [expr {$r2 - $y2}]"
    # the run of each net: row 1's outer bar's net gets the upper one
    set outer [lindex [lsort -real -index 1 [lmap q $::pairbars {expr {[lindex $q 3] == $y1 ? $q : [continue]}}]] 0 0]
    foreach net {VIP VIN} { set run($net) [expr {$net eq $outer ? $tp : $tn}]; set xs($net) {} }
    foreach q $::pairbars {
        lassign $q net xa xb yb
        set x [g5 [expr {($xa + $xb) / 2.0}]]
        lappend xs($net) $x
        set yr $run($net)
        if {($yb == $y1) == ($yr == $tp)} {
            # the near run: metal2
            v1 $x $yb x
            rect m2 [expr {$x - 0.14}] $yb [expr {$x + 0.14}] $yr
        } elseif {$yb == $y2} {
            # down from the upper run to row 2 on metal1, under the lower run
            v1 $x $yr x
            rect m1 [expr {$x - 0.13}] $yr [expr {$x + 0.13}] $yb
        } else {
            # up from the lower run to row 1 on metal4, over the upper run
            v2 $x $yr; v3 $x $yr
            rect m3 [expr {$x - 0.19}] [expr {$yr + 0.19}] [expr {$x + 0.19}] [expr {$yr - 0.5}]
            rect m4 [expr {$x - 0.19}] $yr [expr {$x + 0.19}] $yb
            v14 $x $yb x 0.5
        }
    }
    foreach net {VIP VIN} {
        set a [tcl::mathfunc::min {*}$xs($net)]; set z [tcl::mathfunc::max {*}$xs($net)]
        rect m2 [expr {$a - 0.14}] [expr {$run($net) - 0.14}] [expr {$z + 0.14}] [expr {$run($net) + 0.14}]
        dict set ::lab $net [list [g5 [expr {($a + $z) / 2.0}]] $run($net) metal2]
    }
}

# ---------------------------------------------------------------- placement
set gap 1.5
set nb [llength $bands]
set n 0
set placed {}   ;# {band item measure cx s dir}
set pairbars {} ;# the pair's gate bars {net x0 x1 y}
for {set b 0} {$b < $nb} {incr b} {
    lassign [lindex $bands $b] dir centre side
    set top 0.0; set depth 0.0; set half 0.0
    set cl {}
    foreach ci $centre {
        lassign $ci x it idir
        if {$idir eq ""} { set idir $dir }
        set m [gen d[incr n] [lindex $it 1] [lindex $it 2]]
        lappend cl [list $x $it $m $idir]
    }
    # packed centre items: left to right about x = 0
    set tw 0.0
    foreach c $cl { if {[lindex $c 0] eq "p"} { set tw [expr {$tw + [dict get [lindex $c 2] w] + $gap}] } }
    set xp [expr {-($tw - $gap) / 2.0}]
    foreach c $cl {
        lassign $c x it m idir
        lassign [refpt $m [lindex $it 0]] rx ry
        if {$x eq "p"} { set x [expr {$xp + $rx}]; set xp [expr {$xp + [dict get $m w] + $gap}] }
        lappend placed [list $b $it $m $x 1 $idir]
        set half [expr {max($half, abs($x) + max($rx, [dict get $m w] - $rx))}]
        set top [expr {max($top, [dict get $m h] - $ry)}]; set depth [expr {max($depth, $ry)}]
    }
    # the pair's rows get a ring of their own; the gate wires run 0.9 um beyond it
    # (pairgates), clear of the channel's tracks
    if {[llength $centre] == 3} {
        set half [expr {$half + 1.0}]; set top [expr {$top + 1.2}]
        set m [lindex $cl 0 2]
        lassign [dict get $m gate] ga gb gc gd
        if {[botm $m] < 0.6} { set top [expr {max($top, [botm $m] + $gd - $gb + 0.785 + 0.9 - 0.3)}] }
    }
    set xa [expr {$half + ($half > 0 ? $gap : 1.5)}]
    foreach it $side {
        set ma [gen d[incr n] [lindex $it 1] [lindex $it 2]]
        lassign $it kind dev params gates strips bulk
        set itb [list $kind $dev $params [lmap g $gates {bname $g}] [lmap g $strips {bname $g}] [bname $bulk]]
        set mb [gen d[incr n] $dev $params]
        lassign [refpt $ma $kind] rx ry
        set w [dict get $ma w]
        set x [expr {$xa + ($w - $rx)}]
        lappend placed [list $b $it $ma [expr {-$x}] 1 $dir] [list $b $itb $mb $x -1 $dir]
        set xa [expr {$xa + $w + ($kind eq "mim" ? 3.0 : $gap)}]
        set top [expr {max($top, [dict get $ma h] - $ry)}]; set depth [expr {max($depth, $ry)}]
    }
    # MIMs keep 1 um more from the tracks (capm.11 in Magic's rules)
    if {[lindex $side 0 0] eq "mim"} { set top [expr {$top + 1.0}]; set depth [expr {$depth + 1.0}] }
    set btop($b) $top; set bdepth($b) $depth
}

# ---------------------------------------------------------------- channels and tracks
# the channel of band b is below it (dir -1), or above it for a rising band: the
# bottom MIM band shares the channel of the band above
proc chan {b} { expr {[lindex $::bands $b 0] < 0 ? $b : $b - 1} }
# a pin's channel: below its band when it drops, above when it rises
proc pchan {b q} { expr {[lindex $q 4] < 0 ? $b : $b - 1} }
set dry 1
set pins {}
foreach p $placed {
    lassign $p b it m x s idir
    foreach q [draw_item $it $m $x 0.0 $s $idir] { lappend pins [list [pchan $b $q] {*}$q] }
    if {[ispair $it]} { lappend pins [list [pchan $b [list 0 0 0 0 $idir]] -$pairx1 0.0 VSSP 2 $idir] }
}
set dry 0
# nets by channel: the x of each pin
foreach q $pins {
    lassign $q c x y net
    dict lappend netx $net $c $x
}
# a metal4 column for each net in more than one channel, at one of its pins' x,
# clear of the other columns and of the MIMs' metal4 stubs
set cols {}
foreach q $pins {
    lassign $q c x y net layer
    if {$layer == 4} { lappend cols [list $x $c $c] }
}
# the axis between the pair's rows is kept for VIN's metal4 (pairgates)
foreach p $placed {
    lassign $p b it m x s idir
    if {[ispair $it] && $idir > 0} { lappend cols [list 0.0 $b $b] }
}
set trunk [dict create]
dict for {net cx} $netx {
    set cs {}; set xs {}
    foreach {c x} $cx { lappend cs $c; lappend xs $x }
    set cs [lsort -integer -unique $cs]
    if {[llength $cs] < 2} continue
    set c0 [lindex $cs 0]; set c1 [lindex $cs end]
    set xs [lsort -real $xs]
    set mid [lindex $xs [expr {[llength $xs] / 2}]]
    set found {}
    foreach d {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 10 -10 12 -12 15 -15 20 -20} {
        foreach x0 $xs {
            set x [expr {$x0 + $d * 0.85}]
            set ok 1
            foreach col $cols {
                lassign $col xc a z
                if {$a <= $c1 && $z >= $c0 && abs($xc - $x) < 0.85} { set ok 0; break }
            }
            if {$ok} { set found $x; break }
        }
        if {$found ne {}} break
    }
    lappend cols [list $found $c0 $c1]
    dict set trunk $net [list $found $cs]
}
# the interval of each net in each channel, then tracks packed left edge first
set ivl [dict create]
dict for {net cx} $netx {
    foreach {c x} $cx {
        if {[dict exists $ivl $c $net]} {
            lassign [dict get $ivl $c $net] a z
            dict set ivl $c $net [list [expr {min($a,$x)}] [expr {max($z,$x)}]]
        } else { dict set ivl $c $net [list $x $x] }
    }
    if {[dict exists $trunk $net]} {
        lassign [dict get $trunk $net] x cs
        foreach c $cs {
            lassign [dict get $ivl $c $net] a z
            dict set ivl $c $net [list [expr {min($a,$x)}] [expr {max($z,$x)}]]
        }
    }
}
# VSSP meets VSS at the port: both tracks of the lower pair row's channel run on to
# the left edge, where a metal2 link joins them under the VSS label
set xs {}
foreach q $pins { lappend xs [lindex $q 1] }
set xj [expr {[tcl::mathfunc::min {*}$xs] - 2.0}]
set cj [tcl::mathfunc::max {*}[dict keys [dict get $netx VSSP]]]
foreach net {VSS VSSP} {
    lassign [dict get $ivl $cj $net] a z
    dict set ivl $cj $net [list $xj $z]
}
set nch [chan [expr {$nb - 1}]]
for {set c 0} {$c <= $nch} {incr c} {
    set ends {}
    set order [lsort -real -index 1 [lmap {net iv} [dict get $ivl $c] {list $net [lindex $iv 0]}]]
    foreach o $order {
        set net [lindex $o 0]
        lassign [dict get $ivl $c $net] a z
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $a - 1.5} { incr t }
        if {$t == [llength $ends]} { lappend ends $z } else { lset ends $t $z }
        dict set track $c $net $t
    }
    set ntr($c) [llength $ends]
}

# ---------------------------------------------------------------- bands' heights
set y 0.0
for {set b 0} {$b < $nb} {incr b} {
    set yb($b) [expr {$y - $btop($b)}]
    set y [expr {$yb($b) - $bdepth($b)}]
    if {[lindex $bands $b 0] < 0} {
        set c [chan $b]
        set ytr($c) [expr {$y - 1.0}]
        set y [expr {$ytr($c) - ($ntr($c) - 1) * 0.8 - 1.0}]
    }
}
foreach b [array names yb] { puts "ota: band $b yb $yb($b) top $btop($b) depth $bdepth($b)" }
foreach c [array names ytr] { puts "ota: channel $c y $ytr($c) tracks $ntr($c)" }
proc tracky {c net} { expr {$::ytr($c) - [dict get $::track $c $net] * 0.8} }

# ---------------------------------------------------------------- drawing
set pins {}
foreach p $placed {
    lassign $p b it m x s idir
    foreach q [draw_item $it $m $x $yb($b) $s $idir] { lappend pins [list [pchan $b $q] {*}$q] }
    # ring round each row of the pair: p-taps to VSS
    if {[ispair $it]} {
        lassign [dict get $m gate] ga gb gc gd
        set h [expr {$gd - $gb}]
        set y0 [expr {$yb($b) + 0.085}]
        set y1 [expr {$yb($b) + [botm $m] + $h + ([botm $m] > 0.6 ? 0.475 : 0.785)}]
        lappend pairring [list $y0 $y1]
        set x1 $pairx1
        set par [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
        box values 0 [magic::u2i [g5 [expr {($y0 + $y1) / 2.0}]]] 0 [magic::u2i [g5 [expr {($y0 + $y1) / 2.0}]]]
        sky130::guard_ring [g5 [expr {2 * $x1}]] [g5 [expr {$y1 - $y0}]] $par
        # its tap on the corner towards the row's channel
        set yr [expr {$idir < 0 ? $y0 : $y1}]
        tapv [expr {-$x1}] $yr
        lappend pins [list [pchan $b [list 0 0 0 0 $idir]] [expr {-$x1}] $yr VSSP 2 $idir]
    }
}
pairgates
property FIXED_BBOX {}
# drops and rises to the tracks
foreach q $pins {
    lassign $q c x y net layer dir
    set yt [tracky $c $net]
    if {$layer == 2} {
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yt
        v2 $x $yt
    } else {
        rect m4 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $yt
        v3 $x $yt
    }
}
# tracks
dict for {c nets} $ivl {
    dict for {net iv} $nets {
        lassign $iv a z
        set yt [tracky $c $net]
        rect m3 [expr {$a - 0.5}] [expr {$yt - 0.19}] [expr {$z + 0.5}] [expr {$yt + 0.19}]
    }
}
# the link of VSSP to VSS, under the VSS label
set y0 [tracky $cj VSSP]; set y1 [tracky $cj VSS]
rect m2 [expr {$xj - 0.14}] $y0 [expr {$xj + 0.14}] $y1
v2 $xj $y0; v2 $xj $y1
# columns
dict for {net tv} $trunk {
    lassign $tv x cs
    set ys [lmap c $cs {tracky $c $net}]
    rect m4 [expr {$x - 0.19}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.19}] [tcl::mathfunc::max {*}$ys]
    foreach yt $ys { v3 $x $yt }
}

# ---------------------------------------------------------------- labels
# every net on its first track; the ports in the schematic's order
set ports {VDD VSS VIP VIN VOP VON CMC CLP IBN IBP PDN PDX}
set labelled {}
for {set c 0} {$c <= $nch} {incr c} {
    dict for {net iv} [dict get $ivl $c] {
        if {$net in $labelled || $net eq "VSSP"} continue
        lappend labelled $net
        lassign $iv a z
        set x [expr {($a + $z) / 2.0}]
        set yt [tracky $c $net]
        dict set lab $net [list $x $yt metal3]
    }
}
dict set lab VSS [list $xj [tracky $cj VSS] metal3]
# a port that no device of this cell reaches still gets its pad and label, above the top left corner
set xfree [expr {-[dict get [lindex $placed 0 2] w] * 4}]
foreach net $ports {
    if {![dict exists $lab $net]} {
        rect m3 [expr {$xfree - 0.5}] 0.6 [expr {$xfree + 0.5}] 1.0
        dict set lab $net [list $xfree 0.8 metal3]
        set xfree [expr {$xfree + 2.0}]
    }
}
foreach net [concat $ports [lsort [lmap n $labelled {expr {$n in $ports ? [continue] : $n}}]]] {
    lassign [dict get $lab $net] x yt layer
    box values [magic::u2i [g5 [expr {$x - 0.1}]]] [magic::u2i [g5 [expr {$yt - 0.1}]]] \
        [magic::u2i [g5 [expr {$x + 0.1}]]] [magic::u2i [g5 [expr {$yt + 0.1}]]]
    label $net c $layer
    if {$net in $ports} { port make }
}

drc on
select top cell
puts "ota: size [box size]"
drc check
drc catchup
puts "ota: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "ota: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
save $cell
gds write $cell.gds
quit -noprompt
