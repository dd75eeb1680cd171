# KLARA high side: klara_hsbuf and klara_hscomp (Magic, sky130A).
# Devices face a channel of metal3 straps, one a net; each terminal drops to
# its strap on metal2.  Straps of two channels meet on metal4 links.  Outer
# source strips reach their guard ring on li.

set hs_dir [file dirname [file normalize [info script]]]
source [file join $hs_dir common.tcl]

# generator offsets of the g5v0d10v5 devices (sky130A.tcl, mos_draw):
# gate pad edges above the diffusion, ring centre line beyond the last strip
# and beyond the diffusion, well edge beyond the ring centre line
set hs_rules [dict create \
    n {gpad0 0.16 gpad1 0.39 ringx 0.67 ringy 0.965 well 0.325} \
    p {gpad0 0.205 gpad1 0.435 ringx 0.67 ringy 1.01 well 0.475}]

# device centred on its diffusion at x y; returns its geometry in cell um:
# sd (strip centres), fing (gate pad x spans), top/bot (gate pad y spans),
# ring (ring centre line x0 y0 x1 y1), edge (well x0 y0 x1 y1)
proc hs_mos {kind w l nf x y {extra {}}} {
    global hs_rules
    set r [dict get $hs_rules $kind]
    set gen [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    set params [dict merge [dict create w $w l $l nf $nf guard 1] $extra]
    # without the bottom gate pads the generator centres the poly, not the
    # diffusion: the poly runs 0.44 above and 0.13 below it
    set yo $y
    if {[dict exists $params botc] && [dict get $params botc] == 0} {
        if {$kind ne "n" || [dict get $params guard] != 0} {
            error "hs_mos: botc 0 is drawn for unguarded nfets only"
        }
        set yo [expr {$y + 0.155}]
    }
    # without the top gate pads (guarded pfets) the diffusion sits 0.18 above
    # the generator's centre and the ring's top side 0.355 lower
    set topc [expr {![dict exists $params topc] || [dict get $params topc] != 0}]
    if {!$topc} {
        if {$kind ne "p" || [dict get $params guard] == 0} {
            error "hs_mos: topc 0 is drawn for guarded pfets only"
        }
        set yo [expr {$y - 0.18}]
    }
    set d [klara_device $gen $params 0 0]
    lassign [dict get $d origin] ox oy
    if {!$topc} {
        lassign [lindex [dict get [klara_device_pads $d] sd] 0] - a - b
        if {abs(($a + $b) / 2.0 - $oy - 0.18) > 0.003} {
            error "hs_mos: topc 0 diffusion is not 0.18 above the centre"
        }
    }
    select cell [dict get $d use]
    move to [klara_um [expr {$x - $ox}]] [klara_um [expr {$yo - $oy}]]
    # an unguarded device has no tap of its own, so it cannot pass LU.2 as a
    # cell by itself: its paint goes into the parent
    if {[dict get $params guard] == 0} { flatten -doinplace }
    select clear
    set p [expr {$l + 0.29}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [klara_snap [expr {$x + ($i - $nf / 2.0) * $p}]]
    }
    set fing {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fing [list [klara_snap [expr {[lindex $sd $i] + 0.165}]] \
                           [klara_snap [expr {[lindex $sd [expr {$i + 1}]] - 0.165}]]]
    }
    set hw [expr {$w / 2.0}]
    set g0 [dict get $r gpad0]
    set g1 [dict get $r gpad1]
    set rx [expr {$nf * $p / 2.0 + [dict get $r ringx]}]
    set ry [expr {$hw + [dict get $r ringy]}]
    set rt $ry
    set top [list [expr {$y + $hw + $g0}] [expr {$y + $hw + $g1}]]
    if {!$topc} {
        set rt [expr {$hw + 0.655}]
        set top {}
    }
    set e [dict get $r well]
    return [dict create kind $kind w $w l $l nf $nf x $x y $y sd $sd fing $fing top $top \
        bot [list [expr {$y - $hw - $g1}] [expr {$y - $hw - $g0}]] \
        ring [list [expr {$x - $rx}] [expr {$y - $ry}] [expr {$x + $rx}] [expr {$y + $rt}]] \
        edge [list [expr {$x - $rx - $e}] [expr {$y - $ry - $e}] \
                   [expr {$x + $rx + $e}] [expr {$y + $rt + $e}]]]
}

# device of the same row placed right of device d, its ring gap from d's ring
proc hs_mos_after {d kind w l nf y gap {extra {}}} {
    global hs_rules
    set r [dict get $hs_rules $kind]
    set half [expr {$nf * ($l + 0.29) / 2.0 + [dict get $r ringx]}]
    set x [klara_snap [expr {[lindex [dict get $d ring] 2] + $gap + $half}]]
    return [hs_mos $kind $w $l $nf $x $y $extra]
}

# strip and finger centres of a device
proc hs_sx {d i} { return [lindex [dict get $d sd] $i] }
proc hs_fx {d i} {
    lassign [lindex [dict get $d fing] $i] a b
    return [expr {($a + $b) / 2.0}]
}

# ---------------------------------------------------------------------------
# channels: hs_chan(name) maps net to strap y; hs_marks holds the x of every
# landing; hs_drops every metal2 drop (x y0 y1 net) for the clash check

proc hs_reset {} {
    global hs_chan hs_marks hs_drops hs_links
    array unset hs_chan
    set hs_marks [dict create]
    set hs_drops {}
    set hs_links {}
}

# a net named - leaves its lane empty
proc hs_channel {chan y0 pitch nets} {
    global hs_chan
    set c [dict create]
    set i 0
    foreach net $nets {
        if {$net ne "-"} { dict set c $net [expr {$y0 + $i * $pitch}] }
        incr i
    }
    set hs_chan($chan) $c
}

proc hs_ty {chan net} {
    global hs_chan
    return [dict get $hs_chan($chan) $net]
}

proc hs_mark {chan net x} {
    global hs_marks
    dict lappend hs_marks [list $chan $net] $x
}

# metal2 drop of width 0.3 at x from y0 to y1
proc hs_drop {x y0 y1 net} {
    global hs_drops
    set a [expr {min($y0, $y1)}]
    set b [expr {max($y0, $y1)}]
    klara_paint m2 [expr {$x - 0.15}] $a [expr {$x + 0.15}] $b
    lappend hs_drops [list $x $a $b $net]
}

# via1 on a vertical metal1 strip, on a horizontal metal1 pad
proc hs_via1_v {x y} {
    klara_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    klara_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    klara_paint m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}
proc hs_via1_h {x y} {
    klara_paint m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    klara_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    klara_paint m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}

# via2 from a metal2 drop at x onto the strap of net in chan
proc hs_land {chan net x} {
    set y [hs_ty $chan $net]
    klara_paint m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    klara_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    klara_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    hs_mark $chan $net $x
}

# from a metal2 point at x y down or up to the strap of net in chan
proc hs_run {x y chan net} {
    hs_drop $x $y [hs_ty $chan $net] $net
    hs_land $chan $net $x
}

# strip i of device d to its strap
proc hs_sd {d i chan net} {
    set x [hs_sx $d $i]
    set y [dict get $d y]
    hs_via1_v $x $y
    hs_run $x $y $chan $net
}

# outer strip i (first or last) of device d to its guard ring on li
proc hs_tie {d i} {
    set x [hs_sx $d $i]
    lassign [dict get $d ring] rx0 - rx1 -
    set rx [expr {$i == 0 ? $rx0 : $rx1}]
    set y [dict get $d y]
    klara_paint li [expr {min($x, $rx) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $rx) + 0.085}] [expr {$y + 0.085}]
}

