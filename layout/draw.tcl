# Drawing helpers that every layout script of wealdamp sources (layout/*.tcl):
# rectangles on the 5 nm grid, via stacks, pins and labels, a kit device placed by
# the centre of its gate or generated apart and measured, the kit's own tap ring.
# They draw; they do not place or route. Coordinates in um, y up.
# A script sets `dry 1` for a pass that only computes (rect and put then draw nothing).

set dry 0
set ngen 0

# ---- rectangles and via stacks
proc g5 {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x0 y0 x1 y1} {
    if {$::dry} return
    set a [g5 [expr {min($x0,$x1)}]]; set b [g5 [expr {min($y0,$y1)}]]
    set c [g5 [expr {max($x0,$x1)}]]; set d [g5 [expr {max($y0,$y1)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
proc sq {layer x y hx hy} { set x [g5 $x]; set y [g5 $y]; rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }
# via1 with its metal1 pad long in x (on a gate bar) or in y (on a strip)
proc v1 {x y {dir y}} {
    if {$dir eq "x"} { sq m1 $x $y 0.16 0.13 } else { sq m1 $x $y 0.13 0.16 }
    sq m2 $x $y 0.13 0.16
    sq via1 $x $y 0.13 0.13
}
proc v2 {x y} { sq m2 $x $y 0.14 0.19; sq m3 $x $y 0.19 0.19; sq via2 $x $y 0.14 0.14 }
proc v3 {x y} { sq m3 $x $y 0.19 0.19; sq m4 $x $y 0.19 0.19; sq via3 $x $y 0.16 0.16 }
# via1 to via3 stacked, with metal3 drawn ext um on from the via (metal3's area)
proc v14 {x y dir ext} {
    v1 $x $y $dir; v2 $x $y; v3 $x $y
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19 * ($ext < 0 ? -1 : 1)}] [expr {$x + 0.19}] [expr {$y + $ext}]
}
# contact from a tap ring's local interconnect up to metal2
proc tapv {x y} { rect li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.3}]; sq mcon $x $y 0.085 0.085; v1 $x $y }

# ---- kit devices generated apart and measured, then moved into place
# gen: draw a kit device at the origin and measure it (um, relative to its cell's
# lower-left corner). Returns a dict: width, height, ring (contact bbox), gate bbox,
# polycont bbox, xpolycontact bbox, metal4 and via3 bboxes (MIM).
proc bbox_of {layer} {
    select top cell
    select area $layer
    set r [select bbox]
    select clear
    lassign $r a b c d
    if {$c - $a < 4} { return {} }
    return [list [magic::i2u $a] [magic::i2u $b] [magic::i2u $c] [magic::i2u $d]]
}
proc gen {name dev params} {
    # each new device stands apart until it is placed: two equal ones may not overlap
    incr ::ngen
    set p [magic::u2i [expr {$::ngen * 40}]]
    box values $p [magic::u2i 3000] $p [magic::u2i 3000]
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$params
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] lx ly ux uy
    set ox [magic::i2u $lx]; set oy [magic::i2u $ly]
    set m [dict create name $name w [expr {[magic::i2u $ux] - $ox}] h [expr {[magic::i2u $uy] - $oy}]]
    if {[dict exists $params botc]} { dict set m botc [dict get $params botc] }
    foreach {key layers} {gate {nmos nmoslvt pmos} pc {polycont} ring {psubdiffcont nsubdiffcont}
            xpc {xpolycontact} m4 {metal4} v3 {via3} m3 {metal3}} {
        foreach l $layers {
            set b [bbox_of $l]
            if {$b ne {}} {
                lassign $b a b2 c d
                dict set m $key [list [expr {$a-$ox}] [expr {$b2-$oy}] [expr {$c-$ox}] [expr {$d-$oy}]]
                break
            }
        }
    }
    load $::cell
    return $m
}
proc put {m x0 y0} {
    if {$::dry} return
    select cell [dict get $m name]
    move to [magic::u2i [g5 $x0]] [magic::u2i [g5 $y0]]
    select clear
}

# ---- via1 with pads, pins, devices placed by their gate, tap rings, strips
proc via {x y {dir v}} {
    set a 0.13
    set b [expr {$dir eq "v" ? 0.16 : 0.13}]
    set c [expr {$dir eq "v" ? 0.13 : 0.16}]
    rect m1 [expr {$x-$c}] [expr {$y-$b}] [expr {$x+$c}] [expr {$y+$b}]
    rect m2 [expr {$x-$c}] [expr {$y-$b}] [expr {$x+$c}] [expr {$y+$b}]
    rect via1 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}
proc pin {name layer x0 y0 x1 y1 {port 0}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {$port} {port make}
}
# place a kit device (no guard ring of its own) with the centre of its gate area at x y
proc place {name dev gate x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name {*}$args guard 0
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] lx ly
    select area $gate
    lassign [select bbox] gx0 gy0 gx1 gy1
    load $::cell
    # the instance's lower-left corner now sits at 0 0
    set dx [expr {[magic::u2i $x] - (($gx0 + $gx1) / 2.0 - $lx)}]
    set dy [expr {[magic::u2i $y] - (($gy0 + $gy1) / 2.0 - $ly)}]
    select cell $name
    move to [expr {round($dx)}] [expr {round($dy)}]
    select clear
}
# tap ring drawn by the kit's own guard-ring routine, contact centres at x0 y0 x1 y1
proc ring {kind x0 y0 x1 y1 args} {
    if {$kind eq "p"} {
        set d {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set d {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set p [dict merge $sky130::ruleset $d $args]
    box values [magic::u2i [expr {($x0 + $x1) / 2.0}]] [magic::u2i [expr {($y0 + $y1) / 2.0}]] \
        [magic::u2i [expr {($x0 + $x1) / 2.0}]] [magic::u2i [expr {($y0 + $y1) / 2.0}]]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $p
}
# m1 of strip k (0..nf) of a device centred at cx with finger pitch p = L + 0.29
proc sx {cx nf p k} { expr {$cx + ($k - $nf / 2.0) * $p} }
# vertical m1 on a source/drain strip column
proc strip {x y0 y1} { rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1 }

# ---- rows of one-finger devices, each terminal straight to its net's metal2 track
# finger: a one-finger kit device (no guard ring of its own) with the centre of its gate at
# x y, its gate contact up for an nfet and down for a pfet. Returns the x of its gate and of
# its two source/drain strips (the kit's strips stand L/2 + 0.145 from the gate's centre),
# the strips' ends and the y of its gate contact's centre.
proc finger {name dev x y w l} {
    set nfet [string match nfet* $dev]
    set gl [expr {$nfet ? "nmos" : "pmos"}]
    place $name $dev $gl $x $y w $w l $l nf 1 topc $nfet botc [expr {1 - $nfet}]
    # the gate contact, measured in the device's own cell against its gate
    load [instance list celldef $name]
    select top cell
    select area $gl
    lassign [select bbox] a b c d
    select clear
    select top cell
    select area polycont
    lassign [select bbox] e f g h
    select clear
    load $::cell
    set dx [expr {$l / 2.0 + 0.145}]
    dict create x $x xl [expr {$x - $dx}] xr [expr {$x + $dx}] \
        y0 [expr {$y - $w / 2.0}] y1 [expr {$y + $w / 2.0}] \
        py [expr {$y + [magic::i2u [expr {(($f + $h) - ($b + $d)) / 2.0}]]}]
}
# a metal1 run a strip wide at x from y0 to y1, with via1 at y1 unless via is 0
proc run1 {x y0 y1 {via 1}} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
    if {$via} { v1 $x $y1 }
}
