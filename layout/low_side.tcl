# KLARA low side: klara_lsbuf and klara_lscomp (Magic, sky130A).
# Devices face a strap channel: their diffusion columns leave on met1 straight
# towards it, their gates leave on met1 the other way.  Straps are met2 rows,
# joints between strap rows met3 columns.

set low_dir [file dirname [file normalize [info script]]]
source [file join $low_dir common.tcl]

# generator rules of the g5v0d10v5 devices (sky130A.tcl)
set low_rules [dict create \
    n {gpc 0.275 sub 0.18} \
    p {gpc 0.32 sub 0.33}]

set low_strap_w 0.6
set low_via 0.6

# device from the kit's generator, bbox lower-left at x, y; gates on one
# side (top or bottom).  Returns its geometry in cell um.
proc low_mos {kind w l nf x y gates} {
    global low_rules
    set gpc [dict get $low_rules $kind gpc]
    set sub [dict get $low_rules $kind sub]
    set topc [expr {$gates eq "top"}]
    set params [list w $w l $l nf $nf guard 1 topc $topc botc [expr {!$topc}] \
        viagl 100 viagr 100 viagt 0 viagb 0]
    set d [klara_device ${kind}fet_g5v0d10v5 $params $x $y]
    lassign [dict get $d bbox] x0 y0 x1 y1
    # finger pitch, guard ring centre line
    set dx [expr {$l + 0.29}]
    set gx [expr {($nf - 1) * $dx + $l + 0.58 + 1.05}]
    set gy [expr {$w + $gpc + 0.295 + 1.05}]
    set ew [expr {$gx + 2 * (0.145 + $sub)}]
    set eh [expr {$gy + 2 * (0.145 + $sub)}]
    if {abs(($x1 - $x0) - $ew) > 0.011 || abs(($y1 - $y0) - $eh) > 0.011} {
        error "low_mos: $kind w=$w l=$l nf=$nf is [expr {$x1 - $x0}] x [expr {$y1 - $y0}], expected $ew x $eh"
    }
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    # device centre sits off the ring centre, away from its gate contacts
    set off [expr {($gpc + 0.035) / 2.0}]
    set sign [expr {$topc ? 1 : -1}]
    set dy [expr {$cy - $sign * $off}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$cx + ($k - $nf / 2.0) * $dx}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$cx + ($k + 0.5 - $nf / 2.0) * $dx}]
    }
    dict set d kind $kind
    dict set d w $w
    dict set d l $l
    dict set d cols $cols
    dict set d fingers $fingers
    dict set d sign $sign
    # diffusion edge on the strap side, gate pad centre line
    dict set d sd_edge [expr {$dy - $sign * $w / 2.0}]
    dict set d gate_y [expr {$dy + $sign * ($w / 2.0 + $gpc)}]
    dict set d ring [list [expr {$cx - $gx / 2.0}] [expr {$cy - $gy / 2.0}] \
        [expr {$cx + $gx / 2.0}] [expr {$cy + $gy / 2.0}]]
    dict set d cy $cy
    return $d
}

# strap rows: name -> y, and the x of every joint on it
proc low_straps_reset {} {
    global low_straps low_pads
    set low_straps [dict create]
    set low_pads [dict create]
}

proc low_strap {name y} {
    global low_straps
    dict set low_straps $name [list $y {}]
}

proc low_strap_y {name} {
    global low_straps
    return [lindex [dict get $low_straps $name] 0]
}

proc low_strap_touch {name x} {
    global low_straps
    lassign [dict get $low_straps $name] y xs
    lappend xs $x
    dict set low_straps $name [list $y $xs]
}

proc low_straps_draw {} {
    global low_straps low_strap_w low_via low_pads
    dict for {name v} $low_straps {
        lassign $v y xs
        if {[llength $xs] < 2} { error "low_straps_draw: strap $name has [llength $xs] joint" }
        set xs [lsort -real $xs]
        klara_wire m2 [lindex $xs 0] $y [lindex $xs end] $y $low_strap_w
        # met1 pads closer than the met1 spacing are joined
        if {[dict exists $low_pads $name]} {
            set ps [lsort -real [dict get $low_pads $name]]
            foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
                if {$b - $a < $low_via + 0.3} { klara_wire m1 $a $y $b $y $low_via }
            }
        }
    }
}