# gate pads (side top or bot) joined on metal1 from finger i0 to finger i1
proc hs_gate_bar {d side i0 i1} {
    lassign [dict get $d $side] y0 y1
    klara_paint m1 [lindex [dict get $d fing] $i0 0] $y0 [lindex [dict get $d fing] $i1 1] $y1
}

# gate pad on side of the finger on dir (-1 left, 1 right) of strip i, joined
# to the strip on metal1 (dummy, diode)
proc hs_gate_strip {d side i dir} {
    lassign [dict get $d $side] y0 y1
    set x [hs_sx $d $i]
    set hw [expr {[dict get $d w] / 2.0}]
    set y [dict get $d y]
    set xa [expr {$dir > 0 ? $x - 0.115 : $x - 0.4}]
    set xb [expr {$dir > 0 ? $x + 0.4 : $x + 0.115}]
    if {$side eq "top"} {
        klara_paint m1 $xa [expr {$y + $hw - 0.2}] $xb $y1
    } else {
        klara_paint m1 $xa $y0 $xb [expr {$y - $hw + 0.2}]
    }
}

# gate of device d to its strap: via on the pad row of side at x, either
# inside a finger's pad or outside the ring after a metal1 run joining the row
proc hs_gate {d side x chan net} {
    lassign [dict get $d $side] y0 y1
    set yc [expr {($y0 + $y1) / 2.0}]
    set f0 [lindex [dict get $d fing] 0 0]
    set f1 [lindex [dict get $d fing] end 1]
    if {$x < $f0} {
        klara_paint m1 [expr {$x - 0.16}] $y0 $f1 $y1
    } elseif {$x > $f1} {
        klara_paint m1 $f0 $y0 [expr {$x + 0.16}] $y1
    }
    hs_via1_h $x $yc
    hs_run $x $yc $chan $net
}

# guard ring side (top or bot, its metal1 drawn) to a strap
proc hs_ring {d side x chan net} {
    lassign [dict get $d ring] - ry0 - ry1
    set y [expr {$side eq "top" ? $ry1 : $ry0}]
    hs_via1_h $x $y
    hs_run $x $y $chan $net
}

# metal4 link at x between the straps of net in two channels
proc hs_link {x chan0 chan1 net} {
    global hs_links
    set y0 [hs_ty $chan0 $net]
    set y1 [hs_ty $chan1 $net]
    klara_paint m4 [expr {$x - 0.3}] [expr {min($y0, $y1) - 0.3}] [expr {$x + 0.3}] [expr {max($y0, $y1) + 0.3}]
    foreach chan [list $chan0 $chan1] y [list $y0 $y1] {
        klara_paint m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        klara_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        hs_mark $chan $net $x
    }
    lappend hs_links [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net]
}

# straps of a channel: each net from its first to its last landing
proc hs_straps {chan {width 0.5}} {
    global hs_chan hs_marks
    set h [expr {$width / 2.0}]
    dict for {net y} $hs_chan($chan) {
        if {![dict exists $hs_marks [list $chan $net]]} { continue }
        set xs [lsort -real [dict get $hs_marks [list $chan $net]]]
        klara_paint m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $h}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + $h}]
    }
}

# port pin on the strap of net at x (the strap reaches it)
proc hs_pin {chan net x} {
    hs_mark $chan $net $x
    return [klara_pin $net m3 $x [hs_ty $chan $net]]
}

