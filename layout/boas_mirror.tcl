# BOAS subtracting mirror (um, axis of the pairs at x = 0): low pair at the bottom, high pair
# above it, each in a VSS ring, the interdigitated cascodes above them, and the gate select,
# range inverter and cascode bias in a column at the left. Metal2 runs horizontally and
# metal3 vertically throughout.

drc off
cellname create boas_mirror
load boas_mirror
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
proc m2 {x1 y1 x2 y2} { wire metal2 0.15 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.2 $x1 $y1 $x2 $y2 }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# strip via and metal2 to a metal3 bus
proc stub {x y bus} {
    via1 $x $y
    m2 $x $y $bus $y
    via2 $bus $y
}

# Device from the kit's generator, placed by the centre of its channel. guard 0 leaves the
# body to the ring around the pairs; guard 1 gives the device its own tap ring. contacts
# "top" or "bottom" leaves the gate contacts on one end only, which takes 0.31 um of poly
# off the other end and moves the channel 0.155 um off the middle of the cell. cover is the
# share of the channel width that the source and drain contacts and their metal span,
# centred on the channel.
proc dev {name type w l nf x y guard {contacts both} {cover 100}} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard $guard
    dict set p topc [expr {$contacts ne "bottom"}]
    dict set p botc [expr {$contacts ne "top"}]
    foreach key {diffcov viasrc viadrn} { dict set p $key $cover }
    dict set p full_metal [expr {$cover == 100}]
    set shift [dict get {both 0 top 0.155 bottom -0.155} $contacts]

    # The generator puts the cell at the box, and Magic refuses to put it on an equal one.
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) * 0.0025}]um [expr {$y + $shift - ($y2 - $y1) * 0.0025}]um
    set ::dev($name) [list $type $w $l $nf $x $y]

    # a gate bar of a short device is below metal1's minimum area unless it is widened
    if {$l < 0.33} {
        foreach end {1 -1} {
            set edge [expr {$y + $end * [bar $name]}]
            rect metal1 [expr {$x - 0.17}] $edge [expr {$x + 0.17}] [expr {$edge + $end * 0.26}]
        }
    }
}

