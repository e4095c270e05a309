# bias layout: the constant-gm bias leaf of wealdamp (leaves/bias.spice).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/bias.gds`; writes bias.gds in the current folder.
#
# Floorplan (y down the page), each band a row of items packed from the left:
#   band 0  XCA1 XCA2 (A's lead-lag capacitor, two 22.6 um units) and XCAN
#   band 1  pfets gated by G: the core super-Wilson, the IBP/IBC copies, the IBN copy,
#           the copies feeding the nfet super-Wilson and the start-up's release; the floor's switch
#   band 2  pfets gated by A: the cascodes of the core and of each copy; the start-up's
#           pfets; the pulls to VDD
#   band 3  nfets: the core nfets 1:4 with their dummies in one ring, the A and G sinks,
#           the start-up's hold mirror, the nfet super-Wilson of IBN and its output
#   band 4  RS with a dummy either side; the pulls to VSS
#   band 5  RA and RAN
#   band 6  the start-up's floor: four long pfets in series, as one device of four fingers
#           whose inner strips stay unconnected
# Every band has a wiring channel below it: each pin (a source/drain strip, a gate bar,
# a resistor's end, a tap ring's corner) drops on metal2 to its net's metal3 track in
# that channel, a MIM's plates on metal4; a net in several channels joins its tracks
# with one metal4 column. The ports' tracks run on to the cell's left edge, where each
# ends in a metal2 pad with the port's label; every other net is labelled on its first
# track.
#
# Matching (architecture section 10):
# - core nfets XMN1 : XMN2 = 1 : 4 in common centroid: one row of 5 um fingers at L 2,
#   dummy | XMN2 (2 fingers) | XMN1 | XMN2 (2 fingers) | dummy, in one p-tap ring;
# - each super-Wilson's M1 and M2 share one diffusion with its M4 and M5, all on the
#   mirror's gate: the core's pfets as A B VDD X G X VDD B A twice (M4 M1 M2 M5 M5 M2 M1
#   M4, M1 and M2 on one centroid), IBN's nfets as AN BN VSS XN GN XN VSS (M4 M1 M2 M5
#   M5 M2); M3 beside them in the next band;
# - RS as one straight 61 um bar between two dummy bars tied to VSS, in one kit resistor
#   (nx 3); RA and RAN as one 80 um bar each. Each resistor is one piece, as in the
#   schematic: pieces in series add the kit model's contact resistance once a piece
#   (doc/notes/bias-layout-rs-pieces.md);
# - XCA as two MIM units, since the kit's generator clamps a side at 30 um (D5).
# Finger widths are the schematic's W/nf: a copy's current ratio rests on the model at
# the same finger width (doc/notes/cmfb-layout-load-fingers.md).

set cell bias
file delete -force $cell.mag
load $cell -force
snap internal
drc off

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- items
# {mos DEV PARAMS GATE STRIPS BULK}: one kit transistor with its own tap ring; STRIPS is
#   the net of each source/drain strip, left to right ('-' for a strip left unconnected, inside
#   a series stack); gate contacts on top
# {grp SUBS BULK}: transistors without rings of their own (SUBS: mos items) side by side
#   in one tap ring
# {res DEV PARAMS BARS BULK}: one kit resistor of nx straight bars, turned to lie along x;
#   BARS is {left right} for each bar, lowest first; a bar with VSS at both ends is a dummy
# {mim DEV PARAMS {TOP BOTTOM}}
proc mos {dev w l nf gate strips {bulk VSS} {guard 1}} {
    if {[llength $strips] != $nf + 1} { error "bias: $nf fingers need [expr {$nf + 1}] strips: $strips" }
    list mos $dev [list w $w l $l nf $nf topc 1 botc 0 guard $guard] $gate $strips $bulk
}
set nmos nfet_01v8
set lvt nfet_01v8_lvt
set pmos pfet_01v8
# a dummy finger of the core row: gate, source and drain on VSS
set dummy [mos $nmos 5 2 1 VSS {VSS VSS} VSS 0]