# metal2 drops of different nets closer than the metal2 rule, and metal4
# links likewise; an error names both
proc hs_check {} {
    global hs_drops hs_links
    foreach {list gap} [list $hs_drops 0.55 $hs_links 0.95] {
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] xa a0 a1 na
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] xb b0 b1 nb
                if {$na eq $nb} { continue }
                if {abs($xa - $xb) < $gap && $a0 < $b1 + 0.5 && $b0 < $a1 + 0.5} {
                    error "hs_check: $na at x $xa ($a0..$a1) meets $nb at x $xb ($b0..$b1)"
                }
            }
        }
    }
}

# move the edit cell's contents so its bbox starts at 0 0; returns the shift
proc hs_to_origin {} {
    lassign [klara_cell_bbox] x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} {
        klara_box $x0 $y0 $x1 $y1
        select area
        move to [klara_um 0] [klara_um 0]
        select clear
        lassign [klara_cell_bbox] a b - -
        if {$a != 0 || $b != 0} { error "hs_to_origin: cell still starts at $a $b" }
    }
    return [list [expr {-$x0}] [expr {-$y0}]]
}

# turn the cell (90 180 270 clockwise, or ""), shift it to 0 0 and return
# the contract's dict; the pin points are read back from their labels
proc hs_finish {ports {turn ""}} {
    if {$turn ne ""} {
        klara_box {*}[klara_cell_bbox]
        select area
        clockwise $turn
        select clear
    }
    hs_to_origin
    set out [dict create]
    dict for {name p} $ports {
        findlabel $name
        lassign [klara_box_um] a b c d
        dict set out $name [list [lindex $p 0] [klara_snap [expr {($a + $c) / 2.0}]] \
            [klara_snap [expr {($b + $d) / 2.0}]]]
    }
    lassign [klara_cell_bbox] x0 y0 x1 y1
    return [dict create bbox [list 0 0 $x1 $y1] ports $out]
}

# ---------------------------------------------------------------------------
# klara_hsbuf: PMOS rows above the channel, NMOS rows below it

