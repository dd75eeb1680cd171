# Shared helpers for the KLARA block scripts (Magic, sky130A).
# Coordinates are in um; Magic works on a 0.005 um internal grid.

set klara_grid 0.005

# um value on the grid, as a Magic distance
proc klara_um {v} {
    global klara_grid
    set n [expr {round(double($v) / $klara_grid)}]
    return [format "%.3fum" [expr {$n * $klara_grid}]]
}

# round to the grid, plain number
proc klara_snap {v} {
    global klara_grid
    return [format "%.3f" [expr {round(double($v) / $klara_grid) * $klara_grid}]]
}

proc klara_box {x0 y0 x1 y1} {
    box [klara_um [expr {min($x0, $x1)}]] [klara_um [expr {min($y0, $y1)}]] \
        [klara_um [expr {max($x0, $x1)}]] [klara_um [expr {max($y0, $y1)}]]
}

# current box in um
proc klara_box_um {} {
    global klara_grid
    set out {}
    foreach v [box values] { lappend out [klara_snap [expr {$v * $klara_grid}]] }
    return $out
}

proc klara_paint {layer x0 y0 x1 y1} {
    klara_box $x0 $y0 $x1 $y1
    paint $layer
}

# straight wire from point to point, ends extended by half the width
proc klara_wire {layer x0 y0 x1 y1 width} {
    set h [expr {$width / 2.0}]
    if {$x0 == $x1} {
        klara_paint $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } elseif {$y0 == $y1} {
        klara_paint $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } else {
        error "klara_wire: $layer wire ($x0 $y0)-($x1 $y1) is not straight"
    }
}

# generated device (e.g. pfet_g5v0d10v5) with its lower-left corner at x, y;
# orient is one of "" 90 180 270 (clockwise) or sideways / upsidedown;
# name, if given, names the instance; returns dict: cell, use,
# bbox {x0 y0 x1 y1} (um), origin {x y} (the device cell's 0 0, um), orient
proc klara_device {gen params x y {orient ""} {name ""}} {
    global klara_grid
    if {![string match sky130_fd_pr__* $gen]} { set gen sky130_fd_pr__$gen }
    set cell [magic::gencell_makecell sky130::$gen {*}$params]
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    set cb {}
    foreach v [box values] { lappend cb [expr {$v * $klara_grid}] }
    if {$name ne ""} { identify $name }
    set use [lindex [lindex [what -list] 2] 0 0]
    switch -- $orient {
        "" {}
        90 - 180 - 270 { clockwise $orient }
        sideways { sideways }
        upsidedown { upsidedown }
        default { error "klara_device: unknown orientation $orient" }
    }
    move to [klara_um $x] [klara_um $y]
    set bb [klara_box_um]
    set rb [klara_orient_rect $orient $cb]
    set origin [list [klara_snap [expr {[lindex $bb 0] - [lindex $rb 0]}]] \
                     [klara_snap [expr {[lindex $bb 1] - [lindex $rb 1]}]]]
    return [dict create cell $cell use $use bbox $bb origin $origin orient $orient]
}

