# gain_drv layout: the gain pins' level shifters and buffers of wealdamp (leaves/gain_drv.spice).
# Kit devices from magic::gencell, this cell's own wires. Run from build/layout by
# `make build/layout/gain_drv.gds`; writes gain_drv.gds in the current folder.
#
# Floorplan (um, y up): four bands, one a gain, from the bottom 1, 2, 4, 8. Each band is a
# row of pfets in its n-tap ring (VDD, the block's own strap) over a row of nfets in its p-tap
# ring (VSS), every device one finger (a schematic device of nf fingers is nf fingers side by
# side, which LVS adds up in parallel); left to right:
#   the shifter     nfets  MSF MSA | MSB MSE   (MSA and MSB, the input pair, side by side)
#                   pfets      MSD | MSC       (the latch pair, side by side)
#                   mirrored about the axis between the two: the complement's node AkB on the
#                   left, Ak on the right, so that both nodes see the same devices and wiring
#   the first stage the NAND with PDN (gain 4: the detector of no pin high, then its
#                   NAND), MIP over MIN, MIQ over MIM
#   the inverter    MOP over MON
# Wires: every source/drain strip and gate goes straight on metal1 to its net's metal2 track
# (draw.tcl, band): the nfets' strips down, the pfets' strips up, both rows' gates into the
# channel between the rings; a net in more than one channel rises on a metal3 column. The
# nets that leave a band (A1, A2 and A8 to gain 4's detector, PDN to every band) and the
# supply straps run on metal3 columns at the left, over every band.
# Ports: S1..S8B and PDN (from pd_drv) at the left edge on metal2, S1N..S8P at the right
# edge on metal2, VDD and VSS at the top edge on metal2 from their metal3 straps (VDD to
# each band's n-tap ring's top side, VSS to each p-tap ring's bottom side).

set cell gain_drv
# start from an empty cell, whatever an earlier run left in this folder
file delete -force $cell.mag
load $cell -force
snap internal
drc off

# ---- drawing helpers (coordinates in um)
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] buffer_band.tcl]

set xl 0.6    ;# the rings' left side (contact centre)
set xr 30.6   ;# their right side
set xe [expr {$xr + 0.6}] ;# the right edge
# metal3 columns over every band: the straps, PDN, and each shifter's output to gain 4
set xvss 1.4
set xvdd 2.2
set xpdn 3.0
set xa [dict create 1 3.8 2 4.6 8 5.4]
# each band's own columns
set xab 11.0  ;# AkB
set xsp 17.8  ;# SkP (gains 1, 2, 8)
set xsn 18.6  ;# SkN

# the pin pair that each band's shifter takes: its own gain's
set pinof {1 1 2 2 4 4 8 8}

# ---- the shifter of gain k, the same in every band: {name dev W L x left right gate}
proc shifter {k} {
    set a A$k; set b A${k}B; set s S[dict get $::pinof $k]
    list \
        [list [list msf$k nfet_01v8 0.42 0.15 6.6 VSS $b $a] \
              [list msa$k nfet_01v8 1 0.15 7.8 $b VSS $s] \
              [list msb$k nfet_01v8 1 0.15 9.0 VSS $a ${s}B] \
              [list mse$k nfet_01v8 0.42 0.15 10.2 $a VSS $b]] \
        [list [list msd$k pfet_01v8 1 0.5 7.65 VDD $b $a] \
              [list msc$k pfet_01v8 1 0.5 9.15 $a VDD $b]]
}

# ---- gains 1, 2 and 8: the shifter, the NAND (MIP, MIQ; MIN, MIM) and the inverter
proc gainband {k} {
    lassign [shifter $k] nf pf
    set a A$k; set p S${k}P; set n S${k}N; set y y$k
    lappend nf \
        [list min${k}a nfet_01v8 3 0.15 11.8 $y $p $a] \
        [list min${k}b nfet_01v8 3 0.15 13.0 $p $y $a] \
        [list mim${k}a nfet_01v8 3 0.15 14.2 VSS $y PDN] \
        [list mim${k}b nfet_01v8 3 0.15 15.4 $y VSS PDN] \
        [list mon$k nfet_01v8 1 0.15 16.6 VSS $n $p]
    lappend pf \
        [list mip${k}a pfet_01v8 3 0.15 11.8 VDD $p $a] \
        [list mip${k}b pfet_01v8 3 0.15 13.0 $p VDD $a] \
        [list miq$k pfet_01v8 2 0.15 14.2 VDD $p PDN] \
        [list mop$k pfet_01v8 2 0.15 16.6 VDD $n $p]
    # gate tracks: a pfet's track above that of the nfet under it (MSD over MSA, MSC over MSB)
    set s S[dict get $::pinof $k]
    dict create nfets $nf pfets $pf \
        ntracks [list A${k}B $a $p $y $n] \
        gtracks [list $s ${s}B PDN $p $a A${k}B] \
        ptracks [list $a A${k}B $p $n]
}

