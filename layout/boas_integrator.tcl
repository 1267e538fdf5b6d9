# BOAS integrator (um, axis at x = 0): C_INT left and C_HOLD right as two MIM plates in the same
# orientation, the switch row on the axis below them, the RST driver in a column under the
# switches, and the off devices of Y below C_HOLD. X and Y run on metal3 as mirror images.

drc off
cellname create boas_integrator
load boas_integrator
box 0um 0um 0um 0um

# geometry helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc wire {layer half x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc m1 {x1 y1 x2 y2} { wire metal1 0.115 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { wire metal2 0.14 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.2 $x1 $y1 $x2 $y2 }

# via1 with its longer metal enclosure along y (v), so that strips 0.44 apart keep their
# spacing, or along x (h) on a gate bar
proc via1 {x y {along v}} {
    set hx [expr {$along eq "h" ? 0.16 : 0.13}]
    set hy [expr {$along eq "h" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Device from the kit's generator, placed by the centre of its channel. guard 0 leaves the
# body to a tap drawn here. contacts "bottom" leaves the gate contact on the lower end only,
# which takes 0.31 um of poly off the upper end and moves the channel 0.155 um up in the cell.
# cover is the share of the channel width that the source and drain contacts and their metal
# span, centred on the channel.
proc dev {name type w l x y guard {contacts both} {cover 100}} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard $guard
    dict set p topc [expr {$contacts ne "bottom"}]
    dict set p botc 1
    foreach key {diffcov viasrc viadrn} { dict set p $key $cover }
    dict set p full_metal [expr {$cover == 100}]
    set shift [expr {$contacts eq "bottom" ? -0.155 : 0}]

    # The generator puts the cell at the box, and Magic refuses to put it on an equal one.
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) * 0.0025}]um [expr {$y + $shift - ($y2 - $y1) * 0.0025}]um
    set ::dev($name) [list $type $w $l $x $y $contacts]

    # a gate bar of a short device is below metal1's minimum area unless it is widened
    if {$l < 0.33} {
        foreach end [expr {$contacts eq "bottom" ? {-1} : {1 -1}}] {
            set edge [expr {$y + $end * [bar $name]}]
            rect metal1 [expr {$x - 0.17}] $edge [expr {$x + 0.17}] [expr {$edge + $end * 0.26}]
        }
    }
}

# Terminals of a generated device: strips at l/2 + 0.145 either side of the centre, gate bars
# from w/2 + 0.16 (n) or 0.205 (p) outwards, guard-ring sides at l/2 + 0.715 and ends at
# w/2 + 0.785 (n) or 0.83 (p).
proc strip {name side} {
    lassign $::dev($name) type w l x y
    expr {$x + $side * ($l / 2.0 + 0.145)}
}

proc bar {name} {
    lassign $::dev($name) type w l x y
    expr {$w / 2.0 + ([string match p* $type] ? 0.205 : 0.16)}
}

# centre of the gate contact on the top (end 1) or bottom (end -1) bar
proc bary {name end} {
    lassign $::dev($name) type w l x y
    expr {$y + $end * ([bar $name] + 0.13)}
}

proc ringx {name side} {
    lassign $::dev($name) type w l x y
    expr {$x + $side * ($l / 2.0 + 0.715)}
}

proc ringy {name side} {
    lassign $::dev($name) type w l x y
    expr {$y + $side * ($w / 2.0 + ([string match p* $type] ? 0.83 : 0.785))}
}

# strip joined to the ring side beyond it, at height yt
proc tie {name side yt} {
    set rx [ringx $name $side]
    m1 [strip $name $side] $yt $rx $yt
    mcon $rx $yt
}