set bands [list \
  [list \
    {mim cap_mim_m3_1 {w 22.6 l 22.6} {AZ VSS}} \
    {mim cap_mim_m3_1 {w 22.6 l 22.6} {AZ VSS}} \
    {mim cap_mim_m3_1 {w 22 l 23} {ANZ VSS}}] \
  [list \
    [mos $pmos 6 1 16 G {A B VDD X G X VDD B A B VDD X G X VDD B A} VDD] \
    [mos $pmos 5 1 16 G {VDD XP VDD XC VDD XP VDD XC VDD XP VDD XC VDD XP VDD XC VDD} VDD] \
    [mos $pmos 4.75 1 4 G {VDD XI VDD XI VDD} VDD] \
    [mos $pmos 4 1 4 G {XA VDD XG VDD SUX} VDD] \
    [mos $pmos 1 0.5 1 PDX {VDD SF0} VDD]] \
  [list \
    [mos $pmos 5 0.5 4 A {X VN X VN X} VDD] \
    [mos $pmos 5 0.5 8 A {XP IBP XP IBP XP IBP XP IBP XP} VDD] \
    [mos $pmos 5 0.5 8 A {XC IBC XC IBC XC IBC XC IBC XC} VDD] \
    [mos $pmos 4.75 0.5 4 A {XI BN XI BN XI} VDD] \
    [mos $pmos 4 0.5 1 A {XA AN} VDD] \
    [mos $pmos 4 0.5 2 A {XG GN XG} VDD] \
    [mos $pmos 4 0.5 1 A {SUX SU} VDD] \
    [mos $pmos 4 0.5 1 PDX {G SG} VDD] \
    [mos $pmos 1 1 1 VN {SG SUH} VDD] \
    [mos $pmos 1 1 1 SU {VDD VN} VDD] \
    [mos $pmos 1 4 1 SU {VDD SUH} VDD] \
    [mos $pmos 1 0.5 2 PDN {G VDD SU} VDD] \
    [mos $pmos 1 0.5 1 PDN {VDD IBN} VDD]] \
  [list \
    [list grp [list $dummy [mos $nmos 5 2 2 VN {RSN B RSN} VSS 0] [mos $nmos 5 2 1 VN {VN VSS} VSS 0] \
        [mos $nmos 5 2 2 VN {RSN B RSN} VSS 0] $dummy] VSS] \
    [mos $nmos 1 2 2 VN {A VSS G}] \
    [mos $nmos 2 2 1 SUH {VSS SUH}] \
    [mos $nmos 0.5 2 1 SUH {VSS SU}] \
    [mos $lvt 6 2 6 GN {AN BN VSS XN GN XN VSS}] \
    [mos $lvt 6 1 2 AN {XN IBN XN}]] \
  [list \
    [list res res_high_po_1p41 {w 1.41 l 61 nx 3 guard 1} {{VSS VSS} {RSN VSS} {VSS VSS}} VSS] \
    [mos $nmos 1 0.5 2 PDX {A VSS VN}] \
    [mos $nmos 1 0.5 2 PDX {GN VSS AN}] \
    [mos $nmos 1 0.5 2 PDX {IBP VSS IBC}]] \
  [list \
    [list res res_high_po_0p35 {w 0.35 l 80 nx 2 guard 1} {{A AZ} {AN ANZ}} VSS]] \
  [list [mos $pmos 0.5 20 4 VSS {SF0 - - - SUH} VDD]] \
]
set ports {VDD VSS IBN IBP IBC PDN PDX}