# ---- gain 4: the shifter, the detector of no pin high (NONE: A1, A2 and A8 all low), the
# NAND of (A4 or NONE) with PDN and the inverter
proc band4 {} {
    lassign [shifter 4] nf pf
    lappend nf \
        [list mz1n nfet_01v8 1 0.15 11.8 VSS NONE A1] \
        [list mz2n nfet_01v8 1 0.15 13.0 NONE VSS A2] \
        [list mz8n nfet_01v8 1 0.15 14.2 VSS NONE A8] \
        [list mi4na nfet_01v8 3 0.15 15.4 y4n S4P A4] \
        [list mi4nb nfet_01v8 3 0.15 16.6 S4P y4n A4] \
        [list mi4la nfet_01v8 3 0.15 17.8 VSS y4n PDN] \
        [list mi4lb nfet_01v8 3 0.15 19.0 y4n VSS PDN] \
        [list mi4ma nfet_01v8 3 0.15 20.2 y4n S4P NONE] \
        [list mi4mb nfet_01v8 3 0.15 21.4 S4P y4n NONE] \
        [list mo4n nfet_01v8 1 0.15 26.2 VSS S4N S4P]
    # the detector's series pfets join strip to strip (z1, z2)
    lappend pf \
        [list mz1p pfet_01v8 3 0.15 11.8 VDD *z1 A1] \
        [list mz2p pfet_01v8 3 0.15 13.0 *z1 *z2 A2] \
        [list mz8p pfet_01v8 3 0.15 14.2 *z2 NONE A8] \
        [list mi4pa pfet_01v8 3 0.15 15.4 VDD y4 A4] \
        [list mi4pb pfet_01v8 3 0.15 16.6 y4 VDD A4] \
        [list mi4pc pfet_01v8 3 0.15 17.8 VDD y4 A4] \
        [list mi4pd pfet_01v8 3 0.15 19.0 y4 VDD A4] \
        [list mi4qa pfet_01v8 3 0.15 20.2 S4P y4 NONE] \
        [list mi4qb pfet_01v8 3 0.15 21.4 y4 S4P NONE] \
        [list mi4qc pfet_01v8 3 0.15 22.6 S4P y4 NONE] \
        [list mi4qd pfet_01v8 3 0.15 23.8 y4 S4P NONE] \
        [list mi4r pfet_01v8 2 0.15 25.0 VDD S4P PDN] \
        [list mo4p pfet_01v8 2 0.15 26.2 VDD S4N S4P]
    # gate tracks: A4 above S4 (MSD over MSA) and PDN (MI4PC, MI4PD over MI4LA, MI4LB),
    # A4B above S4B (MSC over MSB)
    dict create nfets $nf pfets $pf \
        ntracks {A4B A4 NONE S4P y4n S4N} \
        gtracks [list S[dict get $::pinof 4] S[dict get $::pinof 4]B PDN A1 A2 A8 NONE S4P A4 A4B] \
        ptracks {A4 A4B NONE y4 S4P S4N}
}

# ---- the bands, from the bottom
set y0 0.6
set ys [dict create]
foreach k {1 2 4 8} {
    set spec [expr {$k == 4 ? [band4] : [gainband $k]}]
    set b [band $k $xl $xr $y0 $spec]
    dict set ys $k $b
    set y0 [expr {[dict get $b ynt] + 1.4}]
}
property FIXED_BBOX {}