# Tap line 0.17 wide on the centre line from x1 y1 to x2 y2, contacted to metal1. The
# contacts stop short of the ends, where lines meet.
proc tapline {x1 y1 x2 y2} {
    set dx [expr {$x1 == $x2 ? 0 : 0.45}]
    set dy [expr {$y1 == $y2 ? 0 : 0.45}]
    wire psubdiff 0.085 $x1 $y1 $x2 $y2
    wire locali 0.085 $x1 $y1 $x2 $y2
    wire metal1 0.145 $x1 $y1 $x2 $y2
    wire psc 0.085 [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    wire mcon 0.085 [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
}

proc label_on {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Capacitors. The two plates are copies of one cell, shifted and not mirrored. Each top plate
# leaves by a metal4 leg from its lower edge, 5 um from the axis, at the mirror image of the other's.
set plate_x 14.0
set plate_y 15.5
foreach {name side} {cint -1 chold 1} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 22.21
    dict set p l 22.21
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$side * $plate_x - ($x2 - $x1) * 0.0025}]um [expr {$plate_y - ($y2 - $y1) * 0.0025}]um
}

# VSS frame: metal3 along the top and the left side of each bottom plate, so that both plates
# have the same neighbours. The left side of C_INT runs on down to the rail.
set bus_y 2.6
set vss_y -17.5
set plate_edge 12.035
set top [expr {$plate_y + 11.305}]
rect metal3 [expr {-$plate_x - $plate_edge}] $top [expr {$plate_x + $plate_edge}] [expr {$top + 1.0}]
foreach side {-1 1} {
    set xf [expr {$side * $plate_x - $plate_edge}]
    set bottom [expr {$side < 0 ? $vss_y - 0.2 : $plate_y - 11.305}]
    rect metal3 $xf $bottom [expr {$xf + 1.0}] $top
}
via2 [expr {-$plate_x - $plate_edge + 0.5}] $vss_y
via1 [expr {-$plate_x - $plate_edge + 0.5}] $vss_y

# X and Y buses under the plates, with the top-plate legs
foreach side {-1 1} {
    set xl [expr {$side * 5.0}]
    m3 [expr {$side * 0.8}] $bus_y [expr {$side * 17.795}] $bus_y
    via3 $xl $bus_y
    rect metal4 [expr {$xl - 0.3}] $bus_y [expr {$xl + 0.3}] [expr {$plate_y - 10.5}]
}

# Switch row S_R(X), S_EQ, S_R(Y), mirror-symmetric: VRST, X, X, Y, Y, VRST from the left.
# The gates are contacted below only, on one rstp bar, so nothing but X and Y leaves upwards.
dev srx nfet_01v8 2 0.15 -1.6 0 0 bottom
dev seq nfet_01v8 2 0.15 0 0 0 bottom
dev sry nfet_01v8 2 0.15 1.6 0 0 bottom
tapline -2.5 -2.1 2.5 -2.1
tapline -2.5 1.6 2.5 1.6
tapline -2.5 -2.1 -2.5 1.6
tapline 2.5 -2.1 2.5 1.6

foreach {side a b} {-1 srx seq 1 sry seq} {
    set outer [strip $a $side]
    set inner [strip $a [expr {-$side}]]
    set middle [strip $b $side]
    via1 $inner 0.84
    via1 $middle 0.84
    wire metal2 0.13 $inner 0.84 $middle 0.84
    m2 [expr {$side * 0.8}] 0.84 [expr {$side * 0.8}] $bus_y
    via2 [expr {$side * 0.8}] $bus_y
    via1 $outer -0.84
    m2 $outer -0.84 $outer -2.9
    via2 $outer -2.9
}
rect metal1 -1.77 [expr {-[bar seq]}] 1.77 [expr {-[bar seq] - 0.26}]
via1 0 [bary seq -1] h

# RST driver, one column with the drains on the axis: rstp inverter above, RST inverter below
dev drv2n nfet_01v8 1 0.15 -0.22 -4.6 1
dev drv2p pfet_01v8 2 0.15 -0.22 -8.5 1
dev drv1p pfet_01v8 0.84 0.15 -0.22 -12.2 1
dev drv1n nfet_01v8 0.42 0.15 -0.22 -15.2 1
rect nwell -1.275 -11.0 0.835 -10.3