# met1 from x, y0 straight to strap, and a via1 onto it
proc low_drop {x y0 strap {width 0.3}} {
    global low_via low_pads
    set y [low_strap_y $strap]
    klara_wire m1 $x $y0 $x $y $width
    # a via1 near another one on the strap would break the cut spacing:
    # that joint is met1 only, joined to its neighbour's pad
    set near 0
    if {[dict exists $low_pads $strap]} {
        foreach xe [dict get $low_pads $strap] {
            if {abs($xe - $x) < $low_via + 0.3} { set near 1 }
        }
    }
    dict lappend low_pads $strap $x
    if {$near} {
        klara_paint m1 [expr {$x - $low_via / 2.0}] [expr {$y - $low_via / 2.0}] \
            [expr {$x + $low_via / 2.0}] [expr {$y + $low_via / 2.0}]
    } else {
        klara_via $x $y m1 m2 $low_via $low_via
        low_strap_touch $strap $x
    }
}

# diffusion column k of device d onto strap
proc low_col {d k strap} {
    set x [lindex [dict get $d cols] $k]
    low_drop $x [expr {[dict get $d sd_edge] + [dict get $d sign] * 0.1}] $strap
}

# gates of the listed fingers joined on their pads and taken to strap
proc low_gate {d fingers strap} {
    set xs {}
    foreach k $fingers { lappend xs [lindex [dict get $d fingers] $k] }
    set xs [lsort -real $xs]
    set y [dict get $d gate_y]
    set h [expr {[dict get $d l] / 2.0 - 0.02}]
    klara_paint m1 [expr {[lindex $xs 0] - $h}] [expr {$y - 0.115}] \
        [expr {[lindex $xs end] + $h}] [expr {$y + 0.115}]
    low_drop [lindex $xs 0] $y $strap
}

# guard ring, by its left or right met1 side, onto strap
proc low_ring {d side strap} {
    lassign [dict get $d ring] rx0 ry0 rx1 ry1
    set x [expr {$side eq "left" ? $rx0 : $rx1}]
    low_drop $x [dict get $d cy] $strap
}

# met3 column between two straps, with via2 on each
proc low_riser {x strap0 strap1} {
    global low_via
    set y0 [low_strap_y $strap0]
    set y1 [low_strap_y $strap1]
    klara_wire m3 $x $y0 $x $y1 $low_via
    foreach s [list $strap0 $strap1] {
        klara_via $x [low_strap_y $s] m2 m3 $low_via $low_via
        low_strap_touch $s $x
    }
}

# port pin: met3 square on the cell edge over strap end or riser
proc low_pin {name x y} {
    return [klara_pin $name m3 $x $y 2.0]
}

proc low_new_cell {name} {
    load $name
    low_straps_reset
}

# ---------------------------------------------------------------------------
# Sizes come from the schematic, device by device: w is the width of one
# finger and m the finger count (with nf, nf fingers of w/nf each).
# Nothing is folded or split; dummy fingers are extra and shorted.

# devices of a schematic subcircuit: name -> {finger w, l, fingers}
proc low_devices {cell} {
    global low_dir
    set f [open [file join $low_dir .. cells $cell.spice]]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set devs [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*(x\S+)\s} $line -> name]} continue
        set p [dict create m 1 nf 1]
        foreach {- k v} [regexp -all -inline -nocase {\s(w|l|m|nf)=([0-9.]+)} $line] {
            dict set p [string tolower $k] $v
        }
        if {![dict exists $p w] || ![dict exists $p l]} {
            error "low_devices: $cell $name has no plain w and l"
        }
        set fw [expr {double([dict get $p w]) / [dict get $p nf]}]
        # diffusion edges sit at +-w/2 about the device centre
        if {abs($fw * 100 - round($fw * 100)) > 1e-6} {
            error "low_devices: $cell $name finger w=$fw is off the 0.01 um grid"
        }
        set n [expr {int([dict get $p m] * [dict get $p nf])}]
        dict set devs [string tolower $name] [list [format %g $fw] [dict get $p l] $n]
    }
    return $devs
}

# schematic device drawn with its own fingers and `dummies` more
proc low_dev {kind devs name x y gates {dummies 0}} {
    global low_drawn
    lassign [dict get $devs $name] w l n
    lappend low_drawn [list $name $w $l $n $dummies]
    return [low_mos $kind $w $l [expr {$n + $dummies}] $x $y $gates]
}

# two one-finger devices in series, sharing their middle diffusion
proc low_stack {kind devs a b x y gates} {
    global low_drawn
    lassign [dict get $devs $a] w l n
    if {[dict get $devs $b] ne [list $w $l $n] || $n != 1} {
        error "low_stack: $a and $b are not two equal single fingers"
    }
    lappend low_drawn [list $a $w $l 1 0] [list $b $w $l 1 0]
    return [low_mos $kind $w $l 2 $x $y $gates]
}

