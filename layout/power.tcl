# KLARA power devices and their start-up holds (Magic, sky130A).

set power_dir [file dirname [file normalize [info script]]]
source [file join $power_dir common.tcl]

# via1 down a source/drain strip (metal1 pad rect), metal2 over it;
# the metal2 runs from y0 to y1 (the strip's via span is always covered)
proc power_strip {pad y0 y1} {
    lassign $pad x0 py0 x1 py1
    set xc [expr {($x0 + $x1) / 2.0}]
    set v0 [expr {$py0 + 0.2}]
    set v1 [expr {$py1 - 0.2}]
    klara_paint m1 [expr {$xc - 0.16}] [expr {$v0 - 0.06}] [expr {$xc + 0.16}] [expr {$v1 + 0.06}]
    klara_paint via1 [expr {$xc - 0.13}] $v0 [expr {$xc + 0.13}] $v1
    klara_paint m2 [expr {$xc - 0.2}] [expr {min($y0, $v0 - 0.1)}] \
        [expr {$xc + 0.2}] [expr {max($y1, $v1 + 0.1)}]
}

# via2 array between metal2 and metal3 over a rectangle (metals painted too)
proc power_via2 {x0 y0 x1 y1} {
    klara_paint m2 $x0 $y0 $x1 $y1
    klara_paint m3 $x0 $y0 $x1 $y1
    klara_paint via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# 300/0.5 PMOS as two rows of 15 fingers; in on the even strips, out on
# the odd ones; in buses below and above, out bus between the rows
proc draw_klara_pswitch {} {
    load klara_pswitch
    set xd 6.0
    set bus 3.0
    # row B (lower), gate pads on top; row A (upper), gate pads below
    set rb [klara_device pfet_g5v0d10v5 {w 10 l 0.5 nf 15 guard 1 topc 1 botc 0} $xd [expr {$bus + 1.0}]]
    lassign [dict get $rb bbox] bx0 by0 bx1 by1
    set ra [klara_device pfet_g5v0d10v5 {w 10 l 0.5 nf 15 guard 1 topc 0 botc 1} $xd $by1]
    lassign [dict get $ra bbox] ax0 ay0 ax1 ay1
    set pb [klara_device_pads $rb]
    set pa [klara_device_pads $ra]
    set ytop [expr {$ay1 + 1.0 + $bus}]
    set xr [expr {$bx1 + 4.0}]

    # out bus between the rows (metal2 and metal3)
    set sbt [lindex [lindex [dict get $pb sd] 0] 3]
    set sab [lindex [lindex [dict get $pa sd] 0] 1]
    set ob0 [expr {$sbt + 0.4}]
    set ob1 [expr {$sab - 0.4}]
    power_via2 [expr {$xd + 0.6}] $ob0 [expr {$bx1 + 3.5}] $ob1

    # strips to their buses
    set k 0
    foreach pad [dict get $pb sd] {
        if {$k % 2 == 0} {
            power_strip $pad $bus [lindex $pad 3]
        } else {
            power_strip $pad [lindex $pad 1] $ob0
        }
        incr k
    }
    set k 0
    foreach pad [dict get $pa sd] {
        if {$k % 2 == 0} {
            power_strip $pad [lindex $pad 1] [expr {$ytop - $bus}]
        } else {
            power_strip $pad $ob1 [lindex $pad 3]
        }
        incr k
    }

    # in buses (metal2) and their strap on the left (metal3)
    klara_paint m2 2.5 0 [expr {$bx1 - 0.6}] $bus
    klara_paint m2 2.5 [expr {$ytop - $bus}] [expr {$bx1 - 0.6}] $ytop
    power_via2 2.5 0.3 5.5 [expr {$bus - 0.3}]
    power_via2 2.5 [expr {$ytop - $bus + 0.3}] 5.5 [expr {$ytop - 0.3}]
    klara_paint m3 2.5 0.3 5.5 [expr {$ytop - 0.3}]

    # gate bars along each row's pads, joined on the left (metal1)
    foreach pads [list $pb $pa] {
        set g [dict get $pads gate]
        set gy0 [lindex [lindex $g 0] 1]
        set gy1 [lindex [lindex $g 0] 3]
        klara_paint m1 0.75 $gy0 [lindex [lindex $g end] 2] $gy1
        lappend gys $gy0 $gy1
    }
    klara_paint m1 0.75 1.0 1.25 [lindex $gys 3]

    # well taps: right sides of both guard rings, out to the right edge
    set tb [klara_tap_side $pb right]
    set ta [klara_tap_side $pa right]
    klara_tap_tie $tb
    klara_tap_tie $ta
    set xt [lindex [power_mid $tb] 0]
    klara_paint m1 [expr {$xt - 0.115}] [expr {$by0 + 1.0}] [expr {$xt + 0.115}] [expr {$ay1 - 1.0}]
    set ym [expr {($by1 + $ay0) / 2.0}]
    klara_paint nwell $bx1 $by0 $xr $ay1

    # out strap up the right side to the top edge (metal3)
    set xo [expr {$bx1 + 2.0}]
    klara_paint m3 [expr {$xo - 1.5}] $ob0 [expr {$xo + 1.5}] $ytop

    # pins
    set ports [dict create]
    dict set ports in [klara_pin in m3 1.0 [expr {$ytop - 1.5}]]
    klara_paint m3 1.0 [expr {$ytop - 2.5}] 2.5 [expr {$ytop - 0.5}]
    dict set ports out [klara_pin out m3 $xo [expr {$ytop - 1.0}]]
    klara_via 1.0 1.0 m1 m2 0.6 0.6
    dict set ports gate [klara_pin gate m2 1.0 1.0]
    klara_wire m1 $xt [expr {$ym - 5.0}] [expr {$xr - 1.0}] [expr {$ym - 5.0}] 0.4
    klara_via [expr {$xr - 1.0}] [expr {$ym - 5.0}] m1 m2 0.6 0.6
    dict set ports well [klara_pin well m2 [expr {$xr - 1.0}] [expr {$ym - 5.0}]]
    return [dict create bbox [list 0 0 [klara_snap $xr] [klara_snap $ytop]] ports $ports]
}

# centre of a rect
proc power_mid {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# two 4/0.5 PMOS in one n-well (the well net): to_out below with its gate
# on top, to_in above with its gate below; well on the left, in and out
# on the right
proc draw_klara_wellsel {} {
    load klara_wellsel
    set xd 1.5
    set lo [klara_device pfet_g5v0d10v5 {w 4 l 0.5 nf 1 guard 1 topc 1 botc 0} $xd 1.0]
    lassign [dict get $lo bbox] dx0 dy0 dx1 dy1
    set hi [klara_device pfet_g5v0d10v5 {w 4 l 0.5 nf 1 guard 1 topc 0 botc 1} $xd $dy1]
    lassign [dict get $hi bbox] - - - hy1
    set plo [klara_device_pads $lo]
    set phi [klara_device_pads $hi]
    set xout [expr {$dx1 + 0.8}]
    set xin [expr {$xout + 1.2}]
    set w [expr {$xin + 1.0}]
    set h [expr {$hy1 + 1.0}]
    klara_paint nwell 0 0 $w $h

    # well: left strips and left guard ring sides
    set t0 [klara_tap_side $plo left]
    set t1 [klara_tap_side $phi left]
    klara_tap_tie $t0
    klara_tap_tie $t1
    set xt [lindex [power_mid $t0] 0]
    klara_paint m1 [expr {$xt - 0.115}] [lindex $t0 1] [expr {$xt + 0.115}] [lindex $t1 3]
    foreach p [list $plo $phi] {
        set s [lindex [dict get $p sd] 0]
        lassign [power_mid $s] sx sy
        klara_paint m1 $xt [expr {$sy - 0.3}] [lindex $s 2] [expr {$sy + 0.3}]
    }
    set ywell [expr {($dy1 + 1.0)}]
    klara_via $xt $ywell m1 m2 0.6 0.6
    klara_wire m2 $xt $ywell 1.0 $ywell 0.6

    # in: to_in's right strip, to_out's gate
    set s [lindex [dict get $phi sd] 1]
    power_strip $s [lindex $s 1] [lindex $s 3]
    lassign [power_mid $s] sx ysi
    klara_wire m2 $sx $ysi $xin $ysi 0.4
    set g [lindex [dict get $plo gate] 0]
    lassign [power_mid $g] gx ygi
    klara_paint m1 [lindex $g 0] [lindex $g 1] [expr {$xin + 0.3}] [lindex $g 3]
    klara_via $xin $ygi m1 m2 0.6 0.6
    klara_wire m2 $xin $ygi $xin $ysi 0.4

    # out: to_out's right strip, to_in's gate
    set s [lindex [dict get $plo sd] 1]
    power_strip $s [lindex $s 1] [lindex $s 3]
    lassign [power_mid $s] sx yso
    klara_wire m2 $sx $yso $xin $yso 0.4
    set g [lindex [dict get $phi gate] 0]
    lassign [power_mid $g] gx ygo
    klara_paint m1 [lindex $g 0] [lindex $g 1] [expr {$xout + 0.3}] [lindex $g 3]
    klara_via $xout $ygo m1 m2 0.6 0.6
    klara_wire m2 $xout $ygo $xout $yso 0.4

    set ports [dict create]
    dict set ports in [klara_pin in m2 [expr {$w - 1.0}] $ysi]
    dict set ports out [klara_pin out m2 [expr {$w - 1.0}] $yso]
    dict set ports well [klara_pin well m2 1.0 $ywell]
    return [dict create bbox [list 0 0 [klara_snap $w] [klara_snap $h]] ports $ports]
}

# via1 at the centre of a short source/drain pad, metal2 over it
proc power_sd_via {pad} {
    lassign [power_mid $pad] xc yc
    set hh [expr {max(0.21, ([lindex $pad 3] - [lindex $pad 1]) / 2.0)}]
    klara_paint m1 [expr {$xc - 0.16}] [expr {$yc - $hh}] [expr {$xc + 0.16}] [expr {$yc + $hh}]
    klara_paint via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    klara_paint m2 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    return [list $xc $yc]
}

# via1 just beyond a gate pad, away from the channel (side up or down);
# returns the via centre
proc power_gate_via {pad side} {
    lassign $pad x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    if {$side eq "up"} {
        klara_paint m1 [expr {$xc - 0.23}] $y0 [expr {$xc + 0.23}] [expr {$y1 + 0.36}]
        set yc [expr {$y1 + 0.17}]
    } else {
        klara_paint m1 [expr {$xc - 0.23}] [expr {$y0 - 0.36}] [expr {$xc + 0.23}] $y1
        set yc [expr {$y0 - 0.17}]
    }
    klara_paint via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    klara_paint m2 [expr {$xc - 0.2}] [expr {$yc - 0.19}] [expr {$xc + 0.2}] [expr {$yc + 0.19}]
    return [list $xc $yc]
}

# one NMOS pair's sources joined at xm and dropped to the gnd track, guard rings tied
proc power_gnd_pair {left left_sd right right_sd xm ygnd} {
    lassign [power_mid [lindex [dict get $left sd] $left_sd]] sx sy
    lassign [power_mid [lindex [dict get $right sd] $right_sd]] cx cy
    klara_paint m1 $sx [expr {$sy - 0.15}] $xm [expr {$sy + 0.15}]
    klara_paint m1 $xm [expr {$cy - 0.15}] $cx [expr {$cy + 0.15}]
    klara_paint m1 [expr {$xm - 0.15}] [expr {$ygnd - 0.3}] [expr {$xm + 0.15}] [expr {max($sy, $cy) + 0.15}]
    klara_tap_tie [klara_tap_side $left right]
    klara_tap_tie [klara_tap_side $right left]
    klara_via $xm $ygnd m1 m2 0.6 0.6
}

# sense PMOS (n-well on in) inside a p+ ring to gnd, the weak sense NMOS and
# the clamp, then the bias-off clamp, the 5/20 detect sink and the MIM; gnd,
# hold and gate run below the row, out and nbias above it
proc draw_klara_gatehold {} {
    load klara_gatehold
    set ygnd 1.0
    set yhold 2.6
    set y0 3.4
    # sense PMOS in its own p+ ring; 0.6 um clear of the n-well
    set rx0 2.2
    set sp [klara_device pfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 1 topc 1 botc 0} \
        [expr {$rx0 + 1.1}] [expr {$y0 + 1.1}]]
    lassign [dict get $sp bbox] px0 py0 px1 py1
    set rx1 [expr {$px1 + 1.1}]
    set ry1 [expr {$py1 + 1.1}]
    klara_ring ptap $rx0 $y0 $rx1 $ry1
    set sn [klara_device nfet_g5v0d10v5 {w 0.42 l 4 nf 1 guard 1 topc 1 botc 0} \
        [expr {$rx1 + 0.6}] $y0]
    lassign [dict get $sn bbox] nx0 ny0 nx1 ny1
    set cl [klara_device nfet_g5v0d10v5 {w 2 l 0.5 nf 1 guard 1 topc 0 botc 1} \
        [expr {$nx1 + 0.6}] $y0]
    lassign [dict get $cl bbox] cx0 cy0 cx1 cy1
    set cb [klara_device nfet_g5v0d10v5 {w 4 l 0.5 nf 1 guard 1 topc 1 botc 0} \
        [expr {$cx1 + 0.6}] $y0]
    lassign [dict get $cb bbox] bx0 by0 bx1 by1
    set dn [klara_device nfet_g5v0d10v5 {w 5 l 20 nf 1 guard 1 topc 1 botc 0} \
        [expr {$bx1 + 0.6}] $y0]
    lassign [dict get $dn bbox] dx0 dy0 dx1 dy1
    # metal3 keeps 1.2 um from a MIM's bottom plate, so the MIM stands well
    # inside the cell, clear of the channel's columns
    set cap [klara_device cap_mim_m3_1 {w 10 l 10} [expr {$dx1 + 1.0}] $y0]
    lassign [dict get $cap bbox] mx0 my0 mx1 my1
    set psp [klara_device_pads $sp]
    set psn [klara_device_pads $sn]
    set pcl [klara_device_pads $cl]
    set pcb [klara_device_pads $cb]
    set pdn [klara_device_pads $dn]
    set w [expr {$mx1 + 2.5}]
    set ytop [expr {max($ry1, $cy1, $ny1, $by1, $dy1) + 1.2}]
    set ynbias [expr {$my1 + 1.0}]
    # nbias's pin nearer the right edge than the top
    set h [expr {max($ytop, $ynbias) + 1.5}]

    # gnd: sources of both clamp pairs, guard rings, drops to the gnd track
    power_gnd_pair $psn 1 $pcl 0 [expr {($nx1 + $cx0) / 2.0}] $ygnd
    power_gnd_pair $pcb 1 $pdn 0 [expr {($bx1 + $dx0) / 2.0}] $ygnd
    set xr [expr {$rx0 + 1.5}]
    klara_paint m1 [expr {$xr - 0.25}] [expr {$ygnd - 0.3}] [expr {$xr + 0.25}] [expr {$y0 + 0.5}]
    klara_via $xr $ygnd m1 m2 0.6 0.6
    klara_wire m2 $xr $ygnd $w $ygnd 0.6

    # in: sense PMOS source and its n-well taps, out to the left edge
    set s [lindex [dict get $psp sd] 0]
    lassign [power_mid $s] sx sy
    set t [klara_tap_side $psp left]
    klara_tap_tie $t
    set xt [lindex [power_mid $t] 0]
    klara_paint m1 $xt [expr {$sy - 0.2}] [lindex $s 2] [expr {$sy + 0.2}]
    klara_via $xt $sy m1 m2 0.6 0.6
    klara_wire m2 $xt $sy 1.0 $sy 0.6
    set yin $sy

    # hold: sense drains and the clamp's gate, on the hold track
    set pts {}
    lappend pts [power_sd_via [lindex [dict get $psp sd] 1]]
    lappend pts [power_sd_via [lindex [dict get $psn sd] 0]]
    lappend pts [power_gate_via [lindex [dict get $pcl gate] 0] down]
    foreach p $pts {
        lassign $p x y
        klara_wire m2 $x $y $x $yhold 0.4
    }
    klara_wire m2 [lindex $pts 0 0] $yhold [lindex $pts 2 0] $yhold 0.4

    # gate: both clamps' drains, down between them and along the hold track's
    # level to the right edge
    lassign [power_sd_via [lindex [dict get $pcl sd] 1]] gx gy
    lassign [power_sd_via [lindex [dict get $pcb sd] 0]] bx by
    set xg [expr {($cx1 + $bx0) / 2.0}]
    klara_wire m2 $gx $gy $bx $gy 0.4
    klara_wire m2 $bx $gy $bx $by 0.4
    klara_wire m2 $xg $gy $xg $yhold 0.4
    klara_wire m2 $xg $yhold [expr {$w - 1.0}] $yhold 0.4
    set ygate [expr {$yhold + 0.8}]
    klara_wire m2 [expr {$w - 1.0}] $yhold [expr {$w - 1.0}] $ygate 0.4

    # detect: the bias-off clamp's gate and the sink's drain on metal3 to the
    # MIM's bottom plate
    lassign [power_gate_via [lindex [dict get $pcb gate] 0] up] x y
    klara_via $x $y m2 m3 0.6 0.6
    klara_wire m3 $x $y $mx0 $y 0.6
    lassign [power_sd_via [lindex [dict get $pdn sd] 1]] x y
    klara_via $x $y m2 m3 0.6 0.6
    klara_wire m3 $x $y $mx0 $y 0.6

    # nbias: the sink's gate, above the MIM to the right edge
    lassign [power_gate_via [lindex [dict get $pdn gate] 0] up] x y
    klara_wire m2 $x $y $x $ynbias 0.4
    klara_wire m2 $x $ynbias [expr {$w - 1.0}] $ynbias 0.4

    # out: both sense gates on the out track, the MIM's top plate on metal4
    set pts {}
    lappend pts [power_gate_via [lindex [dict get $psp gate] 0] up]
    lappend pts [power_gate_via [lindex [dict get $psn gate] 0] up]
    foreach p $pts {
        lassign $p x y
        klara_wire m2 $x $y $x $ytop 0.4
    }
    klara_wire m2 [lindex $pts 0 0] $ytop [lindex $pts 1 0] $ytop 0.4
    set xo [lindex $pts 0 0]
    klara_wire m2 $xo $ytop $xo [expr {$h - 1.0}] 0.4
    set x [lindex $pts 1 0]
    klara_via $x $ytop m2 m4 0.6 0.6
    klara_wire m4 $x $ytop [expr {($mx0 + $mx1) / 2.0}] $ytop 0.6

    set ports [dict create]
    dict set ports in [klara_pin in m2 1.0 $yin]
    dict set ports out [klara_pin out m2 $xo [expr {$h - 1.0}]]
    dict set ports gate [klara_pin gate m2 [expr {$w - 1.0}] $ygate]
    dict set ports nbias [klara_pin nbias m2 [expr {$w - 1.0}] $ynbias]
    dict set ports gnd [klara_pin gnd m2 [expr {$w - 1.0}] $ygnd]
    return [dict create bbox [list 0 0 [klara_snap $w] [klara_snap $h]] ports $ports]
}

# 60/0.5 NMOS as 6 fingers in its p+ guard ring (gnd); in on the three
# inner strips to a bus above, gnd on the four others to a bus below
proc draw_klara_nswitch {} {
    load klara_nswitch
    set bus 2.5
    set xd 3.0
    set dv [klara_device nfet_g5v0d10v5 {w 10 l 0.5 nf 6 guard 1 topc 0 botc 1} $xd [expr {$bus + 1.0}]]
    lassign [dict get $dv bbox] dx0 dy0 dx1 dy1
    set pd [klara_device_pads $dv]
    set ytop [expr {$dy1 + 1.0 + $bus}]
    set w [expr {$dx1 + 2.0}]

    # strips to their buses
    set k 0
    foreach pad [dict get $pd sd] {
        if {$k % 2 == 1} {
            power_strip $pad [lindex $pad 1] [expr {$ytop - $bus}]
        } else {
            power_strip $pad $bus [lindex $pad 3]
        }
        incr k
    }
    power_via2 [expr {$dx0 + 0.5}] [expr {$ytop - $bus + 0.3}] [expr {$dx1 - 0.5}] [expr {$ytop - 0.3}]
    klara_paint m2 [expr {$dx0 + 0.5}] [expr {$ytop - $bus}] [expr {$dx1 - 0.5}] $ytop
    klara_paint m2 [expr {$dx0 + 0.5}] 0 [expr {$w - 0.2}] $bus

    # guard ring to the gnd bus
    set t [klara_tap_side $pd right]
    klara_tap_tie $t
    lassign [power_mid $t] xt -
    klara_paint m1 [expr {$xt - 0.115}] 1.0 [expr {$xt + 0.115}] [lindex $t 3]
    klara_paint m1 [expr {$xt - 0.2}] 1.0 [expr {$xt + 0.2}] 1.5
    klara_paint via1 [expr {$xt - 0.13}] 1.05 [expr {$xt + 0.13}] 1.45

    # gate bar along the pads, out to the left edge
    set g [dict get $pd gate]
    set gy0 [lindex $g 0 1]
    set gy1 [lindex $g 0 3]
    klara_paint m1 0.75 $gy0 [lindex $g end 2] $gy1
    set yg [expr {($gy0 + $gy1) / 2.0}]
    klara_paint m1 0.75 [expr {$yg - 0.3}] 1.25 [expr {$yg + 0.3}]
    klara_via 1.0 $yg m1 m2 0.6 0.6

    set ports [dict create]
    dict set ports in [klara_pin in m3 [expr {($dx0 + $dx1) / 2.0}] [expr {$ytop - 1.0}]]
    dict set ports gate_ls [klara_pin gate_ls m2 1.0 $yg]
    dict set ports gnd [klara_pin gnd m2 [expr {$w - 1.0}] 1.0]
    return [dict create bbox [list 0 0 [klara_snap $w] [klara_snap $ytop]] ports $ports]
}

# drawn length of a cell's one res_xhigh_po_0p35, from its schematic
proc power_res_length {cell} {
    global power_dir
    set f [open [file join $power_dir .. cells $cell.spice]]
    set text [read $f]
    close $f
    set lengths {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*x\S+\s.*\ssky130_fd_pr__res_xhigh_po_0p35\s} "$line "]} continue
        if {![regexp {\sl=([0-9.]+)(\s|$)} $line -> l]} {
            error "power_res_length: $cell: no drawn length in '$line'"
        }
        lappend lengths $l
    }
    if {[llength $lengths] != 1} { error "power_res_length: $cell has [llength $lengths] res_xhigh_po_0p35" }
    return [lindex $lengths 0]
}