# rstp from the drains up to the switch gates, rsta from the lower drains to the upper gates
m2 0 [bary seq -1] 0 -8.5
via1 0 -4.6
via1 0 -8.5
m1 -0.22 [bary drv2n -1] -0.22 [bary drv2p 1]
via1 0 -12.2
via1 0 -15.2
via1 0 [bary drv2p -1] h
m2 0 -15.2 0 [bary drv2p -1]
m1 -0.22 [bary drv1p -1] -0.22 [bary drv1n 1]
via1 -0.22 [bary drv1n -1] h
m2 -0.22 [bary drv1n -1] -0.22 -19.6

# driver supplies: sources to their rings, VSS up to the switch tap and down to the rail,
# VDD out to the right on metal2
foreach name {drv2n drv2p drv1p drv1n} {
    tie $name -1 [lindex $::dev($name) 4]
}
m1 [ringx drv2n -1] -4.6 [ringx drv2n -1] -2.1
m1 [ringx drv1n -1] -15.2 [ringx drv1n -1] $vss_y
m1 -2.5 -2.1 -2.5 $vss_y
foreach name {drv2p drv1p} {
    set yd [lindex $::dev($name) 4]
    mcon [ringx $name 1] $yd
    m1 [ringx $name 1] $yd 2.5 $yd
    via1 2.5 $yd
}
m2 2.5 -8.5 2.5 -19.0

# Off devices of Y. The nfet copy is two 10/0.5 halves with their contacts on the middle 40% of
# the strips and the drains outside, as the mirror draws its output cascode, and the pfet copy
# two 15/0.5 halves in one VREF well, drawn the same way. Their drains stand more than 8 um from
# rstp and rsta, beyond the reach of Magic's coupling extraction, since X has nothing at the
# mirror position. 4 um closer, rstp and rsta reached Y alone with 0.03 and 0.02 fF.
dev offma nfet_01v8 10 0.5 9.0 -4.5 1 bottom 40
dev offmb nfet_01v8 10 0.5 11.4 -4.5 1 bottom 40
dev offca pfet_01v8_lvt 15 0.5 14.6 -7.0 1 bottom 40
dev offcb pfet_01v8_lvt 15 0.5 17.4 -7.0 1 bottom 40
rect nwell 13.37 -15.8 18.63 1.5
foreach {name side yv} {offma -1 -3.3 offmb 1 -3.3 offca -1 -4.4 offcb 1 -4.4} {
    set xd [strip $name $side]
    via1 $xd $yv
    m2 $xd $yv $xd $bus_y
    via2 $xd $bus_y
}

# nfet halves: sources to VRST, gates to the ring, rings to VSS
foreach {name side} {offma 1 offmb -1} {
    set xs [strip $name $side]
    via1 $xs -2.9
    via2 $xs -2.9
    set x [lindex $::dev($name) 3]
    set yr [ringy $name -1]
    m1 $x [bary $name -1] $x $yr
    mcon $x $yr
    m1 $x $yr $x $vss_y
}
m3 -1.82 -2.9 [strip offmb -1] -2.9

# pfet halves: sources and wells on VREF, gates to VDD
m1 [strip offca 1] -7.0 [strip offcb -1] -7.0
mcon [ringx offca 1] -7.0
mcon [ringx offcb -1] -7.0
via1 16.0 -7.0
m2 16.0 -7.0 16.0 -19.6
foreach name {offca offcb} {
    set x [lindex $::dev($name) 3]
    via1 $x [bary $name -1] h
    m2 $x [bary $name -1] $x -19.0
    via1 $x -19.0
}

# rails
m1 [expr {-$plate_x - $plate_edge}] $vss_y 11.5 $vss_y
wire metal1 0.145 2.3 -19.0 17.6 -19.0
via1 2.5 -19.0

# ports
label_on VSS metal1 -20.0 $vss_y
label_on VDD metal1 10.0 -19.0
label_on X metal3 -17.795 $bus_y
label_on Y metal3 17.795 $bus_y
label_on VRST metal3 3.0 -2.9
label_on VREF metal2 16.0 -19.6
label_on RST metal2 -0.22 -19.6

file mkdir build/layout
gds write build/layout/boas_integrator.gds
quit -noprompt