# columns of n fingers, alternating from the left
proc low_alt {n even odd} {
    set cols {}
    for {set k 0} {$k <= $n} {incr k} { lappend cols [expr {$k % 2 ? $odd : $even}] }
    return $cols
}

# n fingers with a shorted dummy at the outer end (left or right): from that
# end the columns are src, src, drn, src, ...; returns {columns gates}
proc low_dummied {n src drn gate dummy_gate outer} {
    set cols [list $src]
    for {set j 1} {$j <= $n + 1} {incr j} { lappend cols [expr {$j % 2 ? $src : $drn}] }
    set gates [list $dummy_gate]
    for {set j 0} {$j < $n} {incr j} { lappend gates $gate }
    if {$outer eq "right"} { return [list [lreverse $cols] [lreverse $gates]] }
    return [list $cols $gates]
}

# diffusion columns of d onto their straps, left to right ("" for none)
proc low_cols {d straps} {
    set k 0
    foreach s $straps {
        if {$s ne ""} { low_col $d $k $s }
        incr k
    }
}

# gates of d finger by finger onto their straps; neighbours on one strap
# share a pad
proc low_gates {d straps} {
    set run {}
    set prev ""
    set k 0
    foreach s [concat $straps [list ""]] {
        if {$s ne $prev && $run ne {}} {
            low_gate $d $run $prev
            set run {}
        }
        if {$s ne ""} { lappend run $k }
        set prev $s
        incr k
    }
}

# n-well over the gaps of a row of pmos standing on y; HV wells stand 2 um
# apart, so neighbours share one
proc low_well_gaps {devs y} {
    foreach a [lrange $devs 0 end-1] b [lrange $devs 1 end] {
        lassign [dict get $a bbox] - - ax1 ay1
        lassign [dict get $b bbox] bx0 - - by1
        klara_paint nwell $ax1 $y $bx0 [expr {min($ay1, $by1)}]
    }
}

# ---------------------------------------------------------------------------
# klara_lsbuf: pmos row over nmos row, strap channel between them
proc draw_klara_lsbuf {} {
    global low_via low_drawn
    low_new_cell klara_lsbuf
    set low_drawn {}
    set s [low_devices klara_lsbuf]
    set p 1.2

    # strap rows, bottom up
    low_strap nb.on_ls 0.3
    low_strap nb.pull_down [expr {0.3 + $p}]
    set nrow [expr {0.3 + 2 * $p}]
    # nmos row: stack, pull-down inverter, final
    set x 4.0
    set n_stack [low_stack n $s xup_n1 xup_n2 $x $nrow bottom]
    set x [expr {[lindex [dict get $n_stack bbox] 2] + 1.0}]
    set n_down [low_dev n $s xdown_n $x $nrow bottom]
    set x [expr {[lindex [dict get $n_down bbox] 2] + 1.0}]
    set n_final [low_dev n $s xfinal_n $x $nrow bottom]
    set ntop 0
    foreach d [list $n_stack $n_down $n_final] {
        set ntop [expr {max($ntop, [lindex [dict get $d bbox] 3])}]
    }

    set y [expr {$ntop + 1.0}]
    foreach n {gnd pull_down gate_ls pull_up vctl} {
        low_strap m.$n $y
        set y [expr {$y + $p}]
    }
    set prow [expr {$y - $p + 1.0}]
    set x 4.0
    set p_up [low_dev p $s xup_p $x $prow top]
    set x [expr {[lindex [dict get $p_up bbox] 2] + 1.0}]
    set p_final [low_dev p $s xfinal_p $x $prow top]
    set x [expr {[lindex [dict get $p_final bbox] 2] + 1.0}]
    set p_stack [low_stack p $s xdown_p1 xdown_p2 $x $prow top]
    set ptop 0
    foreach d [list $p_up $p_final $p_stack] {
        set ptop [expr {max($ptop, [lindex [dict get $d bbox] 3])}]
    }
    low_well_gaps [list $p_up $p_final $p_stack] $prow
    low_strap pt.pull_up [expr {$ptop + 1.0}]
    low_strap pt.on_ls [expr {$ptop + 1.0 + $p}]

    # nmos row
    low_cols $n_stack {m.pull_up "" m.gnd}
    low_gates $n_stack {nb.on_ls nb.on_ls}
    low_ring $n_stack left m.gnd
    set n [lindex [dict get $s xdown_n] 2]
    low_cols $n_down [low_alt $n m.pull_down m.gnd]
    low_gates $n_down [lrepeat $n nb.on_ls]
    low_ring $n_down right m.gnd
    set n [lindex [dict get $s xfinal_n] 2]
    low_cols $n_final [low_alt $n m.gnd m.gate_ls]
    low_gates $n_final [lrepeat $n nb.pull_down]
    low_ring $n_final right m.gnd

    # pmos row
    set n [lindex [dict get $s xup_p] 2]
    low_cols $p_up [low_alt $n m.pull_up m.vctl]
    low_gates $p_up [lrepeat $n pt.on_ls]
    low_ring $p_up left m.vctl
    set n [lindex [dict get $s xfinal_p] 2]
    low_cols $p_final [low_alt $n m.vctl m.gate_ls]
    low_gates $p_final [lrepeat $n pt.pull_up]
    low_ring $p_final right m.vctl
    low_cols $p_stack {m.pull_down "" m.vctl}
    low_gates $p_stack {pt.on_ls pt.on_ls}
    low_ring $p_stack right m.vctl

    # joints between strap rows, at the left edge
    low_riser 1.0 nb.on_ls pt.on_ls
    low_riser 2.6 m.pull_up pt.pull_up
    low_riser 2.6 nb.pull_down m.pull_down

    set right [expr {max([lindex [dict get $p_stack bbox] 2], [lindex [dict get $n_final bbox] 2]) + 2.0}]
    set ports [dict create]
    dict set ports on_ls [low_pin on_ls 1.0 [expr {($ntop + $prow) / 2.0}]]
    foreach n {gate_ls gnd vctl} {
        set y [low_strap_y m.$n]
        klara_via [expr {$right - 1.0}] $y m2 m3 $low_via $low_via
        low_strap_touch m.$n [expr {$right - 1.0}]
        dict set ports $n [low_pin $n [expr {$right - 1.0}] $y]
    }
    low_straps_draw
    return [dict create bbox [klara_cell_bbox] ports $ports]
}

