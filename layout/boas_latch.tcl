# BOAS latch, mirror-symmetric about x = 0 (um). Every device carries its own guard ring, which
# is its well or substrate tap. Signals run vertically on metal2 and horizontally on metal3,
# supplies on metal1 rails fed from a VDD bar at the left and a VSS bar at the right.

drc off
cellname create boas_latch
load boas_latch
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
proc m2 {x1 y1 x2 y2} { wire metal2 0.07 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.15 $x1 $y1 $x2 $y2 }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# one-finger device from the kit's generator, placed by its centre
proc dev {name type w l x y} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) * 0.0025}]um [expr {$y - ($y2 - $y1) * 0.0025}]um
    set ::dev($name) [list $type $w $l $x $y]

    # a gate bar of a short device is below metal1's minimum area unless it is widened
    set half [expr {max(0.17, $l / 2.0 - 0.02)}]
    foreach end {1 -1} {
        set edge [expr {$y + $end * ($w / 2.0 + ([string match p* $type] ? 0.205 : 0.16))}]
        rect metal1 [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$edge + $end * 0.26}]
    }
}

# The generator puts the source and drain strips l/2 + 0.145 from the centre, the guard-ring sides
# at l/2 + 0.715 and the gate bars 0.16 (n) or 0.205 (p) beyond the channel ends.
proc stripx {name side} {
    lassign $::dev($name) type w l x y
    expr {$x + $side * ($l / 2.0 + 0.145)}
}

proc ringx {name side} {
    lassign $::dev($name) type w l x y
    expr {$x + $side * ($l / 2.0 + 0.715)}
}

proc strip {name side {dy 0}} {
    lassign $::dev($name) type w l x y
    via1 [stripx $name $side] [expr {$y + $dy}]
}

# via on the top (end 1) or bottom (end -1) gate bar at dx from the device centre, returned as x y
proc gate {name end {dx 0}} {
    lassign $::dev($name) type w l x y
    set edge [expr {$y + $end * ($w / 2.0 + ([string match p* $type] ? 0.205 : 0.16))}]
    set xv [expr {$x + $dx}]
    set outer [expr {$edge + $end * 0.26}]
    rect metal1 [expr {min($x, $xv) - 0.16}] $edge [expr {max($x, $xv) + 0.16}] $outer
    rect metal2 [expr {$xv - 0.16}] $edge [expr {$xv + 0.16}] $outer
    rect via1 [expr {$xv - 0.13}] $edge [expr {$xv + 0.13}] $outer
    list $xv [expr {($edge + $outer) / 2.0}]
}

# strip joined to its guard ring, and the ring side run to a rail at height rail
proc tie {name side rail} {
    lassign $::dev($name) type w l x y
    set rx [ringx $name $side]
    m1 [stripx $name $side] $y $rx $y
    mcon $rx $y
    m1 $rx $y $rx $rail
}

# guard ring alone to a rail
proc body {name side rail} {
    lassign $::dev($name) type w l x y
    set rx [ringx $name $side]
    mcon $rx $y
    m1 $rx $y $rx $rail
}

# metal2 from a via to a metal3 track at height track
proc drop {xy track} {
    lassign $xy x y
    m2 $x $y $x $track
    via2 $x $track
}