# rectangle {x0 y0 x1 y1} turned by a klara_device orientation about 0 0
proc klara_orient_rect {orient r} {
    lassign $r x0 y0 x1 y1
    switch -- $orient {
        "" { set p [list $x0 $y0 $x1 $y1] }
        90 { set p [list $y0 [expr {-$x0}] $y1 [expr {-$x1}]] }
        180 { set p [list [expr {-$x0}] [expr {-$y0}] [expr {-$x1}] [expr {-$y1}]] }
        270 { set p [list [expr {-$y0}] $x0 [expr {-$y1}] $x1] }
        sideways { set p [list [expr {-$x0}] $y0 [expr {-$x1}] $y1] }
        upsidedown { set p [list $x0 [expr {-$y0}] $x1 [expr {-$y1}]] }
    }
    lassign $p a b c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# metal1 pads of a placed klara_device, in the parent's um, read from the
# device cell's contacts (the cell is written to the current directory):
# dict sd {source/drain strips, left to right} gate {gate pads}
# tap {the guard ring's tap contacts, each under li only}
# res {a poly resistor's end contacts, under li and metal1}
proc klara_device_pads {dev} {
    lassign [klara_cell_pads [dict get $dev cell]] sd gate tap res
    lassign [dict get $dev origin] ox oy
    set out {}
    foreach key {sd gate tap res} {
        set rects {}
        foreach r [set $key] {
            lassign [klara_orient_rect [dict get $dev orient] $r] a b c d
            lappend rects [list [klara_snap [expr {$a + $ox}]] [klara_snap [expr {$b + $oy}]] \
                                [klara_snap [expr {$c + $ox}]] [klara_snap [expr {$d + $oy}]]]
        }
        dict set out $key [lsort -real -index 0 [lsort -real -index 1 $rects]]
    }
    return $out
}

# pads of a device cell in its own um, read once per cell: the generator
# repaints a cell of the same parameters, and Magic flags a cell written
# twice within one second as out of date
set klara_pads_read [dict create]
proc klara_cell_pads {cell} {
    global klara_pads_read
    if {[dict exists $klara_pads_read $cell]} { return [dict get $klara_pads_read $cell] }
    writeall force $cell
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set layer ""
    set sd {}
    set gate {}
    set tap {}
    set res {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[string match *subdiffcont $layer] && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend tap [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
            continue
        }
        if {$layer eq "xpolycontact" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend res [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
            continue
        }
        if {$layer ne "viali" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} { continue }
        # internal units: 0.005 um; metal1 encloses mcon by 0.03 and 0.06
        set w [expr {$c - $a}]
        set h [expr {$d - $b}]
        if {$w == 34 && $h != 34} {
            lappend sd [list [expr {($a - 6) * 0.005}] [expr {($b - 12) * 0.005}] \
                             [expr {($c + 6) * 0.005}] [expr {($d + 12) * 0.005}]]
        } elseif {$h == 34} {
            lappend gate [list [expr {($a - 12) * 0.005}] [expr {($b - 6) * 0.005}] \
                               [expr {($c + 12) * 0.005}] [expr {($d + 6) * 0.005}]]
        }
    }
    dict set klara_pads_read $cell [list $sd $gate $tap $res]
    return [list $sd $gate $tap $res]
}

# metal and cut layers of a via stack, bottom up
set klara_metals {li m1 m2 m3 m4 m5}
set klara_cuts {mcon via1 via2 via3 via4}

# via stack centred at x, y between two metals (li m1 m2 m3 m4 m5),
# each metal w x h; the cut area is 0.1 um inside the metal
proc klara_via {x y from to {w 0.6} {h 0.6}} {
    global klara_metals klara_cuts
    set i0 [lsearch $klara_metals $from]
    set i1 [lsearch $klara_metals $to]
    if {$i0 < 0 || $i1 < 0} { error "klara_via: metals are li m1 m2 m3 m4 m5" }
    if {$i0 > $i1} { set t $i0; set i0 $i1; set i1 $t }
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    for {set i $i0} {$i <= $i1} {incr i} {
        klara_paint [lindex $klara_metals $i] [expr {$x - $hw}] [expr {$y - $hh}] \
            [expr {$x + $hw}] [expr {$y + $hh}]
    }
    for {set i $i0} {$i < $i1} {incr i} {
        klara_paint [lindex $klara_cuts $i] [expr {$x - $hw + 0.1}] [expr {$y - $hh + 0.1}] \
            [expr {$x + $hw - 0.1}] [expr {$y + $hh - 0.1}]
    }
}

# labelled port pin: a size x size square of layer centred at x, y;
# returns the contract's {layer x y}
proc klara_pin {name layer x y {size 2.0}} {
    set layer [string map {m2 metal2 m3 metal3 m1 metal1 m4 metal4} $layer]
    set h [expr {$size / 2.0}]
    klara_paint $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    port make
    return [list $layer [klara_snap $x] [klara_snap $y]]
}

# label on metal without a port (for a top cell's internal marks)
proc klara_label {name layer x y} {
    klara_box $x $y $x $y
    label $name c $layer
}

# tap ring with contacts, li and met1 all round; outer edge x0 y0 x1 y1,
# kind ptap (p+ to the substrate) or ntap (n+ in an n-well painted around it)
proc klara_ring {kind x0 y0 x1 y1 {width 0.5}} {
    switch -- $kind {
        ptap { set diff mvpsubdiff; set cont mvpsubdiffcont }
        ntap { set diff mvnsubdiff; set cont mvnsubdiffcont }
        default { error "klara_ring: kind is ptap or ntap" }
    }
    set w $width
    if {$kind eq "ntap"} {
        # n-well encloses the mv n+ tap by 0.33 um
        set e 0.33
        foreach {a b c d} [list \
            [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y0 + $w + $e}] \
            [expr {$x0 - $e}] [expr {$y1 - $w - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}] \
            [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x0 + $w + $e}] [expr {$y1 + $e}] \
            [expr {$x1 - $w - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]] {
            klara_paint nwell $a $b $c $d
        }
    }
    # four sides of diffusion, li and met1
    foreach layer [list $diff li m1] {
        klara_paint $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        klara_paint $layer $x0 [expr {$y1 - $w}] $x1 $y1
        klara_paint $layer $x0 $y0 [expr {$x0 + $w}] $y1
        klara_paint $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    # contact strips along the middle of each side; the side strips
    # stop short of the corners so no two cut arrays meet
    set c [expr {($w - 0.17) / 2.0}]
    set g [expr {$w + 0.3}]
    klara_paint $cont [expr {$x0 + $g}] [expr {$y0 + $c}] [expr {$x1 - $g}] [expr {$y0 + $c + 0.17}]
    klara_paint $cont [expr {$x0 + $g}] [expr {$y1 - $c - 0.17}] [expr {$x1 - $g}] [expr {$y1 - $c}]
    klara_paint $cont [expr {$x0 + $c}] [expr {$y0 + $g}] [expr {$x0 + $c + 0.17}] [expr {$y1 - $g}]
    klara_paint $cont [expr {$x1 - $c - 0.17}] [expr {$y0 + $g}] [expr {$x1 - $c}] [expr {$y1 - $g}]
    set m [expr {($w - 0.17) / 2.0}]
    klara_paint mcon [expr {$x0 + $g}] [expr {$y0 + $m}] [expr {$x1 - $g}] [expr {$y0 + $m + 0.17}]
    klara_paint mcon [expr {$x0 + $g}] [expr {$y1 - $m - 0.17}] [expr {$x1 - $g}] [expr {$y1 - $m}]
    klara_paint mcon [expr {$x0 + $m}] [expr {$y0 + $g}] [expr {$x0 + $m + 0.17}] [expr {$y1 - $g}]
    klara_paint mcon [expr {$x1 - $m - 0.17}] [expr {$y0 + $g}] [expr {$x1 - $m}] [expr {$y1 - $g}]
}

# bbox of the edit cell in um
proc klara_cell_bbox {} {
    global klara_grid
    select top cell
    set b [box values]
    select clear
    set out {}
    foreach v $b { lappend out [klara_snap [expr {$v * $klara_grid}]] }
    return $out
}

# one side (left right top bottom) of a device's guard ring: its tap
# contact rect from klara_device_pads
proc klara_tap_side {pads side} {
    set best ""
    foreach r [dict get $pads tap] {
        lassign $r x0 y0 x1 y1
        set vertical [expr {($y1 - $y0) > ($x1 - $x0)}]
        switch -- $side {
            left - right { if {!$vertical} continue; set key [expr {($x0 + $x1) / 2.0}] }
            top - bottom { if {$vertical} continue; set key [expr {($y0 + $y1) / 2.0}] }
        }
        if {$best eq "" || ($side in {right top} && $key > $bestkey) ||
            ($side in {left bottom} && $key < $bestkey)} {
            set best $r
            set bestkey $key
        }
    }
    return $best
}

# mcon and metal1 along a guard ring's tap contact (li there already)
proc klara_tap_tie {rect} {
    lassign $rect x0 y0 x1 y1
    if {($y1 - $y0) > ($x1 - $x0)} {
        klara_paint mcon $x0 [expr {$y0 + 0.06}] $x1 [expr {$y1 - 0.06}]
        klara_paint m1 [expr {$x0 - 0.03}] $y0 [expr {$x1 + 0.03}] $y1
    } else {
        klara_paint mcon [expr {$x0 + 0.06}] $y0 [expr {$x1 - 0.06}] $y1
        klara_paint m1 $x0 [expr {$y0 - 0.03}] $x1 [expr {$y1 + 0.03}]
    }
}