# Terminals of a generated device: strip k of 0..nf at a pitch of l + 0.29, gate bars from
# w/2 + 0.16 (n) or 0.205 (p) outwards, tap ring 0.57 outside the outer strips and 0.785 (n)
# or 0.83 (p) beyond the channel ends.
proc strip {name k} {
    lassign $::dev($name) type w l nf x y
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

proc finger {name j} {
    lassign $::dev($name) type w l nf x y
    expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

proc bar {name} {
    lassign $::dev($name) type w l nf x y
    expr {$w / 2.0 + ([string match p* $type] ? 0.205 : 0.16)}
}

# via height on the top (end 1) or bottom (end -1) gate bar
proc bary {name end} {
    lassign $::dev($name) type w l nf x y
    expr {$y + $end * ([bar $name] + 0.13)}
}

proc ringx {name side} {
    lassign $::dev($name) type w l nf x y
    expr {[strip $name [expr {$side > 0 ? $nf : 0}]] + $side * 0.57}
}

proc ringy {name side} {
    lassign $::dev($name) type w l nf x y
    expr {$y + $side * ($w / 2.0 + ([string match p* $type] ? 0.83 : 0.785))}
}

# outer strip joined to the tap ring on its side
proc tie {name side} {
    lassign $::dev($name) type w l nf x y
    set rx [ringx $name $side]
    m1 [strip $name [expr {$side > 0 ? $nf : 0}]] $y $rx $y
    mcon $rx $y
}

# gate bar via at dx from the centre
proc gvia {name end dx} {
    lassign $::dev($name) type w l nf x y
    set edge [expr {$y + $end * [bar $name]}]
    set outer [expr {$edge + $end * 0.26}]
    set xv [expr {$x + $dx}]
    rect metal1 [expr {min($x, $xv) - 0.17}] $edge [expr {max($x, $xv) + 0.17}] $outer
    rect metal2 [expr {$xv - 0.16}] $edge [expr {$xv + 0.16}] $outer
    rect via1 [expr {$xv - 0.13}] $edge [expr {$xv + 0.13}] $outer
    expr {$x + $dx}
}

# gate bar via and metal2 to a metal3 bus
proc gate {name end dx bus} {
    set xv [gvia $name $end $dx]
    set yg [bary $name $end]
    m2 $xv $yg $bus $yg
    via2 $bus $yg
}

# Tap line 0.17 wide on the centre line from x1 y1 to x2 y2, contacted to metal1; the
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

# Pairs, two rows each, gate contacts facing the strap between the rows
# The kit's nfet varies with finger width inside its widest bin, and narrower high fingers put
# D over 0.6 V at ss, so the fingers are as wide as the rows allow. The contacts cover only the
# middle 40% of each finger, where the tracks are, since their fringe loads the gate lines.
set rows {
    low_b  10.5 2   2 5.4  0     top    {dummy out in in out dummy}
    low_a  10.5 2   2 5.4  11.68 bottom {dummy in out out in dummy}
    high_b 16.5 0.5 2 2.24 28.1  top    {dummy out in in out dummy}
    high_a 16.5 0.5 2 2.24 45.78 bottom {dummy in out out in dummy}
}
foreach {row w l nf pitch y contacts order} $rows {
    set i 0
    foreach role $order {
        dev ${row}_$i nfet_01v8 $w $l $nf [expr {($i - 2.5) * $pitch}] $y 0 $contacts 40
        set role_of(${row}_$i) $role
        incr i
    }
}

# Row tracks IN, VSS and OUT; drains to the risers, sources to the ring
# Every track couples to all the gates of its row, so there are no more than three.
array set riser {in 17 out 18}
array set ring_x {low 19.5 high 8.0}
foreach {row w l nf pitch y contacts order} $rows {
    set reach $ring_x([lindex [split $row _] 0])
    foreach {net yt} [list in [expr {$y + 1.5}] vss $y out [expr {$y - 1.5}]] {
        if {$net eq "vss"} {
            wire metal2 0.13 -$reach $yt $reach $yt
            via1 -$reach $yt
            via1 $reach $yt
        } else {
            wire metal2 0.13 -$riser($net) $yt $riser($net) $yt
            via2 -$riser($net) $yt
            via2 $riser($net) $yt
            if {![info exists riser_foot($net)]} { set riser_foot($net) $yt }
        }
        for {set i 0} {$i < 6} {incr i} {
            set role $role_of(${row}_$i)
            for {set k 0} {$k <= $nf} {incr k} {
                set own [expr {$k % 2 == 0 || $role eq "dummy" ? "vss" : $role}]
                if {$own eq $net} { via1 [strip ${row}_$i $k] $yt }
            }
        }
    }
}

# Gate straps between the two rows of a pair, the dummies' own straps out to the ring
foreach {pair below above} {low low_b low_a high high_b high_a} {
    set y1 [expr {[lindex $dev(${below}_0) 5] + [bar ${below}_0]}]
    set y2 [expr {[lindex $dev(${above}_0) 5] - [bar ${above}_0]}]
    set half [expr {[lindex $dev(${below}_0) 2] / 2.0 - 0.02}]
    set last [expr {[lindex $dev(${below}_0) 3] - 1}]
    rect metal1 [expr {[finger ${below}_1 0] - $half}] $y1 [expr {[finger ${below}_4 $last] + $half}] $y2
    rect metal1 -$ring_x($pair) $y1 [expr {[finger ${below}_0 $last] + $half}] $y2
    rect metal1 [expr {[finger ${below}_5 0] - $half}] $y1 $ring_x($pair) $y2
    set strap($pair) [list [finger ${below}_1 0] [expr {($y1 + $y2) / 2.0}]]
}

# VSS rings, one a pair, sharing the bar between the pairs
set low $ring_x(low)
set high $ring_x(high)
tapline -$low -6.7 $low -6.7
tapline -$low 18.4 -$high 18.4
tapline -$high 18.4 $high 18.4
tapline $high 18.4 $low 18.4
tapline -$high 55.5 $high 55.5
foreach side {-1 1} {
    tapline [expr {$side * $low}] -6.7 [expr {$side * $low}] 18.4
    tapline [expr {$side * $high}] 18.4 [expr {$side * $high}] 55.5
}

# Cascodes MC1 MC2 MC2 MC1, drains outside, one gate strap
set yc 62.2
set i 0
foreach role {in out out in} {
    dev casc_$i nfet_01v8 10 0.5 1 [expr {($i - 1.5) * 1.45}] $yc 0 top 40
    set role_of(casc_$i) $role
    incr i
}
array set casc_track [list d [expr {$yc + 1.5}] in [expr {$yc + 0.5}] out [expr {$yc - 0.5}] x [expr {$yc - 1.5}]]
foreach net {in out} {
    m2 -$riser($net) $casc_track($net) $riser($net) $casc_track($net)
    foreach side {-1 1} {
        set xr [expr {$side * $riser($net)}]
        via2 $xr $casc_track($net)
        m3 $xr $riser_foot($net) $xr $casc_track($net)
    }
}
for {set i 0} {$i < 4} {incr i} {
    set role $role_of(casc_$i)
    set outer [expr {$i < 2 ? 0 : 1}]
    via1 [strip casc_$i [expr {1 - $outer}]] $casc_track($role)
    via1 [strip casc_$i $outer] $casc_track([expr {$role eq "in" ? "d" : "x"}])
}
set edge [expr {$yc + [bar casc_0]}]
rect metal1 [expr {[finger casc_0 0] - 0.23}] $edge [expr {[finger casc_3 0] + 0.23}] [expr {$edge + 0.26}]

# Side column buses and VSS rail
array set bus {casc -20.3 gate_high -21.1 gate_low -21.9 range -41.0 range_b -41.8 vbp -42.6 vdd -43.4}
set vss_rail -40.0

# gate select: the passes on the D track, the parks below them
dev high_pass nfet_01v8 4 0.15 1 -27.5 $casc_track(d) 1
dev low_pass nfet_01v8 4 0.15 1 -25.0 $casc_track(d) 1
dev low_park nfet_01v8 0.42 0.5 1 -25.0 [expr {$casc_track(d) - 5.4}] 1
dev high_park nfet_01v8 0.42 0.5 1 -25.0 [expr {$casc_track(d) - 8.4}] 1
foreach name {high_pass low_pass} { via1 [strip $name 1] $casc_track(d) }

# D and X leave the cascode row on opposite sides, each across the whole row and as far out
set port_reach [expr {-[strip high_pass 1]}]
m2 -$port_reach $casc_track(d) [strip casc_3 1] $casc_track(d)
m2 [strip casc_0 0] $casc_track(x) $port_reach $casc_track(x)

stub [strip low_pass 0] [expr {$casc_track(d) + 1.2}] $bus(gate_low)
stub [strip high_pass 0] [expr {$casc_track(d) - 1.2}] $bus(gate_high)
gate low_pass 1 0 $bus(range_b)
gate high_pass -1 0 $bus(range)
foreach {name net gate_net} {low_park gate_low range high_park gate_high range_b} {
    stub [strip $name 1] [lindex $dev($name) 5] $bus($net)
    gate $name 1 0 $bus($gate_net)
    tie $name -1
    m1 [ringx $name -1] [lindex $dev($name) 5] $vss_rail [lindex $dev($name) 5]
}

# pass rings: the high one to the rail, the low one to the high one
set y [lindex $dev(high_pass) 5]
mcon [ringx high_pass -1] $y
m1 [ringx high_pass -1] $y $vss_rail $y
set y [expr {$y - 1.5}]
mcon [ringx high_pass 1] $y
mcon [ringx low_pass -1] $y
m1 [ringx high_pass 1] $y [ringx low_pass -1] $y

# range inverter: RANGE_B between the drains, VSS to the ring of the pairs
set y [expr {$casc_track(d) - 11.9}]
dev inv_n nfet_01v8 0.42 0.5 1 -25.0 $y 1
dev inv_p pfet_01v8 0.42 0.5 1 -29.0 $y 1
m1 [strip inv_p 1] $y [strip inv_n 0] $y
stub -27.0 $y $bus(range_b)
rect metal1 -29.0 [expr {$y + [bar inv_p]}] -25.0 [expr {$y + [bar inv_n] + 0.23}]
gate inv_n 1 0 $bus(range)
tie inv_n 1
m1 [ringx inv_n 1] $y -$ring_x(high) $y
tie inv_p -1
mcon [ringx inv_p -1] [expr {$y - 0.7}]
stub [ringx inv_p -1] [expr {$y - 0.7}] $bus(vdd)
set vdd_top [expr {$y - 0.7}]

# VBP sources in series, their gates joined, the rings joined below them and fed from VDD
dev src1 pfet_01v8 2 2 1 -33.0 21.0 1
dev src2 pfet_01v8 2 2 1 -27.5 21.0 1
m1 [strip src1 1] 21.0 [strip src2 0] 21.0
rect metal1 -34.0 [expr {21.0 + [bar src1]}] -26.5 [expr {21.0 + [bar src1] + 0.23}]
gate src1 1 0 $bus(vbp)
stub [strip src2 1] 21.0 $bus(casc)
tie src1 -1
set y [ringy src1 -1]
mcon -33.0 $y
mcon -27.5 $y
m1 -35.5 $y -27.5 $y
stub -35.5 $y $bus(vdd)

# cascode diodes and the range switch
dev diode nfet_01v8 1 13 1 -31.0 14.0 1
dev diode_low nfet_01v8 1 12 1 -32.5 10.0 1
dev casc_sw nfet_01v8 0.42 0.5 1 -24.0 10.0 1
stub [strip diode 1] 14.0 $bus(casc)
gate diode 1 6.0 $bus(casc)
tie diode -1
m1 [ringx diode -1] 14.0 $vss_rail 14.0
gate diode_low 1 5.5 $bus(casc)
tie diode_low -1
m1 [ringx diode_low -1] 10.0 $vss_rail 10.0
m1 [strip diode_low 1] 10.0 [strip casc_sw 0] 10.0
stub [strip casc_sw 1] 10.0 $bus(casc)
gate casc_sw -1 0 $bus(range_b)
mcon [ringx casc_sw 1] 10.0
m1 [ringx casc_sw 1] 10.0 -$ring_x(low) 10.0

# array lines into the column
lassign $strap(low) x y
via1 $x $y
m2 $x $y $bus(gate_low) $y
via2 $bus(gate_low) $y
lassign $strap(high) x y
via1 $x $y
m2 $x $y $bus(gate_high) $y
via2 $bus(gate_high) $y
set xv [gvia casc_0 1 0]
set y [bary casc_0 1]
m2 $xv $y $bus(casc) $y
via2 $bus(casc) $y

# buses and rails
m3 $bus(casc) 10.0 $bus(casc) [bary casc_0 1]
m3 $bus(gate_high) [lindex $strap(high) 1] $bus(gate_high) [expr {$casc_track(d) - 1.2}]
m3 $bus(gate_low) [lindex $strap(low) 1] $bus(gate_low) [expr {$casc_track(d) + 1.2}]
m3 $bus(range) [bary inv_n 1] $bus(range) [bary high_pass -1]
m3 $bus(range_b) [bary casc_sw -1] $bus(range_b) [bary low_pass 1]
m3 $bus(vbp) [bary src1 1] $bus(vbp) [expr {[bary src1 1] + 1.5}]
m3 $bus(vdd) [ringy src1 -1] $bus(vdd) $vdd_top
m1 $vss_rail -6.7 $vss_rail $casc_track(d)
m1 $vss_rail -6.7 -$ring_x(low) -6.7

# VBN has no device in this block; its pin is a bare piece of metal3 beside VBP.
m3 $bus(vbp) 25.0 $bus(vbp) 26.5

# ports
label_on VDD metal3 $bus(vdd) 24.0
label_on VSS metal1 $ring_x(low) 0
label_on D metal2 -$port_reach $casc_track(d)
label_on X metal2 $port_reach $casc_track(x)
label_on RANGE metal3 $bus(range) [bary inv_n 1]
label_on VBN metal3 $bus(vbp) 25.75
label_on VBP metal3 $bus(vbp) 23.0

file mkdir build/layout
gds write build/layout/boas_mirror.gds
quit -noprompt