# ---------------------------------------------------------------- measuring
# measure an item: {w h parts}, parts being {measure dx dy} of each generated cell
# relative to the item's lower-left corner (a group also gets its ring's contact box)
proc measure {it} {
    set kind [lindex $it 0]
    if {$kind ne "grp"} {
        set m [gen d[incr ::ndev] [lindex $it 1] [lindex $it 2]]
        if {$kind eq "res"} { return [dict create w [dict get $m h] h [dict get $m w] parts [list [list $m 0.0 0.0]]] }
        return [dict create w [dict get $m w] h [dict get $m h] parts [list [list $m 0.0 0.0]]]
    }
    # a group: devices 0.6 um apart (diffusion to diffusion), gate bottoms in line,
    # the ring at the kit's own spacing round them (0.425 um from diffusion and gate
    # contacts, 0.475 below the gates)
    set parts {}
    set x 0.0
    foreach sub [lindex $it 1] {
        set m [gen d[incr ::ndev] [lindex $sub 1] [lindex $sub 2]]
        lassign [dict get $m gate] ga gb gc gd
        # the diffusion reaches 0.29 um past the outer gates
        set dl [expr {$ga - 0.29}]; set dr [expr {$gc + 0.29}]
        lappend parts [list $m [expr {$x - $dl}] [expr {-$gb}]]
        set x [expr {$x + ($dr - $dl) + 0.6}]
    }
    set xr [expr {$x - 0.6}]
    set top 0.0
    foreach p $parts {
        lassign [dict get [lindex $p 0] pc] a b c d
        set top [expr {max($top, $d + [lindex $p 2])}]
    }
    # ring contact centres, relative to the first diffusion's left edge and the gates' bottom
    set rx0 -0.425; set rx1 [expr {$xr + 0.425}]
    set ry0 -0.475; set ry1 [expr {$top + 0.425}]
    set ox [expr {-$rx0 + 0.265}]; set oy [expr {-$ry0 + 0.265}]
    set shifted {}
    foreach p $parts { lassign $p m dx dy; lappend shifted [list $m [expr {$dx + $ox}] [expr {$dy + $oy}]] }
    return [dict create w [expr {$rx1 - $rx0 + 0.53}] h [expr {$ry1 - $ry0 + 0.53}] parts $shifted \
        ring [list 0.265 0.265 [expr {$rx1 - $rx0 + 0.265}] [expr {$ry1 - $ry0 + 0.265}]]]
}