# device turned a quarter, its fingers lying along x, with its well's
# lower-left corner at x y; returns its pads (klara_device_pads), the
# strips bottom up, and its bbox
proc hs_mos_flat {kind w l nf x y} {
    set gen [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    set d [klara_device $gen [list w $w l $l nf $nf guard 1] $x $y 90]
    set pads [klara_device_pads $d]
    dict set pads sd [lsort -real -index 1 [dict get $pads sd]]
    dict set pads bbox [dict get $d bbox]
    return $pads
}

# strip i of device d on metal2 to a metal1 strip or gate row at height y
proc hs_sd_to {d i y net} {
    set x [hs_sx $d $i]
    hs_via1_v $x [dict get $d y]
    hs_drop $x [dict get $d y] $y $net
    hs_via1_h $x $y
}

proc draw_klara_hsbuf {} {
    load klara_hsbuf
    hs_reset
    set xc 25.0
    # pull_down alone on the top lane, a lane clear of vctl
    hs_channel ch 9.0 1.3 {gnd gate on_n pull_up vctl - pull_down}

    # NMOS: pull-down driver and output device, then the l=8 stack
    set n2a [hs_mos n 1 0.5 1 10.0 2.34]
    # xfinal_n is one finger of 3 um: its ring top is level with xdown_n's
    set n2b [hs_mos n 3 0.5 1 17.0 1.59]
    set n1 [hs_mos n 0.42 8 2 [expr {$xc + 3.0}] 6.38]
    # PMOS, their wells 1.15 um above the channel: the l=20 latch, the pull-up
    # driver and the output device; the l=8 stack and the boost switch above
    # the latch; the boost source on top, its fingers lying along x.
    # The latch and the switch have no top gate pads: the latch's held 3 fF of
    # pull_down over its well.
    set p2 [hs_mos p 0.42 20 2 21.435 19.895 {topc 0}]
    set p3a [hs_mos p 1 0.5 1 44.41 20.185]
    # xfinal_p is one finger of 6 um: its ring bottom is level with xup_p's
    set p3b [hs_mos p 6 0.5 1 47.49 22.685]
    set p1 [hs_mos p 0.42 8 2 11.235 22.93]
    set sw [hs_mos p 1 0.5 1 24.0 23.22 {topc 0}]
    set bs [hs_mos_flat p 40 1 8 0.515 [lindex [dict get $sw edge] 3]]
    lassign [dict get $bs bbox] bx0 - bx1 -
    set sy {}
    foreach r [dict get $bs sd] { lappend sy [lindex [hs_mid $r] 1] }
    # one n-well between the rows
    klara_paint nwell 0 [lindex [dict get $p2 edge] 3] $bx1 [lindex [dict get $sw edge] 3]

    # xdown_n: pull_down | gnd, gate on_n
    hs_tie $n2a 1
    hs_sd $n2a 0 ch pull_down
    hs_sd $n2a 1 ch gnd
    hs_gate $n2a top [expr {[lindex [dict get $n2a ring] 0] - 0.6}] ch on_n
    # xfinal_n: gate | gnd, gate pull_down
    hs_tie $n2b 1
    hs_sd $n2b 0 ch gate
    hs_sd $n2b 1 ch gnd
    hs_gate $n2b top [expr {[lindex [dict get $n2b ring] 2] + 0.6}] ch pull_down
    # xup_n1, xup_n2: pull_up | up_stack | gnd, gates on_n
    hs_tie $n1 2
    hs_sd $n1 0 ch pull_up
    hs_sd $n1 2 ch gnd
    hs_gate_bar $n1 top 0 1
    hs_gate $n1 top [hs_fx $n1 0] ch on_n

    # xlatch1, xlatch2: on_n | latch_stack | vctl, gates pull_down; the gate
    # row takes every PMOS pull_down and drops once, between the NMOS ones
    hs_tie $p2 2
    hs_sd $p2 0 ch on_n
    hs_sd $p2 2 ch vctl
    hs_gate_bar $p2 bot 0 1
    hs_gate $p2 bot 14.0 ch pull_down
    set yg [expr {[tcl::mathop::+ {*}[dict get $p2 bot]] / 2.0}]
    # xup_p: pull_up | vctl, gate on_n
    hs_tie $p3a 1
    hs_sd $p3a 0 ch pull_up
    hs_sd $p3a 1 ch vctl
    hs_gate $p3a bot [expr {[lindex [dict get $p3a ring] 0] - 0.6}] ch on_n
    # xfinal_p: gate | vctl, gate pull_up
    hs_tie $p3b 1
    hs_sd $p3b 0 ch gate
    hs_sd $p3b 1 ch vctl
    hs_gate $p3b bot [expr {[lindex [dict get $p3b ring] 0] - 0.6}] ch pull_up
    # xdown_p1, xdown_p2: pull_down | down_stack | vctl, gates on_n; on_n
    # down the latch's on_n strip, vctl up to the boost source
    hs_tie $p1 2
    hs_sd_to $p1 0 $yg pull_down
    hs_sd_to $p1 2 [lindex $sy 0] vctl
    hs_gate_bar $p1 bot 0 1
    hs_gate $p1 bot [hs_sx $p2 0] ch on_n
    # xboost_switch: pull_down | boost_mid, gate on_n from the stack's gate
    # row, well on vctl through the stack's ring
    hs_sd_to $sw 0 $yg pull_down
    lassign [dict get $p1 bot] y0 y1
    klara_paint m1 [lindex [dict get $p1 fing] end 1] $y0 [lindex [dict get $sw fing] 0 0] $y1
    set y [dict get $p1 y]
    klara_paint li [expr {[lindex [dict get $p1 ring] 2] - 0.085}] [expr {$y - 0.085}] \
        [expr {[lindex [dict get $sw ring] 0] + 0.085}] [expr {$y + 0.085}]
    # xboost_source: boost_mid | vctl, gate pbias; vctl on the even strips
    # (the outer ones on the ring), down to the latch's vctl strip; boost_mid
    # on the odd ones, down to the switch
    set xv [hs_sx $p2 2]
    foreach i {0 2 4 6 8} { hs_via1_h $xv [lindex $sy $i] }
    hs_drop $xv [dict get $p2 y] [lindex $sy 8] vctl
    foreach i {1 3 5} { hs_via1_h [hs_sx $sw 1] [lindex $sy $i] }
    hs_sd_to $sw 1 [lindex $sy 7] boost_mid
    set xb [expr {($bx0 + $bx1) / 2.0}]
    lassign [klara_tap_side $bs bottom] - ry0 - ry1
    klara_paint li [expr {$xb - 0.085}] [expr {($ry0 + $ry1) / 2.0}] [expr {$xb + 0.085}] [lindex $sy 0]
    # pbias: the left gate pads joined, up to metal3 at the middle finger
    set pads {}
    foreach r [dict get $bs gate] { if {[lindex $r 0] < $xb} { lappend pads $r } }
    set pads [lsort -real -index 1 $pads]
    lassign [lindex $pads 0] gx0 gy0 gx1 -
    klara_paint m1 $gx0 $gy0 $gx1 [lindex $pads end 3]
    lassign [hs_mid [lindex $pads [expr {[llength $pads] / 2}]]] gx gy
    hs_via1_v $gx $gy
    klara_paint m2 [expr {$gx - 0.185}] [expr {$gy - 0.185}] [expr {$gx + 0.185}] [expr {$gy + 0.185}]
    klara_paint via2 [expr {$gx - 0.14}] [expr {$gy - 0.14}] [expr {$gx + 0.14}] [expr {$gy + 0.14}]
    klara_paint m3 [expr {$gx - 0.25}] [expr {$gy - 0.25}] [expr {$gx + 0.25}] [expr {$gy + 0.25}]

    # rails, on_n and pbias leave on the left, gate on the right
    set xr [expr {[lindex [dict get $p3b edge] 2] + 0.5}]
    set ports [dict create]
    dict set ports on_n [hs_pin ch on_n 1.0]
    dict set ports gate [hs_pin ch gate [expr {$xr - 1.0}]]
    dict set ports vctl [hs_pin ch vctl 1.0]
    dict set ports pbias [klara_pin pbias m3 1.0 $gy]
    dict set ports gnd [hs_pin ch gnd 1.0]
    hs_straps ch
    hs_check
    return [hs_finish $ports]
}

# ---------------------------------------------------------------------------
# klara_hscomp sink set (R18): units of 5/20 um, the schematic's own finger,
# two to a row sharing their drain strip; the rows mirrored through the centre
# so that every device's centroid is the array's; dummy rows top and bottom,
# dummy islands (l=1) at both ends of every row, all in one p+ ring to gnd.

# device letters: drain net, source net
set hs_sink_dev {A {gate_cg gnd} B {sense gnd} C {gate_cg leg_replica} D {sense leg_sense}}
set hs_sink_name {A xsink_replica B xsink_sense C xleg_replica D xleg_sense}

# row plan bottom up, list of {left right} device letters, from the centre
# row and the rows r = 1, 2, .. above it; row -r holds the same devices swapped
proc hs_sink_plan {centre rows counts} {
    global hs_sink_name
    set plan {}
    foreach k [lreverse $rows] {
        lappend plan [list [string index $k 1] [string index $k 0]]
    }
    lappend plan [list [string index $centre 0] [string index $centre 1]]
    foreach k $rows {
        lappend plan [list [string index $k 0] [string index $k 1]]
    }
    # the counts and the plan must agree
    foreach {letter name} $hs_sink_name {
        set n 0
        foreach row $plan { foreach d $row { if {$d eq $letter} { incr n } } }
        if {$n != [dict get $counts $name]} {
            error "hs_sink_plan: $name has $n units in the rows, [dict get $counts $name] in the counts"
        }
    }
    return $plan
}

# the array centred on x = ax, bottom ring edge at y = ay; returns dict
# buses {net {xleft xright}}, ring {x0 y0 x1 y1}
proc hs_sink_array {ax ay} {
    global hs_sink_dev
    # units a device, as in the schematic's m; rows r = 1, 2 over a D D centre
    set u 5
    set counts {xsink_replica 2 xsink_sense 2 xleg_replica 2 xleg_sense 4}
    set plan [hs_sink_plan DD {AC BD} $counts]
    set pitch [expr {$u + 0.87}]
    set hw [expr {$u / 2.0}]
    # diffusion centre of row 0 above the ring (poly 0.13 below diffusion)
    set y0 [expr {$ay + 0.5 + 0.4 + 0.13 + $hw}]
    set nrow [expr {[llength $plan] + 2}]
    # rows bottom up; a p+ band between rows |r| = 1 and 2 on both sides keeps
    # every n+ diffusion within 15 um of a tap (LU.2)
    set band [expr {2 * $hw + 0.44 + 0.4 + 0.5 + 0.4 + 0.13}]
    set mid [expr {$nrow / 2}]
    set ys {}
    set bands {}
    set y $y0
    for {set k 0} {$k < $nrow} {incr k} {
        lappend ys $y
        if {$k == $mid - 2 || $k == $mid + 1} {
            set b0 [expr {$y + $hw + 0.44 + 0.4}]
            lappend bands [list $b0 [expr {$b0 + 0.5}]]
            set y [expr {$y + $band}]
        } else {
            set y [expr {$y + $pitch}]
        }
    }
    set ytop [expr {[lindex $ys end] + $hw + 0.44 + 0.4 + 0.5}]
    set p [expr {20 + 0.29}]
    set xi [expr {$p + 0.145 + 0.31 + 0.145 + 0.645}]
    set xring [expr {$xi + 0.645 + 0.145 + 0.4 + 0.5}]
    set gateside {topc 1 botc 0 guard 0}

    # buses (metal2), mirrored: offsets from the centre
    set busx {gnd 18 leg_replica 17 leg_sense 16 nbias 10 gate_cg 4 sense 3}
    set buses [dict create]
    dict for {net off} $busx {
        dict set buses $net [list [expr {$ax - $off}] [expr {$ax + $off}]]
    }

    klara_ring ptap [expr {$ax - $xring}] $ay [expr {$ax + $xring}] $ytop
    foreach b $bands {
        hs_tap_band [expr {$ax - $xring}] [lindex $b 0] [expr {$ax + $xring}] [lindex $b 1]
    }
    set k 0
    foreach row [concat {dummy} $plan {dummy}] {
        set y [lindex $ys $k]
        hs_mos n $u 20 2 $ax $y $gateside
        set gt [expr {$y + $hw + 0.16}]
        set gb [expr {$y + $hw + 0.39}]
        # dummy islands, each strip and gate to the ring on metal1
        foreach s {-1 1} {
            set xc [expr {$ax + $s * $xi}]
            hs_mos n $u 1 1 $xc $y $gateside
            klara_paint m1 [expr {$xc - 0.76}] [expr {$y + $hw - 0.2}] [expr {$xc + 0.76}] $gb
            set xo [expr {$ax + $s * ($xring - 0.25)}]
            klara_paint m1 [expr {min($xo, $xc - $s * 0.76)}] [expr {$y - 0.13}] \
                [expr {max($xo, $xc - $s * 0.76)}] [expr {$y + 0.13}]
        }
        if {$row eq "dummy"} {
            # dummy row: strips and gates joined, to the ring
            klara_paint m1 [expr {$ax - $p - 0.115}] [expr {$y + $hw - 0.2}] \
                [expr {$ax + $p + 0.115}] $gb
            klara_paint m1 [expr {$ax - $xring + 0.25}] [expr {$y - 0.13}] \
                [expr {$ax + $xring - 0.25}] [expr {$y + 0.13}]
            incr k
            continue
        }
        lassign $row left right
        lassign [dict get $hs_sink_dev $left] dl sl
        lassign [dict get $hs_sink_dev $right] dr sr
        if {$dl ne $dr} { error "hs_sink_array: row $k joins drains $dl and $dr" }
        # outer strips, upper lane; shared drain, lower lane, both ways
        hs_jumper [expr {$ax - $p}] [lindex [dict get $buses $sl] 0] [expr {$y + 0.33}]
        hs_jumper [expr {$ax + $p}] [lindex [dict get $buses $sr] 1] [expr {$y + 0.33}]
        hs_jumper $ax [lindex [dict get $buses $dl] 0] [expr {$y - 0.33}]
        hs_jumper $ax [lindex [dict get $buses $dl] 1] [expr {$y - 0.33}]
        # gates to nbias
        foreach x [dict get $buses nbias] {
            hs_via1_h $x [expr {($gt + $gb) / 2.0}]
        }
        incr k
    }
    # buses from the bottom ring to the top ring; gnd buses on the ring and bands
    dict for {net xs} $buses {
        foreach x $xs { klara_paint m2 [expr {$x - 0.2}] $ay [expr {$x + 0.2}] $ytop }
    }
    foreach x [dict get $buses gnd] {
        hs_via1_h $x [expr {$ay + 0.25}]
        hs_via1_h $x [expr {$ytop - 0.25}]
        foreach b $bands { hs_via1_h $x [expr {[lindex $b 0] + 0.25}] }
    }
    return [dict create buses $buses ring [list [expr {$ax - $xring}] $ay [expr {$ax + $xring}] $ytop]]
}

# p+ tap band x0..x1 (joining a ring's sides), y0..y1, with li and metal1
proc hs_tap_band {x0 y0 x1 y1} {
    foreach layer {mvpsubdiff li m1} { klara_paint $layer $x0 $y0 $x1 $y1 }
    set yc [expr {($y0 + $y1) / 2.0}]
    klara_paint mvpsubdiffcont [expr {$x0 + 0.8}] [expr {$yc - 0.085}] [expr {$x1 - 0.8}] [expr {$yc + 0.085}]
    klara_paint mcon [expr {$x0 + 0.8}] [expr {$yc - 0.085}] [expr {$x1 - 0.8}] [expr {$yc + 0.085}]
}

# metal1 jumper at y from a strip at x0 to a via1 at x1
proc hs_jumper {x0 x1 y} {
    set s [expr {$x1 > $x0 ? 1 : -1}]
    klara_paint m1 [expr {min($x0 - $s * 0.115, $x1 + $s * 0.16)}] [expr {$y - 0.13}] \
        [expr {max($x0 - $s * 0.115, $x1 + $s * 0.16)}] [expr {$y + 0.13}]
    klara_paint via1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x1 + 0.13}] [expr {$y + 0.13}]
}