proc label_on {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# supply rails and bars
foreach {y right} {65 0 38.6 8 21.9 7.4 12.1 1.6} { m1 -17 $y $right $y }
foreach {y left} {22.7 -8.8 12.9 -5.3 0 -5.3} { m1 $left $y 17 $y }
m1 -17 12.1 -17 65
m1 17 0 17 22.7

# tail
dev tail pfet_01v8 6 0.15 0 60
tie tail -1 65
m1 [stripx tail 1] 60 1.4 60
m1 1.4 60 1.4 54

# input pair, X Y Y X, and the kickback dummies at the ends
dev inxa pfet_01v8_lvt 7 3 -7.44 48.5
dev inya pfet_01v8_lvt 7 3 -2.48 48.5
dev inyb pfet_01v8_lvt 7 3 2.48 48.5
dev inxb pfet_01v8_lvt 7 3 7.44 48.5
dev dumx pfet_01v8_lvt 9.5 3 -13.67 48.5
dev dumy pfet_01v8_lvt 9.5 3 13.67 48.5
m1 -9.655 54 9.655 54
foreach {name side} {inxa -1 inya 1 inyb -1 inxb 1} { tie $name $side 54 }

# regeneration, output buffers and resets
dev lpx pfet_01v8_lvt 4 0.45 -1.23 32
dev lpy pfet_01v8_lvt 4 0.45 1.23 32
dev sxp pfet_01v8 1 0.15 -3.515 30.5
dev syp pfet_01v8 1 0.15 3.515 30.5
dev rpx nfet_01v8 0.84 0.8 -7.52 36.5
dev rpy nfet_01v8 0.84 0.8 7.52 36.5
dev lnx nfet_01v8 1.5 0.35 -1.23 25
dev lny nfet_01v8 1.5 0.35 1.23 25
dev sxn nfet_01v8 1 0.15 -3.515 25
dev syn nfet_01v8 1 0.15 3.515 25
dev rox nfet_01v8 0.84 0.15 -5.625 25
dev roy nfet_01v8 0.84 0.15 5.625 25

# The wells of the regeneration PMOS and the output-buffer PMOS, all on VDD, are joined, since their
# generated edges leave gaps below the nwell spacing.
rect nwell -4.57 28.905 4.57 32.095
rect nwell -2.46 28.905 2.46 35.095

# SR latch and output
dev q1p pfet_01v8 0.84 0.15 -4.22 19.5
dev q2p pfet_01v8 0.84 0.15 -2.11 19.5
dev qb2p pfet_01v8 0.84 0.15 2.11 19.5
dev qb1p pfet_01v8 0.84 0.15 4.22 19.5
dev op pfet_01v8 1.68 0.15 0 19.5
dev q1n nfet_01v8 0.84 0.15 -4.22 14.5
dev q2n nfet_01v8 0.84 0.15 -2.11 14.5
dev qb2n nfet_01v8 0.84 0.15 2.11 14.5
dev qb1n nfet_01v8 0.84 0.15 4.22 14.5
dev on nfet_01v8 0.84 0.15 0 14.5

# clock buffer
dev buf1p pfet_01v8 0.84 0.15 -4.22 8.5
dev buf2p pfet_01v8 1.68 0.15 -2.11 8.5
dev buf3p pfet_01v8 4 0.15 0 8.5
dev dbp pfet_01v8 2 0.15 2.11 8.5
dev buf1n nfet_01v8 0.42 0.15 -4.22 2.5
dev buf2n nfet_01v8 0.84 0.15 -2.11 2.5
dev buf3n nfet_01v8 2 0.15 0 2.5
dev dbn nfet_01v8 1 0.15 2.11 2.5

# Input row. In each half the px and py drains face each other, and the tracks run X, px, py, Y
# from the top, so that px and py see the same neighbours. On the extracted latch a 0.1 fF
# difference between them moves the offset by about 1 mV.
array set track {X 42.9 px 41.6 py 40.3 Y 39.0 outx 27.0 outy 28.3 q 15.9 qb 17.3 shield_low 26.0 shield_high 29.3}
foreach {net reach} {X 13.67 px 7.5 py 7.5 Y 13.67} {
    wire metal3 0.15 -$reach $track($net) $reach $track($net)
}
foreach {name side drain gate dx} {inxa 1 px X 0.6 inya -1 py Y -0.6 inyb 1 py Y 0.6 inxb -1 px X -0.6} {
    strip $name $side -3.2
    drop [list [stripx $name $side] 45.3] $track($drain)
    drop [gate $name -1 $dx] $track($gate)
}

# Dummies: every terminal but the gate on db, which leaves above the X track, so that it crosses
# X and Y alike, and runs down past the regeneration rows to the clock buffer.
foreach {name side gate} {dumx 1 X dumy -1 Y} {
    tie $name -1 48.5
    tie $name 1 48.5
    drop [gate $name -1] $track($gate)
    set rx [ringx $name $side]
    m1 $rx 48.5 $rx 43.2
    via1 $rx 43.2
    drop [list $rx 43.2] 12.5
}
m3 -11.455 12.5 11.455 12.5

# outx and outy cross between two VSS shields, so each sees the other and one shield
foreach y [list $track(shield_low) $track(shield_high)] {
    wire metal3 0.2 -17 $y 17 $y
    via2 17 $y
    via1 17 $y
}
m1 17 22.7 17 $track(shield_high)
wire metal3 0.15 -5.405 $track(outx) 1.33 $track(outx)
wire metal3 0.15 -1.33 $track(outy) 5.405 $track(outy)

# regeneration, output buffers and resets, left half for s = -1 and right for s = 1
foreach {s a b} {-1 x y 1 y x} {
    set own $track(out$a)
    set other $track(out$b)
    set yp [lindex $dev(lp$a) 4]
    strip lp$a $s 1.6
    drop [list [stripx lp$a $s] [expr {$yp + 1.6}]] $track(p$a)
    strip lp$a [expr {-$s}] -1.6
    strip ln$a [expr {-$s}]
    set xd [stripx lp$a [expr {-$s}]]
    m2 $xd [expr {$yp - 1.6}] $xd 25
    via2 $xd $own
    set g [gate lp$a -1 [expr {0.1 * $s}]]
    m2 {*}$g {*}[gate ln$a 1 [expr {0.1 * $s}]]
    via2 [lindex $g 0] $other
    body lp$a $s 38.6
    tie ln$a $s 22.7

    tie s${a}p $s 38.6
    tie s${a}n $s 22.7
    strip s${a}p [expr {-$s}]
    strip s${a}n [expr {-$s}]
    set g [gate s${a}p -1 [expr {0.5 * $s}]]
    m2 {*}$g {*}[gate s${a}n 1 [expr {0.5 * $s}]]
    via2 [lindex $g 0] $own

    tie ro$a $s 22.7
    strip ro$a [expr {-$s}]
    drop [list [stripx ro$a [expr {-$s}]] 25] $own
    drop [gate ro$a -1 [expr {-0.5 * $s}]] 23.6

    # the px or py reset sits beside the regeneration row, near its track, with VSS from the shield
    set rx [ringx rp$a $s]
    tie rp$a $s $track(shield_high)
    via1 $rx $track(shield_high)
    via2 $rx $track(shield_high)
    strip rp$a [expr {-$s}]
    drop [list [stripx rp$a [expr {-$s}]] 36.5] $track(p$a)
    set g [gate rp$a -1 [expr {-0.5 * $s}]]
    drop $g 35.2
    m3 [lindex $g 0] 35.2 [expr {16.4 * $s}] 35.2
    via2 [expr {16.4 * $s}] 35.2
}

# SR latch, with setb and resetb down on metal2 from the output buffers
wire metal3 0.15 -4.44 $track(q) 2.11 $track(q)
wire metal3 0.15 -2.11 $track(qb) 4.44 $track(qb)
foreach {s pre a own other} [list -1 q x $track(q) $track(qb) 1 qb y $track(qb) $track(q)] {
    set xs [stripx s${a}p [expr {-$s}]]
    gate ${pre}1p 1 [expr {-0.925 * $s}]
    m2 $xs 30.5 $xs {*}[lrange [gate ${pre}1n 1 [expr {-0.925 * $s}]] 1 1]

    tie ${pre}1p $s 21.9
    tie ${pre}2p [expr {-$s}] 21.9
    m1 [stripx ${pre}1p [expr {-$s}]] 19.5 [stripx ${pre}2p $s] 19.5
    via1 [expr {2.75 * $s}] 19.5
    drop [list [expr {2.75 * $s}] 19.5] $own

    body ${pre}1n $s 12.9
    tie ${pre}2n [expr {-$s}] 12.9
    m1 [stripx ${pre}1n [expr {-$s}]] 14.5 [stripx ${pre}2n $s] 14.5
    strip ${pre}1n $s
    drop [list [stripx ${pre}1n $s] 14.5] $own

    set g [gate ${pre}2p -1]
    m2 {*}$g {*}[gate ${pre}2n 1]
    via2 [lindex $g 0] $other
}
tie op 1 21.9
tie on 1 12.9
strip op -1
strip on -1
m2 [stripx op -1] 19.5 [stripx on -1] 14.5
set g [gate op -1 -0.6]
m2 {*}$g {*}[gate on 1 -0.6]
via2 [lindex $g 0] $track(qb)

# clock buffer, LATCH to clk1, clk2, lb and db
m3 -4.0 4.6 -2.61 4.6
m3 -1.89 5.3 2.81 5.3
foreach {p n dx drain track_in track_out} {buf1p buf1n -0.5 1 {} 4.6 buf2p buf2n -0.5 1 4.6 5.3 buf3p buf3n -0.5 1 5.3 {} dbp dbn 0.7 1 5.3 12.5} {
    tie $p -1 12.1
    tie $n -1 0
    strip $p $drain
    strip $n $drain
    set xd [stripx $p $drain]
    m2 $xd 2.5 $xd 8.5
    if {$track_out ne ""} { drop [list $xd 8.5] $track_out }
    set g [gate $p -1 $dx]
    m2 {*}$g {*}[gate $n 1 $dx]
    if {$track_in ne ""} { via2 [lindex $g 0] $track_in }
}

# Every fF that lb, which swings the whole supply as a decision starts, couples to one side of
# px, py, outx or outy more than to the other shifts the offset by about 15 mV. So lb runs out
# to two spines beyond the dummies, which feed the resets from below the regeneration rows and
# the tail from above.
drop [list [stripx buf3p 1] 8.5] 11.8
foreach y {11.8 23.6 55} { m3 -16.4 $y 16.4 $y }
foreach x {-16.4 16.4} {
    m2 $x 11.8 $x 55
    foreach y {11.8 23.6 55} { via2 $x $y }
}
drop [gate tail -1] 55

# ports
label_on VDD metal1 -17 40
label_on VSS metal1 17 10
label_on X metal3 -12 $track(X)
label_on Y metal3 12 $track(Y)
label_on LATCH metal2 -4.72 5.5
label_on CMP metal2 [stripx op -1] 17

file mkdir build/layout
gds write build/layout/boas_latch.gds
quit -noprompt