# ---------------------------------------------------------------------------
# klara_lscomp: one row of devices, gates down to a strap channel below it,
# diffusions up to one above it.  Each pair is dummy | replica | sense |
# dummy, the replica and the sense device each in its own guard ring with its
# dummy on the outer side, mirrored about the middle of the pair; the source
# pair's shields stand outside it.

proc draw_klara_lscomp {} {
    global low_via low_drawn
    low_new_cell klara_lscomp
    set low_drawn {}
    set p 1.2
    set gap 1.5
    set s [low_devices klara_lscomp]
    lassign [dict get $s xdelay] wcap lcap ncap
    if {$ncap != 1} { error "draw_klara_lscomp: xdelay is drawn as one MIM" }

    # gate straps
    set y 1.0
    foreach n {pbias sense gnd gate_cg in vctl} {
        low_strap nb.$n $y
        set y [expr {$y + $p}]
    }
    set row $y
    set x0 10.2

    # pmos: pull-up limit, gain stage, source pair and its shields, in one n-well
    set x $x0
    set pmos {}
    foreach {name dummies} {xpull_limit 0 xgain_p 0 xshield_replica 0 xsource_replica 1
                            xsource_sense 1 xshield_sense 0} {
        set d [low_dev p $s $name $x $row bottom $dummies]
        lappend pmos $d
        set x [expr {[lindex [dict get $d bbox] 2] + $gap}]
    }
    low_well_gaps $pmos $row
    lassign $pmos limit gain_p shield_rep src_rep src_sense shield_sense
    # nmos: gain stage, common-gate pair
    set gain_n [low_dev n $s xgain_n $x $row bottom]
    set x [expr {[lindex [dict get $gain_n bbox] 2] + $gap}]
    set cg_rep [low_dev n $s xreplica $x $row bottom 1]
    set x [expr {[lindex [dict get $cg_rep bbox] 2] + $gap}]
    # R16: the sense source is on in, so its ring is its own
    set cg_sense [low_dev n $s xsense $x $row bottom 1]
    set xcs [expr {[lindex [dict get $cg_sense bbox] 2] + $gap}]
    set xcap [expr {$xcs + $gap}]
    set cap [klara_device cap_mim_m3_1 [list w $wcap l $lcap] $xcap $row]
    lappend low_drawn [list xdelay $wcap $lcap 1 0]
    set top 0
    foreach d [concat $pmos [list $gain_n $cg_rep $cg_sense $cap]] {
        set top [expr {max($top, [lindex [dict get $d bbox] 3])}]
    }

    # diffusion straps; port nets two pitches apart for their pins
    set y [expr {$top + 1.0}]
    foreach n {gnd pull in gate_cg on_ls sense vctl replica_mid sense_mid} {
        low_strap m.$n $y
        set y [expr {$y + $p}]
    }

    set n [lindex [dict get $s xpull_limit] 2]
    low_cols $limit [low_alt $n m.vctl m.pull]
    low_gates $limit [lrepeat $n nb.pbias]
    low_ring $limit left m.vctl

    set n [lindex [dict get $s xgain_p] 2]
    low_cols $gain_p [low_alt $n m.on_ls m.pull]
    low_gates $gain_p [lrepeat $n nb.sense]
    low_ring $gain_p right m.vctl

    # each dummy shorted to its outer column
    set n [lindex [dict get $s xsource_replica] 2]
    lassign [low_dummied $n m.vctl m.replica_mid nb.pbias nb.vctl left] cols gates
    low_cols $src_rep $cols
    low_gates $src_rep $gates
    low_ring $src_rep left m.vctl

    set n [lindex [dict get $s xsource_sense] 2]
    lassign [low_dummied $n m.vctl m.sense_mid nb.pbias nb.vctl right] cols gates
    low_cols $src_sense $cols
    low_gates $src_sense $gates
    low_ring $src_sense right m.vctl

    set n [lindex [dict get $s xshield_replica] 2]
    low_cols $shield_rep [low_alt $n m.gate_cg m.replica_mid]
    low_gates $shield_rep [lrepeat $n nb.pbias]
    low_ring $shield_rep left m.vctl

    set n [lindex [dict get $s xshield_sense] 2]
    low_cols $shield_sense [low_alt $n m.sense_mid m.sense]
    low_gates $shield_sense [lrepeat $n nb.pbias]
    low_ring $shield_sense right m.vctl

    set n [lindex [dict get $s xgain_n] 2]
    low_cols $gain_n [low_alt $n m.on_ls m.gnd]
    low_gates $gain_n [lrepeat $n nb.sense]
    low_ring $gain_n right m.gnd

    # replica diode-connected
    set n [lindex [dict get $s xreplica] 2]
    lassign [low_dummied $n m.gnd m.gate_cg nb.gate_cg nb.gnd left] cols gates
    low_cols $cg_rep $cols
    low_gates $cg_rep $gates
    low_ring $cg_rep left m.gnd

    set n [lindex [dict get $s xsense] 2]
    lassign [low_dummied $n m.in m.sense nb.gate_cg nb.in right] cols gates
    low_cols $cg_sense $cols
    low_gates $cg_sense $gates
    low_ring $cg_sense right m.gnd

    # delay cap: bottom plate straight up to gnd, top plate on met4 to a riser
    lassign [dict get $cap bbox] cx0 cy0 cx1 cy1
    set yc [expr {($cy0 + $cy1) / 2.0}]
    set xg [expr {$cx1 - 1.06}]
    klara_wire m3 $xg [expr {$cy1 - 0.3}] $xg [low_strap_y m.gnd] $low_via
    klara_via $xg [low_strap_y m.gnd] m2 m3 $low_via $low_via
    low_strap_touch m.gnd $xg
    klara_wire m3 $xcs $yc $xcs [low_strap_y m.sense] $low_via
    klara_via $xcs [low_strap_y m.sense] m2 m3 $low_via $low_via
    low_strap_touch m.sense $xcs
    klara_via $xcs $yc m3 m4 $low_via $low_via
    klara_wire m4 $xcs $yc [expr {$cx0 + 0.2 + $lcap / 2.0}] $yc $low_via

    # joints between the strap channels, left of the row
    low_riser 2.6 nb.gate_cg m.gate_cg
    low_riser 3.8 nb.sense m.sense
    low_riser 5.0 nb.gnd m.gnd
    low_riser 6.2 nb.vctl m.vctl
    low_riser 7.4 nb.in m.in

    # pins on the left edge
    set ports [dict create]
    foreach {name strap} {gnd m.gnd in m.in on_ls m.on_ls pbias nb.pbias vctl m.vctl} {
        set y [low_strap_y $strap]
        klara_via 1.0 $y m2 m3 $low_via $low_via
        low_strap_touch $strap 1.0
        dict set ports $name [low_pin $name 1.0 $y]
    }
    low_straps_draw
    return [dict create bbox [klara_cell_bbox] ports $ports]
}