# drawn upright (105 um high), then turned a quarter to lie flat in its row
if {![info exists hs_hscomp_turn]} { set hs_hscomp_turn 270 }

# ---------------------------------------------------------------------------
# klara_hscomp, bottom up: the N row (delay cap, bias sink, the turn-off
# leg's sink and switch, range switches, then the range L boost and the
# range inverter) facing channel C; the sink array,
# whose buses reach down into C and up into A; channel A; the common-gate
# pair, mirrored about the array's axis; channel B; the P row facing B (the
# turn-off leg's inverter NMOS and the gain stage's NMOS on the left, then
# the PMOS).

# one PMOS finger, w=20 along x, centred at x y with its strips lying
# along x (turned a quarter); returns its pads (klara_device_pads)
proc hs_cg_part {l x y} {
    set d [klara_device pfet_g5v0d10v5 [list w 20 l $l nf 1 guard 0] 0 0 90]
    lassign [dict get $d origin] ox oy
    select cell [dict get $d use]
    move to [klara_um [expr {$x - $ox}]] [klara_um [expr {$y - $oy}]]
    dict set d origin [list $x $y]
    set pads [klara_device_pads $d]
    # no tap of its own (LU.3 on the cell alone): into the parent
    select cell [dict get $d use]
    flatten -doinplace
    select clear
    return $pads
}

