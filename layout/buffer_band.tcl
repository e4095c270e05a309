# The pin buffers' rows (gain_drv and pd_drv, which share this form): a band of one-finger
# pfets over one-finger nfets, each row in its own tap ring, every terminal straight to its
# net's metal2 track in the band's channels, tracks joined by metal3 columns. Sourced by
# layout/gain_drv.tcl and layout/pd_drv.tcl after layout/draw.tcl, whose finger and run1 it
# uses; it places what a band's spec lists and draws its straight wires, nothing more.

# metal2 tracks: track KEY passes x (track_at); draw_tracks draws each track as a metal2 line
# from its leftmost to its rightmost x, at the y that ::trk_y holds for KEY
set trk_x [dict create]
set trk_y [dict create]
proc track_at {key x} {
    if {![dict exists $::trk_y $key]} { error "no track $key" }
    dict lappend ::trk_x $key $x
}
proc draw_tracks {} {
    dict for {key xs} $::trk_x {
        set y [dict get $::trk_y $key]
        set a [tcl::mathfunc::min {*}$xs]; set z [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$a - 0.13}] [expr {$y - 0.14}] [expr {$z + 0.13}] [expr {$y + 0.14}]
    }
}
# a metal3 column at x joining tracks: a via2 on each, metal3 from the lowest to the highest
proc column {x keys} {
    set ys {}
    foreach key $keys {
        track_at $key $x
        set y [dict get $::trk_y $key]
        v2 $x $y
        lappend ys $y
    }
    rect m3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] \
        [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
# band: a row of one-finger pfets over a row of one-finger nfets, each row in its own tap
# ring, with three channels of metal2 tracks; from the bottom:
#   y0       the p-tap ring's bottom side, metal1 (VSS)
#   n        the nfets' strips go down to these tracks, a VSS strip to the ring
#   yn       the nfets' gates, contacts up
#   ypt      the p-tap ring's top side, local interconnect only: gate runs cross it on metal1
#   g        both rows' gates go to these tracks
#   ynb      the n-tap ring's bottom side, local interconnect only
#   yp       the pfets' gates, contacts down
#   p        the pfets' strips go up to these tracks, a VDD strip to the ring
#   ynt      the n-tap ring's top side, metal1 (VDD), in the band's n-well
# spec: nfets and pfets, lists of {name dev w l x left-strip right-strip gate}, and the nets
# of each channel's tracks from the bottom (ntracks, gtracks, ptracks), each a track of its
# own, keyed TAG:n:NET, TAG:g:NET, TAG:p:NET. A strip whose net starts with * joins the
# other strips of that net in its row by a metal1 bar just past their ends (neighbours'
# strips, nothing between them). Runs of two nets that would touch stop the script. The
# ring contacts' centres run from xl to xr. Returns the band's ys.
set tpitch 0.55
proc band {tag xl xr y0 spec} {
    set pt $::tpitch
    set nf [dict get $spec nfets]
    set pf [dict get $spec pfets]
    set wn 0
    foreach d $nf { set wn [expr {max($wn, [lindex $d 2])}] }
    set wp 0
    foreach d $pf { set wp [expr {max($wp, [lindex $d 2])}] }
    set y [expr {$y0 + 0.8}]
    foreach net [dict get $spec ntracks] { dict set ::trk_y $tag:n:$net $y; set y [expr {$y + $pt}] }
    set yn [expr {$y - $pt + 0.75 + $wn / 2.0}]
    set ypt [expr {$yn + $wn / 2.0 + 0.8}]
    set y [expr {$ypt + 0.6}]
    foreach net [dict get $spec gtracks] { dict set ::trk_y $tag:g:$net $y; set y [expr {$y + $pt}] }
    set ynb [expr {$y - $pt + 0.6}]
    set yp [expr {$ynb + 0.8 + $wp / 2.0}]
    set y [expr {$yp + $wp / 2.0 + 0.75}]
    foreach net [dict get $spec ptracks] { dict set ::trk_y $tag:p:$net $y; set y [expr {$y + $pt}] }
    set ynt [expr {$y - $pt + 0.8}]

    set runs {}
    foreach row {n p} devs [list $nf $pf] yr [list $yn $yp] {
        set bars [dict create]
        foreach d $devs {
            lassign $d name dev w l x left right gate
            set m [finger $name $dev $x $yr $w $l]
            foreach net [list $left $right] xs [list [dict get $m xl] [dict get $m xr]] {
                set end [dict get $m [expr {$row eq "n" ? "y0" : "y1"}]]
                if {$net eq "VSS" || $net eq "VDD"} {
                    if {$net ne [expr {$row eq "n" ? "VSS" : "VDD"}]} { error "$name: $net strip in row $row" }
                    set ye [expr {$row eq "n" ? $y0 : $ynt}]
                    run1 $xs $yr $ye 0
                    lappend runs [list $net $xs $yr $ye 0.115]
                } elseif {[string index $net 0] eq "*"} {
                    dict lappend bars $net [list $xs $end]
                } else {
                    set key $tag:$row:$net
                    track_at $key $xs
                    set ye [dict get $::trk_y $key]
                    run1 $xs $yr $ye
                    lappend runs [list $net $xs $yr $ye 0.13]
                }
            }
            set key $tag:g:$gate
            track_at $key $x
            set yg [dict get $::trk_y $key]
            set py [dict get $m py]
            rect m1 [expr {$x - 0.13}] [expr {min($py, $yg)}] [expr {$x + 0.13}] [expr {max($py, $yg)}]
            v1 $x $yg
            lappend runs [list $gate $x $py $yg 0.13]
        }
        # bars: just below the nfets' strips, just above the pfets'
        dict for {net ends} $bars {
            set xs [lmap e $ends {lindex $e 0}]
            set es [lmap e $ends {lindex $e 1}]
            set yb [expr {$row eq "n" ? [tcl::mathfunc::min {*}$es] - 0.2 : [tcl::mathfunc::max {*}$es] + 0.2}]
            foreach xs1 $xs { run1 $xs1 $yr $yb 0 }
            set a [tcl::mathfunc::min {*}$xs]; set z [tcl::mathfunc::max {*}$xs]
            rect m1 [expr {$a - 0.115}] [expr {$yb - 0.115}] [expr {$z + 0.115}] [expr {$yb + 0.115}]
            lappend runs [list $net [expr {($a + $z) / 2.0}] [expr {$yb - 0.115}] [expr {$yb + 0.115}] [expr {($z - $a) / 2.0 + 0.115}]]
        }
    }
    # no two runs of different nets within metal1's spacing (0.14) of each other, each run's
    # ends taken 0.16 longer (a via's pad)
    foreach r $runs {
        lassign $r n1 x1 a1 b1 h1
        foreach s $runs {
            lassign $s n2 x2 a2 b2 h2
            if {$n1 eq $n2} continue
            set dx [expr {abs($x1 - $x2) - $h1 - $h2}]
            set dy [expr {max(min($a2, $b2) - max($a1, $b1), min($a1, $b1) - max($a2, $b2)) - 0.32}]
            if {$dx < 0.14 && $dy < 0.14} { error "$tag: runs of $n1 and $n2 meet at x $x1, $x2" }
        }
    }

    ring p $xl $y0 $xr $ypt viagb 100
    ring n $xl $ynb $xr $ynt viagt 100
    rect nwell [expr {$xl - 0.4}] [expr {$ynb - 0.4}] [expr {$xr + 0.4}] [expr {$ynt + 0.4}]
    dict create y0 $y0 yn $yn ypt $ypt ynb $ynb yp $yp ynt $ynt
}