# ---------------------------------------------------------------- drawing an item
# Each returns its pins {x y net layer}: a drop on metal2 (layer 2) or metal4 (4) from
# (x, y) down to the net's track in the channel below the band.
proc ringpin {x y bulk} {
    if {!$::dry} { tapv $x $y }
    return [list $x $y $bulk 2]
}
proc draw_mos {it m ox oy} {
    lassign $it kind dev params gate strips bulk
    put $m $ox $oy
    set pins {}
    lassign [dict get $m gate] ga gb gc gd
    set nf [dict get $params nf]
    set l [dict get $params l]
    set p [expr {$l + 0.29}]
    set c0 [expr {$ox + ($ga + $gc) / 2.0}]
    set sx {}; set fx {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sx [expr {$c0 + ($k - $nf/2.0) * $p}] }
    for {set k 0} {$k < $nf} {incr k} { lappend fx [expr {$c0 + ($k + 0.5 - $nf/2.0) * $p}] }
    # source/drain strips: a via at the strip's bottom end
    set y [expr {$oy + $gb + 0.16}]
    foreach x $sx n $strips {
        if {$n eq "-"} continue
        if {!$::dry} { v1 $x $y }
        lappend pins [list $x $y $n 2]
    }
    # the gate: a metal1 bar over the contacts of all fingers, its via on the first
    # finger (L >= 1) or beyond the last strip, over the ring (short gates)
    lassign [dict get $m pc] pa pb pc pd
    set yg0 [expr {$oy + $pb - 0.03}]; set yg1 [expr {$oy + $pd + 0.03}]
    set yg [expr {($yg0 + $yg1) / 2.0}]
    set xa [expr {[lindex $fx 0] - ($l/2.0 - 0.02)}]
    set xb [expr {[lindex $fx end] + ($l/2.0 - 0.02)}]
    if {$l >= 0.99} {
        set xg [lindex $fx 0]
    } else {
        set xg [expr {[lindex $sx end] + 0.57}]
        set xb [expr {$xg + 0.16}]
    }
    if {!$::dry} { rect m1 $xa $yg0 $xb $yg1; v1 $xg $yg x }
    lappend pins [list $xg $yg $gate 2]
    if {[dict exists $m ring]} {
        lassign [dict get $m ring] a b c d
        lappend pins [ringpin [expr {$ox + $a + 0.085}] [expr {$oy + $b + 0.085}] $bulk]
    }
    return $pins
}
proc draw_res {it m ox oy} {
    lassign $it kind dev params bars bulk
    # the kit draws the bars upright: turned a quarter, they lie along x, the first one
    # lowest; the kit's cell is symmetric, so the turn's sense does not matter
    if {!$::dry} {
        select cell [dict get $m name]
        rotate 90
        select clear
    }
    put $m $ox $oy
    lassign [dict get $m xpc] a b c d
    set w [dict get $params w]
    set nx [dict get $params nx]
    set pitch [expr {$nx > 1 ? ($c - $a - $w) / ($nx - 1) : 0}]
    set pins {}
    for {set k 0} {$k < $nx} {incr k} {
        set y [expr {$oy + $a + $w / 2.0 + $k * $pitch}]
        # each bar's vias stand 0.6 um further in along its contact than the bar's below,
        # so that each drop passes the contacts below it clear of their vias
        set e [expr {0.3 + 0.6 * $k}]
        foreach x [list [expr {$ox + $b + $e}] [expr {$ox + $d - $e}]] n [lindex $bars $k] {
            if {!$::dry} { v1 $x $y x }
            lappend pins [list $x $y $n 2]
        }
    }
    lassign [dict get $m ring] ra rb rc rd
    lappend pins [ringpin [expr {$ox + $rb + 0.085}] [expr {$oy + $ra + 0.085}] $bulk]
    return $pins
}
proc draw_mim {it m ox oy} {
    lassign $it kind dev params nets
    put $m $ox $oy
    lassign [dict get $m m4] a b c d
    lassign [dict get $m v3] va vb vc vd
    # the top plate's pin on its metal4, left of the bottom plate's via3 column
    set xt [expr {$ox + ($a + $va) / 2.0 - 0.7}]
    set xs [expr {$ox + ($va + $vc) / 2.0}]
    set y [expr {$oy + $b + 0.4}]
    lassign $nets nt nb
    return [list [list $xt $y $nt 4] [list $xs $y $nb 4]]
}
proc draw_item {it meas x0 y0} {
    set kind [lindex $it 0]
    set parts [dict get $meas parts]
    switch $kind {
        mos { return [draw_mos $it [lindex $parts 0 0] $x0 $y0] }
        res { return [draw_res $it [lindex $parts 0 0] $x0 $y0] }
        mim { return [draw_mim $it [lindex $parts 0 0] $x0 $y0] }
        grp {
            set pins {}
            foreach sub [lindex $it 1] p $parts {
                lassign $p m dx dy
                lappend pins {*}[draw_mos $sub $m [expr {$x0 + $dx}] [expr {$y0 + $dy}]]
            }
            lassign [dict get $meas ring] a b c d
            if {!$::dry} {
                set par [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
                box values [magic::u2i [g5 [expr {$x0 + ($a + $c) / 2.0}]]] [magic::u2i [g5 [expr {$y0 + ($b + $d) / 2.0}]]] \
                    [magic::u2i [g5 [expr {$x0 + ($a + $c) / 2.0}]]] [magic::u2i [g5 [expr {$y0 + ($b + $d) / 2.0}]]]
                sky130::guard_ring [g5 [expr {$c - $a}]] [g5 [expr {$d - $b}]] $par
            }
            lappend pins [ringpin [expr {$x0 + $a}] [expr {$y0 + $b}] [lindex $it 2]]
            return $pins
        }
    }
}

# ---------------------------------------------------------------- placement in x
set gap 1.5
set nb [llength $bands]
set ndev 0
set placed {}   ;# {band item measure x0}
set xmin 0.0
for {set b 0} {$b < $nb} {incr b} {
    set x 0.0
    set h 0.0
    foreach it [lindex $bands $b] {
        set meas [measure $it]
        lappend placed [list $b $it $meas $x]
        set x [expr {$x + [dict get $meas w] + ([lindex $it 0] eq "mim" ? 3.0 : $gap)}]
        set h [expr {max($h, [dict get $meas h])}]
    }
    # MIMs keep 1 um more from the tracks (capm.11 in Magic's rules)
    if {[lindex $bands $b 0 0] eq "mim"} { set h [expr {$h + 1.0}] }
    set bh($b) $h
}

# ---------------------------------------------------------------- channels and tracks
# a dry pass at y = 0 gives every pin's x and its channel (the band's own)
set dry 1
set pins {}
foreach p $placed {
    lassign $p b it meas x
    foreach q [draw_item $it $meas $x 0.0] { lappend pins [list $b {*}$q] }
}
set dry 0
foreach q $pins {
    lassign $q c x y net
    dict lappend netx $net $c $x
}
# a metal4 column for each net in more than one channel, at one of its pins' x, clear
# of the other columns and of the MIMs' metal4 drops
set cols {}
foreach q $pins {
    lassign $q c x y net layer
    if {$layer == 4} { lappend cols [list $x $c $c] }
}
set trunk [dict create]
foreach net [lsort [dict keys $netx]] {
    set cx [dict get $netx $net]
    set cs {}; set xs {}
    foreach {c x} $cx { lappend cs $c; lappend xs $x }
    set cs [lsort -integer -unique $cs]
    if {[llength $cs] < 2} continue
    set c0 [lindex $cs 0]; set c1 [lindex $cs end]
    set xs [lsort -real $xs]
    set found {}
    foreach d {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 8 -8 10 -10 15 -15 20 -20} {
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
    if {$found eq {}} { error "bias: no column for $net" }
    lappend cols [list $found $c0 $c1]
    dict set trunk $net [list $found $cs]
}
# the interval of each net in each channel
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
# each port's track in its first channel runs on to the left edge
set xedge [expr {$xmin - 1.5}]
foreach net $ports {
    if {![dict exists $netx $net]} { error "bias: port $net has no pin" }
    set c [lindex [lsort -integer [dict keys [dict create {*}[dict get $netx $net]]]] 0]
    lassign [dict get $ivl $c $net] a z
    dict set ivl $c $net [list [expr {$xedge + 0.3}] $z]
    dict set portc $net $c
}
# tracks packed left edge first, 1.5 um apart end to end
for {set c 0} {$c < $nb} {incr c} {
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
    set yb($b) [expr {$y - $bh($b)}]
    set ytr($b) [expr {$yb($b) - 1.0}]
    set y [expr {$ytr($b) - ($ntr($b) - 1) * 0.8 - 1.0}]
    puts "bias: band $b y [format %.3f $yb($b)] height [format %.3f $bh($b)] tracks $ntr($b)"
}
proc tracky {c net} { expr {$::ytr($c) - [dict get $::track $c $net] * 0.8} }

# ---------------------------------------------------------------- drawing
set pins {}
foreach p $placed {
    lassign $p b it meas x
    # a MIM sits 1 um above its band's bottom, clear of its channel
    set y0 [expr {$yb($b) + ([lindex $it 0] eq "mim" ? 1.0 : 0.0)}]
    foreach q [draw_item $it $meas $x $y0] { lappend pins [list $b {*}$q] }
}
property FIXED_BBOX {}
# drops to the tracks
foreach q $pins {
    lassign $q c x y net layer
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
        set a [expr {[dict exists $portc $net] && [dict get $portc $net] == $c ? $xedge + 0.3 - 0.19 : $a - 0.5}]
        rect m3 $a [expr {$yt - 0.19}] [expr {$z + 0.5}] [expr {$yt + 0.19}]
    }
}
# columns
dict for {net tv} $trunk {
    lassign $tv x cs
    set ys [lmap c $cs {tracky $c $net}]
    rect m4 [expr {$x - 0.19}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.19}] [tcl::mathfunc::max {*}$ys]
    foreach yt $ys { v3 $x $yt }
}
# ports: a metal2 pad at the left edge under the track's end
foreach net $ports {
    set c [dict get $portc $net]
    set yt [tracky $c $net]
    set xp [expr {$xedge + 0.3}]
    v2 $xp $yt
    rect m2 $xedge [expr {$yt - 0.19}] [expr {$xp + 0.14}] [expr {$yt + 0.19}]
    dict set lab $net [list [expr {$xedge + 0.15}] $yt metal2]
}

# ---------------------------------------------------------------- labels
# the ports at their pads; every other net on its first track
set labelled {}
for {set c 0} {$c < $nb} {incr c} {
    dict for {net iv} [dict get $ivl $c] {
        if {$net in $labelled || $net in $ports} continue
        lappend labelled $net
        lassign $iv a z
        dict set lab $net [list [expr {($a + $z) / 2.0}] [tracky $c $net] metal3]
    }
}
foreach net [concat $ports [lsort $labelled]] {
    lassign [dict get $lab $net] x yt layer
    box values [magic::u2i [g5 [expr {$x - 0.1}]]] [magic::u2i [g5 [expr {$yt - 0.1}]]] \
        [magic::u2i [g5 [expr {$x + 0.1}]]] [magic::u2i [g5 [expr {$yt + 0.1}]]]
    label $net c $layer
    if {$net in $ports} { port make }
}

drc on
select top cell
puts "bias: size [join [lmap v [box size] {format %.3f [magic::i2u $v]}] { x }] um"
drc check
drc catchup
puts "bias: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "bias: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
save $cell
gds write $cell.gds
quit -noprompt