# common-gate device (one finger, 20/5) at x y lying along x: drain strip
# below, source strip above; dummy islands (20/1) above and below on the
# body net; its own n-well and n+ ring, in a p+ ring to gnd. side is the
# end (-1 left, 1 right) whose gate pad is wired; returns the drain strip,
# the wired gate pad, the n+ ring and the p+ ring
proc hs_cg_device {x y side} {
    set main [hs_cg_part 5 $x $y]
    set lo [hs_cg_part 1 $x [expr {$y - 3.89}]]
    set hi [hs_cg_part 1 $x [expr {$y + 3.89}]]
    set nring [list [expr {$x - 11.47}] [expr {$y - 5.68}] [expr {$x + 11.47}] [expr {$y + 5.68}]]
    set pring [list [expr {$x - 12.9}] [expr {$y - 7.11}] [expr {$x + 12.9}] [expr {$y + 7.11}]]
    klara_paint nwell [expr {$x - 11.8}] [expr {$y - 6.01}] [expr {$x + 11.8}] [expr {$y + 6.01}]
    klara_ring ntap {*}$nring
    klara_ring ptap {*}$pring
    # source strip joined to the upper island's strips
    lassign [lindex [dict get $main sd] 1] - sy0 - -
    lassign [lindex [dict get $hi sd] 1] - - - iy1
    klara_paint m1 [expr {$x - 9.8}] $sy0 [expr {$x + 9.8}] $iy1
    # both islands' strips and gates to the n+ ring at both ends
    foreach isl [list $lo $hi] {
        lassign [lindex [dict get $isl sd] 0] - iy0 - -
        lassign [lindex [dict get $isl sd] 1] - - - iy1
        klara_paint m1 [expr {$x - 11.2}] $iy0 [expr {$x - 9.8}] $iy1
        klara_paint m1 [expr {$x + 9.8}] $iy0 [expr {$x + 11.2}] $iy1
    }
    set pad [lindex [dict get $main gate] [expr {$side < 0 ? 0 : 1}]]
    return [dict create x $x y $y drain [lindex [dict get $main sd] 0] gate $pad \
        nring $nring pring $pring]
}