# ---- each band's own columns
foreach k {1 2 8} {
    column [dict get $xa $k] [list $k:n:A$k $k:g:A$k $k:p:A$k]
    column $xsp [list $k:n:S${k}P $k:g:S${k}P $k:p:S${k}P]
    column $xsn [list $k:n:S${k}N $k:p:S${k}N]
}
foreach k {1 2 4 8} { column $xab [list $k:n:A${k}B $k:g:A${k}B $k:p:A${k}B] }
column 27.4 {4:n:A4 4:g:A4 4:p:A4}
column 28.2 {4:n:NONE 4:g:NONE 4:p:NONE}
column 29.0 {4:n:S4P 4:g:S4P 4:p:S4P}
column 29.8 {4:n:S4N 4:p:S4N}

# ---- the columns over every band: gain 1, 2 and 8's shifter outputs to gain 4's detector,
# PDN to every band
column [dict get $xa 1] {1:p:A1 4:g:A1}
column [dict get $xa 2] {2:p:A2 4:g:A2}
column [dict get $xa 8] {4:g:A8 8:n:A8}
column $xpdn {1:g:PDN 2:g:PDN 4:g:PDN 8:g:PDN}

# ---- the pins' ends: inputs at the left edge, outputs at the right edge
foreach k {1 2 4 8} {
    set s S[dict get $pinof $k]
    track_at $k:g:$s 0.13
    track_at $k:g:${s}B 0.13
    track_at $k:g:S${k}P [expr {$xe - 0.13}]
    track_at $k:p:S${k}N [expr {$xe - 0.13}]
}
track_at 1:g:PDN 0.13
draw_tracks

# ---- supply straps on metal3: VDD to each n-tap ring's top side, VSS to each p-tap ring's
# bottom side, both up to the top edge
set ytop [expr {[dict get $ys 8 ynt] + 1.4}]
set yst [expr {$ytop - 0.4}]
foreach {net x side} [list VDD $xvdd ynt VSS $xvss y0] {
    foreach k {1 2 4 8} {
        set y [dict get $ys $k $side]
        v1 $x $y
        v2 $x $y
    }
    set ylo [dict get $ys 1 $side]
    rect m3 [expr {$x - 0.19}] [expr {$ylo - 0.19}] [expr {$x + 0.19}] [expr {$yst + 0.19}]
    v2 $x $yst
    rect m2 [expr {$x - 0.14}] $yst [expr {$x + 0.14}] $ytop
}

# ---- labels: the ports at the edges, in the subcircuit's order
pin VDD m2 [expr {$xvdd - 0.14}] [expr {$ytop - 0.2}] [expr {$xvdd + 0.14}] $ytop 1
pin VSS m2 [expr {$xvss - 0.14}] [expr {$ytop - 0.2}] [expr {$xvss + 0.14}] $ytop 1
proc edge {net key side} {
    set y [dict get $::trk_y $key]
    if {$side eq "l"} {
        pin $net m2 0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}] 1
    } else {
        pin $net m2 [expr {$::xe - 0.3}] [expr {$y - 0.1}] $::xe [expr {$y + 0.1}] 1
    }
}
# the pins in the subcircuit's order, each at the band whose shifter takes it
set bandof [dict create]
dict for {k p} $pinof { dict set bandof $p $k }
foreach p {1 2 4 8} { set k [dict get $bandof $p]; edge S$p $k:g:S$p l }
foreach p {1 2 4 8} { set k [dict get $bandof $p]; edge S${p}B $k:g:S${p}B l }
edge PDN 1:g:PDN l
foreach k {1 2 4 8} {
    edge S${k}N $k:p:S${k}N r
    edge S${k}P $k:g:S${k}P r
}

drc on
select top cell
puts "gain_drv: size [lmap v [box size] {magic::i2u $v}]"
# Magic checks each generated device by itself as well: the kit's one-finger L 0.15
# devices carry a gate pad of 0.067 um2 of metal1 (met1.6 asks 0.083), which this cell's
# metal1 run from the pad covers. The count is taken on a flat copy of the cell, which is
# then dropped; the GDS keeps the devices as cells.
flatten ${cell}_flat
load ${cell}_flat
select top cell
drc check
drc catchup
puts "gain_drv: magic drc count [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "gain_drv: drc: $why: [llength $boxes] at [lmap b [lrange $boxes 0 5] {lmap v $b {magic::i2u $v}}]"
}
load $cell
cellname delete ${cell}_flat
save $cell
gds write $cell.gds
quit -noprompt