# store MIM at the bottom left, the diode clip and the charge PMOS (n-well on
# out) above it, the level resistor as one serpentine of equal segments on
# the right, both ends on its left; store runs up the gap between them, gnd
# and gate_ls along the bottom, in and out leave at the top
proc draw_klara_lowhold {} {
    load klara_lowhold
    # Magic extracts the generator's serpentine as one resistor and counts its
    # turns too: 46 segments of 58.455 um extract as 2700 um
    set length [power_res_length klara_lowhold]
    if {$length != 2700} { error "draw_klara_lowhold: the serpentine is fitted to 2700 um, not $length" }
    set nseg 46
    set lseg 58.455
    set ygnd 1.0
    set ygate 2.3
    set y0 2.5

    # MIM, its bottom plate's metal4 strap on the left
    set cap [klara_device cap_mim_m3_1 {w 16 l 16} 1.5 $y0 sideways]
    lassign [dict get $cap bbox] mx0 my0 mx1 my1
    # store column: metal3 of other nets keeps 1.2 um from the bottom plate
    set xs [expr {$mx1 + 1.8}]

    # resistor, segments along x
    set res [klara_device res_xhigh_po_0p35 [list w 0.35 l $lseg nx $nseg snake 1 guard 1] \
        [expr {$xs + 1.0}] [expr {$ygate + 0.7}] 90]
    lassign [dict get $res bbox] rx0 ry0 rx1 ry1
    set pres [klara_device_pads $res]
    set w [expr {$rx1 + 2.5}]
    set h [expr {$ry1 + 1.0}]

    # charge PMOS under the top edge, clip above the MIM
    set xin 1.0
    set pm [klara_device pfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 1 topc 1 botc 0} \
        [expr {$xin + 1.2}] [expr {$h - 6.2}]]
    set cl [klara_device nfet_g5v0d10v5 {w 4 l 0.5 nf 1 guard 1 topc 1 botc 0} \
        [expr {$mx0 + 4.0}] [expr {$my1 + 1.2}]]
    set ppm [klara_device_pads $pm]
    set pcl [klara_device_pads $cl]

    # resistor ends, bottom up
    set ends [lsort -real -index 1 [dict get $pres res]]
    if {[llength $ends] != 2} { error "draw_klara_lowhold: [llength $ends] resistor ends" }
    # the serpentine's contacts end on li: mcon onto each
    foreach r $ends {
        lassign $r a0 b0 a1 b1
        if {$a1 > ($rx0 + $rx1) / 2.0} { error "draw_klara_lowhold: a resistor end on the right" }
        klara_paint mcon [expr {$a0 + 0.1}] [expr {$b0 + 0.09}] [expr {$a1 - 0.1}] [expr {$b1 - 0.09}]
    }

    # gnd: the bottom plate down to the gnd track, the resistor's ring, the
    # clip's source and ring onto the bottom plate
    set xg [expr {($mx0 + $mx1) / 2.0}]
    klara_wire m3 $xg $ygnd $xg [expr {$my0 + 0.3}] 0.6
    klara_via $xg $ygnd m2 m3 0.6 0.6
    set t [klara_tap_side $pres bottom]
    klara_tap_tie $t
    set xt [expr {[lindex $t 2] - 0.5}]
    klara_paint m1 [expr {$xt - 0.15}] $ygnd [expr {$xt + 0.15}] [lindex $t 3]
    klara_via $xt $ygnd m1 m2 0.6 0.6
    klara_wire m2 $xg $ygnd $xt $ygnd 0.6
    set t [klara_tap_side $pcl left]
    klara_tap_tie $t
    lassign [power_mid $t] tx ty
    lassign [power_mid [lindex [dict get $pcl sd] 0]] sx sy
    klara_paint m1 $tx [expr {$sy - 0.15}] $sx [expr {$sy + 0.15}]
    klara_via $tx $ty m1 m3 0.6 0.6
    klara_wire m3 $tx $ty $tx [expr {$my1 - 0.3}] 0.6

    # store: the MIM's top plate on metal4, the clip (gate on its drain), the
    # PMOS's drain and the serpentine's top left end, on the store column
    set yc [expr {($my0 + $my1) / 2.0}]
    klara_wire m4 $xg $yc $xs $yc 0.6
    klara_via $xs $yc m2 m4 0.6 0.6
    set d [lindex [dict get $pcl sd] 1]
    set g [lindex [dict get $pcl gate] 0]
    klara_paint m1 [expr {[lindex $g 2] - 0.12}] [lindex $d 3] [lindex $d 2] [lindex $g 3]
    lassign [power_sd_via $d] x y
    klara_wire m2 $x $y $xs $y 0.4
    lassign [power_sd_via [lindex [dict get $ppm sd] 1]] x y
    klara_wire m2 $x $y $xs $y 0.4
    lassign [lindex $ends 1] a0 b0 a1 b1
    set ys [expr {($b0 + $b1) / 2.0}]
    klara_paint m1 [expr {$xs - 0.3}] $b0 $a1 $b1
    klara_via $xs $ys m1 m2 0.6 0.6
    klara_wire m2 $xs $yc $xs $ys 0.4

    # out: the PMOS's gate and n-well ring, up to the top edge
    set t [klara_tap_side $ppm top]
    klara_tap_tie $t
    set g [lindex [dict get $ppm gate] 0]
    lassign [power_mid $g] xo -
    klara_paint m1 [expr {$xo - 0.23}] [lindex $g 1] [expr {$xo + 0.23}] [lindex $t 3]
    set yt [lindex [power_mid $t] 1]
    klara_via $xo $yt m1 m2 0.6 0.6
    klara_wire m2 $xo $yt $xo [expr {$h - 1.0}] 0.4

    # in: the PMOS's source, left and up to the top edge
    lassign [power_sd_via [lindex [dict get $ppm sd] 0]] x y
    klara_wire m2 $x $y $xin $y 0.4
    klara_wire m2 $xin $y $xin [expr {$h - 1.0}] 0.4

    # gate_ls: the serpentine's bottom left end, under the resistor to the
    # right edge
    lassign [lindex $ends 0] a0 b0 a1 b1
    set yl [expr {($b0 + $b1) / 2.0}]
    klara_paint m1 [expr {$xs - 0.3}] $b0 $a1 $b1
    klara_via $xs $yl m1 m2 0.6 0.6
    klara_wire m2 $xs $yl $xs $ygate 0.4
    klara_wire m2 $xs $ygate [expr {$w - 1.0}] $ygate 0.4

    set ports [dict create]
    dict set ports in [klara_pin in m2 $xin [expr {$h - 1.0}]]
    dict set ports out [klara_pin out m2 $xo [expr {$h - 1.0}]]
    dict set ports gate_ls [klara_pin gate_ls m2 [expr {$w - 1.0}] $ygate]
    dict set ports gnd [klara_pin gnd m2 $xg $ygnd]
    return [dict create bbox [list 0 0 [klara_snap $w] [klara_snap $h]] ports $ports]
}