# centre of a rectangle
proc hs_mid {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

# common-gate device's terminals to channel A: drain at the device's
# centre, the gate pad, the n+ ring (body) 4 um inward and the p+ ring
# 8 um outward
proc hs_cg_wire {d side drain body} {
    set x [dict get $d x]
    lassign [hs_mid [dict get $d drain]] - yd
    hs_via1_h $x $yd
    hs_run $x $yd A $drain
    lassign [hs_mid [dict get $d gate]] xg yg
    hs_via1_v $xg $yg
    hs_run $xg $yg A gate_cg
    lassign [dict get $d nring] - ny0 - -
    set xb [expr {$x - $side * 4.0}]
    hs_via1_h $xb [expr {$ny0 + 0.25}]
    hs_run $xb [expr {$ny0 + 0.25}] A $body
    lassign [dict get $d pring] - py0 - -
    set xp [expr {$x + $side * 8.0}]
    hs_via1_h $xp [expr {$py0 + 0.25}]
    hs_run $xp [expr {$py0 + 0.25}] A gnd
}

proc draw_klara_hscomp {} {
    global hs_hscomp_turn
    load klara_hscomp
    hs_reset
    set ax 26.1

    # N row
    set yr 4.1
    set mim [klara_device cap_mim_m3_1 {w 2 l 2} 0 0]
    lassign [dict get $mim origin] ox oy
    select cell [dict get $mim use]
    move to [klara_um [expr {3.93 - $ox}]] [klara_um [expr {$yr - $oy}]]
    select clear
    set cs [hs_mos n 1 10 1 13.5 $yr]
    set osk [hs_mos n 5 20 1 31.18 $yr]
    set osw [hs_mos n 1 0.5 1 44.11 $yr {viagt 100}]
    set rng [hs_mos n 1 0.5 2 47.685 $yr {viagt 100}]
    # range L boost: pair, leg, enable and range switches, then the range inverter
    set bre [hs_mos_after $rng n 4 2 2 $yr 1.05]
    set bse [hs_mos_after $bre n 5 2 2 $yr 1.05]
    set blg [hs_mos_after $bse n 5 1.25 1 $yr 1.05]
    set switches {}
    set last $blg
    foreach tail {replica sense leg} {
        set en [hs_mos_after $last n 1 0.5 1 $yr 2.0 {viagt 100}]
        set sl [hs_mos_after $en n 1 0.5 1 $yr 2.0 {viagt 100}]
        lappend switches $tail $en $sl
        set last $sl
    }
    set inn [hs_mos_after $last n 1 1 1 $yr 1.05]
    set inp [hs_mos_after $inn p 1 1 1 $yr 2.5]
    set xe [expr {[lindex [dict get $inp edge] 2] + 4.5}]

    set top [expr {[lindex [dict get $osk edge] 3] + 0.9}]
    hs_channel C $top 1.0 {replica_tail replica_select sense_tail sense_select leg_tail leg_select
        range_low in vctl on_sink on_low pull_bias range
        sense nbias leg_sense leg_replica gnd gate_cg}

    # xconvert_sink: pull_bias | gnd, gate nbias
    hs_tie $cs 1
    hs_sd $cs 0 C pull_bias
    hs_sd $cs 1 C gnd
    hs_gate $cs top [hs_fx $cs 0] C nbias
    # xon_sink: on_sink | gnd, gate nbias
    hs_tie $osk 1
    hs_sd $osk 0 C on_sink
    hs_sd $osk 1 C gnd
    hs_gate $osk top [hs_fx $osk 0] C nbias
    # xon_switch: sense | on_sink, gate on_low; ring to gnd on its top side
    hs_sd $osw 0 C sense
    hs_sd $osw 1 C on_sink
    hs_gate $osw top [expr {[lindex [dict get $osw ring] 0] - 0.6}] C on_low
    hs_ring $osw top [expr {[hs_sx $osw 1] + 0.6}] C gnd
    # xrange_replica, xrange_sense: leg_replica | gnd | leg_sense, gates range
    hs_sd $rng 0 C leg_replica
    hs_sd $rng 1 C gnd
    hs_via1_h [hs_sx $rng 1] [lindex [dict get $rng ring] 3]
    hs_sd $rng 2 C leg_sense
    hs_gate_bar $rng top 0 1
    hs_gate $rng top [expr {[lindex [dict get $rng ring] 2] + 0.6}] C range
    # xboost_replica, xboost_sense: tail | drain | tail, gates nbias;
    # rings to gnd on their top side
    foreach {d drain tail} [list $bre gate_cg replica_tail $bse sense sense_tail] {
        hs_sd $d 0 C $tail
        hs_sd $d 1 C $drain
        hs_sd $d 2 C $tail
        hs_gate_bar $d top 0 1
        hs_gate $d top [hs_fx $d 0] C nbias
        hs_ring $d top [expr {[hs_sx $d 2] + 0.6}] C gnd
    }
    # xboost_leg: on_sink | leg_tail, gate nbias
    hs_sd $blg 0 C on_sink
    hs_sd $blg 1 C leg_tail
    hs_gate $blg top [hs_fx $blg 0] C nbias
    hs_ring $blg top [expr {[hs_sx $blg 1] + 0.6}] C gnd
    # each boost sink's own enable (gate in) and range switch (gate range_low)
    foreach {tail en sl} $switches {
        hs_sd $en 0 C ${tail}_tail
        hs_sd $en 1 C ${tail}_select
        hs_gate $en top [expr {[lindex [dict get $en ring] 0] - 0.6}] C in
        hs_ring $en top [expr {[hs_sx $en 1] + 0.6}] C gnd
        hs_tie $sl 1
        hs_sd $sl 0 C ${tail}_select
        hs_sd $sl 1 C gnd
        hs_gate $sl top [expr {[lindex [dict get $sl ring] 2] + 0.6}] C range_low
    }
    # xrange_n: range_low | gnd, gate range
    hs_tie $inn 1
    hs_sd $inn 0 C range_low
    hs_sd $inn 1 C gnd
    hs_gate $inn top [hs_fx $inn 0] C range
    # xrange_p: range_low | vctl, gate range; its well on vctl
    hs_tie $inp 1
    hs_sd $inp 0 C range_low
    hs_sd $inp 1 C vctl
    hs_gate $inp top [hs_fx $inp 0] C range

    # xdelay: top plate (metal4) to sense, bottom plate (metal4 strip) to gnd
    foreach {dx net} {-0.73 sense 1.67 gnd} {
        set x [expr {3.93 + $dx}]
        set yt [hs_ty C $net]
        klara_paint m4 [expr {$x - 0.3}] [expr {$yr}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
        klara_paint m3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
        klara_paint via3 [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]
        hs_mark C $net $x
    }

    # sink array; its buses into C below and A above
    set ay [expr {[hs_ty C gnd] + 0.25 + 0.7}]
    set arr [hs_sink_array $ax $ay]
    lassign [dict get $arr ring] - - - atop
    hs_channel A [expr {$atop + 0.9}] 1.0 {gnd gate_cg sense in vctl}
    set buses [dict get $arr buses]
    foreach net {gnd leg_replica leg_sense nbias sense gate_cg} {
        foreach x [dict get $buses $net] { hs_run $x $ay C $net }
    }
    foreach net {gnd gate_cg sense} {
        foreach x [dict get $buses $net] { hs_run $x $atop A $net }
    }

    # common-gate pair: replica left, sense right, mirrored about the axis
    set yp [expr {[hs_ty A vctl] + 0.25 + 0.7 + 7.11}]
    set rep [hs_cg_device [expr {$ax - 13.2}] $yp -1]
    set sen [hs_cg_device [expr {$ax + 13.2}] $yp 1]
    # xreplica: drain and gate gate_cg, body vctl; xsense: drain sense,
    # gate gate_cg, body in
    hs_cg_wire $rep -1 gate_cg vctl
    hs_cg_wire $sen 1 sense in

    # P row: the turn-off leg's inverter NMOS and the gain NMOS, each in its
    # p+ ring; the inverter PMOS with the bias diode, gain PMOS, pull-up limit
    lassign [dict get $sen pring] - - - ptop
    hs_channel B [expr {$ptop + 0.9}] 1.0 {vctl pull on_n pull_bias sense range on_low gnd gate}
    set yb [expr {[hs_ty B gate] + 0.25 + 0.7}]
    set nlow [hs_mos n 0.42 1 1 19.53 [expr {$yb + 1.5}]]
    set gn [hs_mos n 1 1 1 23.86 [expr {$yb + 1.79}]]
    # its well abuts the gain PMOS's
    set ch [hs_mos p 1 1 2 30.225 [expr {$yb + 1.985}]]
    set gp [hs_mos p 1 1 1 34.45 [expr {$yb + 1.985}]]
    set pl [hs_mos p 10 1 10 43.835 [expr {$yb + 6.485}]]
    # rings of the three wells joined on li; the pull-up limit's ties them to vctl
    foreach {a b} [list $ch $gp $gp $pl] {
        set y [dict get $a y]
        klara_paint li [expr {[lindex [dict get $a ring] 2] - 0.085}] [expr {$y - 0.085}] \
            [expr {[lindex [dict get $b ring] 0] + 0.085}] [expr {$y + 0.085}]
    }
    # xon_low_n: on_low | gnd, gate gate
    hs_tie $nlow 1
    hs_sd $nlow 0 B on_low
    hs_sd $nlow 1 B gnd
    hs_gate $nlow bot [hs_fx $nlow 0] B gate
    # xgain_n: on_n | gnd, gate sense
    hs_tie $gn 1
    hs_sd $gn 0 B on_n
    hs_sd $gn 1 B gnd
    hs_gate $gn bot [hs_fx $gn 0] B sense
    # xconvert_diode, xon_low_p: pull_bias | vctl | on_low, gates pull_bias, gate
    hs_gate_strip $ch bot 0 1
    hs_sd $ch 0 B pull_bias
    hs_sd $ch 1 B vctl
    hs_sd $ch 2 B on_low
    hs_gate $ch bot [hs_fx $ch 1] B gate
    # xgain_p: pull | on_n, gate sense
    hs_sd $gp 0 B pull
    hs_sd $gp 1 B on_n
    hs_gate $gp bot [hs_fx $gp 0] B sense
    # xpull_limit: vctl on even strips (the outer ones tie the well), pull on
    # odd ones, gate pull_bias
    hs_tie $pl 0
    hs_tie $pl 10
    for {set i 0} {$i <= 10} {incr i} {
        hs_sd $pl $i B [expr {$i % 2 ? "pull" : "vctl"}]
    }
    hs_gate_bar $pl bot 0 9
    hs_gate $pl bot [hs_fx $pl 0] B pull_bias

    # links between the channels
    hs_link 45.0 C B pull_bias
    hs_link 47.0 C B on_low
    hs_link 48.0 C B range
    hs_link 40.0 A B sense
    hs_link 20.0 A B vctl
    hs_link 14.0 A B gnd
    hs_link [expr {$xe - 3.0}] C A in
    hs_link [expr {$xe - 4.0}] C A vctl

    set ports [dict create]
    dict set ports in [hs_pin A in [expr {$xe - 1.0}]]
    dict set ports vctl [hs_pin A vctl 1.0]
    dict set ports range [hs_pin B range [expr {$xe - 1.0}]]
    dict set ports nbias [hs_pin C nbias [expr {$xe - 1.0}]]
    dict set ports gnd [hs_pin C gnd 1.0]
    dict set ports on_n [hs_pin B on_n [expr {$xe - 1.0}]]
    dict set ports gate [hs_pin B gate [expr {$xe - 1.0}]]
    foreach chan {A B C} { hs_straps $chan }
    hs_check
    return [hs_finish $ports $hs_hscomp_turn]
}
