# KLARA channel top (Magic batch, kit magicrc): build/layout/klara_channel.gds.
# Wires are straight: metal2 across, metal3 up and down. Each net has its own
# track in a channel between rows and its own column in a gap between cells;
# nets that span channels, and the ports, run in a column at the side.

set chan_dir [file dirname [file normalize [info script]]]
if {![info exists chan_block_files]} { set chan_block_files {power.tcl high_side.tcl low_side.tcl} }
if {![info exists chan_cells]} { set chan_cells [file join [file dirname $chan_dir] cells] }
set chan_root [file dirname $chan_dir]

# floorplan, top row first; the comparator rows sit inside the n-well ring
if {![info exists chan_rows]} {
    set chan_rows {
        {klara_pswitch klara_wellsel klara_gatehold}
        {klara_hscomp}
        {klara_hsbuf klara_lsbuf}
        {klara_lscomp}
        {klara_lowhold klara_nswitch}
    }
    set chan_ring_rows {1 2 3}
}
# cells placed against the one before them, their named pins on one line
set chan_abut {klara_wellsel well}

# wire widths (um); in and out carry the switch current
set chan_width {in 3.0 out 2.0 gnd 1.0}
set chan_width_default 0.5
# side of the column for nets that need one, and the edge of the ports
set chan_side {in L out R gnd R}
set chan_port_edge {in top out top}
# wire edge to wire edge, and wire to cell edge
set chan_space 0.5
set chan_margin 1.2
# the n-well ring: tap width, n-well overlap, clearance to the cells
set chan_ring_tap 0.5
set chan_ring_clear 2.5

proc chan_width {net} {
    global chan_width chan_width_default
    if {[dict exists $chan_width $net]} { return [dict get $chan_width $net] }
    return $chan_width_default
}

# subcircuit ports from a SPICE file
proc chan_subckt_ports {path name} {
    set f [open $path]
    set text [read $f]
    close $f
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    error "no subcircuit $name in $path"
}

# instances of the channel: list of {cell {port net ...}}
proc chan_instances {} {
    global chan_cells
    set f [open [file join $chan_cells klara_channel.spice]]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [chan_subckt_ports [file join $chan_cells $cell.spice] $cell]
        if {[llength $ports] != [llength $nets]} { error "$cell: ports and nets differ" }
        set map {}
        foreach p $ports n $nets { lappend map $p $n }
        lappend out $cell $map
    }
    return $out
}

# ---------------------------------------------------------------- wires
# every painted wire is kept with its net and checked against the others
set chan_shapes {}

proc chan_rect {net layer x0 y0 x1 y1} {
    global chan_shapes
    set r [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    lappend chan_shapes [list $net $layer $r]
    klara_paint $layer {*}$r
}

proc chan_hwire {net y x0 x1 w} {
    set h [expr {$w / 2.0}]
    chan_rect $net m2 [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc chan_vwire {net x y0 y1 w} {
    set h [expr {$w / 2.0}]
    chan_rect $net m3 [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

proc chan_via2 {net x y w h} {
    chan_rect $net m2 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    chan_rect $net m3 [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    klara_paint via2 [expr {$x - $w / 2.0 + 0.1}] [expr {$y - $h / 2.0 + 0.1}] \
        [expr {$x + $w / 2.0 - 0.1}] [expr {$y + $h / 2.0 - 0.1}]
}

# no two nets closer than the spacing on one layer, no wire into a cell
# other than on its own pin
proc chan_check {cells pins} {
    global chan_shapes
    set n [llength $chan_shapes]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $chan_shapes $i] na la ra
        lassign $ra ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $chan_shapes $j] nb lb rb
            if {$na eq $nb || $la ne $lb} continue
            lassign $rb bx0 by0 bx1 by1
            if {$ax0 < $bx1 + 0.3 && $bx0 < $ax1 + 0.3 && $ay0 < $by1 + 0.3 && $by0 < $ay1 + 0.3} {
                error "nets $na and $nb meet on $la at $ra and $rb"
            }
        }
        foreach {cell bb} $cells {
            lassign $bb cx0 cy0 cx1 cy1
            if {!($ax0 < $cx1 && $cx0 < $ax1 && $ay0 < $cy1 && $cy0 < $ay1)} continue
            # inside the cell only on a pin of the same net
            set ix0 [expr {max($ax0, $cx0)}]
            set iy0 [expr {max($ay0, $cy0)}]
            set ix1 [expr {min($ax1, $cx1)}]
            set iy1 [expr {min($ay1, $cy1)}]
            set ok 0
            foreach p $pins {
                lassign $p pcell pnet px py
                if {$pcell ne $cell || $pnet ne $na} continue
                if {$ix0 >= $px - 1.0 - 1e-6 && $ix1 <= $px + 1.0 + 1e-6 &&
                    $iy0 >= $py - 1.0 - 1e-6 && $iy1 <= $py + 1.0 + 1e-6} { set ok 1 }
            }
            if {!$ok} { error "net $na on $la at $ra runs into $cell" }
        }
    }
}

# ---------------------------------------------------------------- build
proc chan_build {} {
    global chan_rows chan_ring_rows chan_abut chan_side chan_port_edge
    global chan_space chan_margin chan_ring_tap chan_ring_clear chan_cells

    set insts [chan_instances]
    set chan_ports [chan_subckt_ports [file join $chan_cells klara_channel.spice] klara_channel]

    # draw the blocks that exist
    set blocks [dict create]
    foreach {cell map} $insts {
        if {[llength [info procs draw_$cell]] == 0} {
            puts "klara_channel: no draw_$cell, left out"
            continue
        }
        set d [draw_$cell]
        foreach {p net} $map {
            if {![dict exists $d ports $p]} { error "$cell has no pin $p" }
        }
        dict set blocks $cell $d
        puts "klara_channel: $cell [dict get $d bbox]"
    }

    # rows: cells, offsets within the row (x, y), abutted pairs
    set rows {}
    foreach row $chan_rows {
        set r {}
        foreach c $row { if {[dict exists $blocks $c]} { lappend r $c } }
        lappend rows $r
    }
    set nrows [llength $rows]

    # pins with their edge: list of {cell net x y layer edge row index}
    set pins {}
    set skip {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set i 0
        foreach c $row {
            lassign [dict get $blocks $c bbox] - - w h
            foreach {p net} [dict get $insts $c] {
                lassign [dict get $blocks $c ports $p] layer x y
                set d [dict create left $x right [expr {$w - $x}] bottom $y top [expr {$h - $y}]]
                set edge bottom
                foreach e {bottom top left right} {
                    if {[dict get $d $e] < [dict get $d $edge] - 1e-6} { set edge $e }
                }
                lappend pins [list $c $net $x $y $layer $edge $r $i]
            }
            incr i
        }
    }
    # abutted pins need no wire
    foreach {c p} $chan_abut {
        if {[dict exists $blocks $c]} {
            lappend skip [dict get $insts $c $p]
        }
    }

    # accesses: channel c (0 above row 0) and gap g (0 left side, n right
    # side) of each pin; a channel is entered from above or below
    set chans [dict create]
    set gaps [dict create]
    set sides [dict create L {} R {}]
    set netchans [dict create]
    foreach pin $pins {
        lassign $pin c net x y layer edge r i
        if {$net in $skip} continue
        set n [llength [lindex $rows $r]]
        switch $edge {
            top { dict lappend chans $r [list stub $net $c below]
                  dict lappend netchans $net $r }
            bottom { dict lappend chans [expr {$r + 1}] [list stub $net $c above]
                     dict lappend netchans $net [expr {$r + 1}] }
            left - right {
                set g [expr {$edge eq "left" ? $i : $i + 1}]
                if {$g == 0 || $g == $n} {
                    set s [expr {$g == 0 ? "L" : "R"}]
                    dict lappend sides $s $net
                } else {
                    dict lappend gaps "$r $g" [list $net $c $edge]
                }
            }
        }
    }

    # nets with a column in a side channel: ports, nets in two channels,
    # nets with pins on the sides
    set nets {}
    foreach pin $pins { set n [lindex $pin 1]; if {$n ni $nets && $n ni $skip} { lappend nets $n } }
    set main [dict create]
    foreach net $nets {
        set cs [lsort -unique [expr {[dict exists $netchans $net] ? [dict get $netchans $net] : {}}]]
        set onside {}
        foreach s {L R} { if {$net in [dict get $sides $s]} { lappend onside $s } }
        if {$net in $chan_ports || [llength $cs] > 1 || [llength $onside] > 0} {
            if {[dict exists $chan_side $net]} {
                set s [dict get $chan_side $net]
            } elseif {[llength $onside] > 0} {
                set s [lindex $onside 0]
            } else {
                set s R
            }
            dict set main $net $s
            if {$net ni [dict get $sides $s]} { dict lappend sides $s $net }
        }
    }
    # inner gap columns go to the nearer channel, stubs of side pins not on
    # their net's main side too
    set gapcols [dict create]
    dict for {key list} $gaps {
        lassign $key r g
        foreach a $list {
            lassign $a net c edge
            if {[dict exists $gapcols "$r $g" $net]} continue
            set pin [lsearch -inline -index 0 [lsearch -all -inline -index 1 $pins $net] $c]
            set h [lindex [dict get $blocks $c bbox] 3]
            set ch [expr {[lindex $pin 3] > $h / 2.0 ? $r : $r + 1}]
            dict set gapcols "$r $g" $net $ch
            dict lappend chans $ch [list gap $net "$r $g" [expr {$ch == $r ? "below" : "above"}]]
            dict lappend netchans $net $ch
        }
    }
    set sidechan [dict create]
    foreach pin $pins {
        lassign $pin c net x y layer edge r i
        if {$net in $skip || $edge ni {left right}} continue
        set n [llength [lindex $rows $r]]
        set g [expr {$edge eq "left" ? $i : $i + 1}]
        if {$g != 0 && $g != $n} continue
        set s [expr {$g == 0 ? "L" : "R"}]
        if {[dict exists $main $net] && [dict get $main $net] eq $s} continue
        set h [lindex [dict get $blocks $c bbox] 3]
        set ch [expr {$y > $h / 2.0 ? $r : $r + 1}]
        dict set sidechan "$s $net" $ch
        dict lappend chans $ch [list side $net $s [expr {$ch == $r ? "below" : "above"}]]
        dict lappend netchans $net $ch
    }
    # main columns reach every channel of their net
    dict for {net s} $main {
        foreach ch [lsort -unique [expr {[dict exists $netchans $net] ? [dict get $netchans $net] : {}}]] {
            dict lappend chans $ch [list main $net $s none]
        }
    }

    # tracks: nets entered from above on top, from below at the bottom
    set tracks [dict create]
    for {set ch 0} {$ch <= $nrows} {incr ch} {
        set score [dict create]
        if {[dict exists $chans $ch]} {
            foreach a [dict get $chans $ch] {
                set net [lindex $a 1]
                set dir [lindex $a 3]
                if {![dict exists $score $net]} { dict set score $net 0 }
                if {$dir eq "above"} { dict incr score $net 1 }
                if {$dir eq "below"} { dict incr score $net -1 }
            }
        }
        set order {}
        dict for {net v} $score { lappend order [list $net $v] }
        set order [lsort -integer -decreasing -index 1 [lsort -index 0 $order]]
        dict set tracks $ch [lmap o $order {lindex $o 0}]
    }

    # gap columns: nets from the left cell on the left
    set gapnets [dict create]
    dict for {key list} $gaps {
        set score [dict create]
        foreach a $list {
            lassign $a net c edge
            if {![dict exists $score $net]} { dict set score $net 0 }
            dict incr score $net [expr {$edge eq "right" ? -1 : 1}]
        }
        set order {}
        dict for {net v} $score { lappend order [list $net $v] }
        set order [lsort -integer -increasing -index 1 [lsort -index 0 $order]]
        dict set gapnets $key [lmap o $order {lindex $o 0}]
    }

    # side columns: main nets outermost, in a fixed order
    foreach s {L R} {
        set l [lsort -unique [dict get $sides $s]]
        set outer {}
        set inner {}
        foreach net $l {
            if {[dict exists $main $net] && [dict get $main $net] eq $s} { lappend outer $net } else { lappend inner $net }
        }
        dict set sides $s [concat $outer $inner]
    }

    # ------------------------------------------------------------ geometry
    # widths of the side channels: columns, then the ring
    set ringband [expr {$chan_ring_tap + 2 * 0.33}]
    set sidew [dict create]
    foreach s {L R} {
        set w $chan_margin
        foreach net [dict get $sides $s] { set w [expr {$w + [chan_width $net] + $chan_space}] }
        set w [expr {$w + $chan_margin + $ringband + $chan_ring_clear}]
        dict set sidew $s $w
    }
    set xl [dict get $sidew L]
    # column x in the side channels (L from the left edge inwards)
    set colx [dict create]
    set x $chan_margin
    foreach net [dict get $sides L] {
        set w [chan_width $net]
        dict set colx "L $net" [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $chan_space}]
    }

    # rows: x of each cell, gap widths from their columns
    set place [dict create]
    set rowh {}
    set xr $xl
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set x $xl
        set ymin 0
        set ymax 0
        set i 0
        foreach c $row {
            lassign [dict get $blocks $c bbox] - - w h
            set dy 0
            if {$i > 0} {
                set g "$r $i"
                set gw 0
                if {[dict exists $gapnets $g]} {
                    set gw $chan_margin
                    foreach net [dict get $gapnets $g] {
                        set cw [chan_width $net]
                        dict set colx "G $g $net" [expr {$x + $gw + $cw / 2.0}]
                        set gw [expr {$gw + $cw + $chan_space}]
                    }
                    set gw [expr {$gw + $chan_margin - $chan_space}]
                }
                set ab [lsearch $chan_abut $c]
                if {$ab >= 0 && $ab % 2 == 0} {
                    if {$gw > 0} { error "$c is abutted but has pins in its gap" }
                    set prev [lindex $row [expr {$i - 1}]]
                    set p [dict get $insts $c [lindex $chan_abut [expr {$ab + 1}]]]
                    set ppin [lsearch -inline -index 1 [lsearch -all -inline -index 0 $pins $prev] $p]
                    set cpin [lsearch -inline -index 1 [lsearch -all -inline -index 0 $pins $c] $p]
                    set dy [expr {[lindex [dict get $place $prev] 1] + [lindex $ppin 3] - [lindex $cpin 3]}]
                } elseif {$gw == 0} {
                    set gw [expr {2 * $chan_margin}]
                }
                set x [expr {$x + $gw}]
            }
            dict set place $c [list $x $dy]
            set ymin [expr {min($ymin, $dy)}]
            set ymax [expr {max($ymax, $dy + $h)}]
            set x [expr {$x + $w}]
            incr i
        }
        # rows start at y 0 of their own
        foreach c $row {
            lassign [dict get $place $c] cx cy
            dict set place $c [list $cx [expr {$cy - $ymin}]]
        }
        lappend rowh [expr {$ymax - $ymin}]
        set xr [expr {max($xr, $x)}]
    }
    set width [expr {$xr + [dict get $sidew R]}]
    set x [expr {$width - $chan_margin}]
    foreach net [dict get $sides R] {
        set w [chan_width $net]
        dict set colx "R $net" [expr {$x - $w / 2.0}]
        set x [expr {$x - $w - $chan_space}]
    }

    # channel heights, from the bottom up; rows between
    set ringch [list [lindex $chan_ring_rows 0] [expr {[lindex $chan_ring_rows end] + 1}]]
    set y 0
    set tracky [dict create]
    set rowy [dict create]
    set chy [dict create]
    for {set ch $nrows} {$ch >= 0} {incr ch -1} {
        set y0 $y
        # port pins along the bottom edge
        if {$ch == $nrows} { set y [expr {$y + 2.0}] }
        # ring just above the first ring row, clear of it
        if {$ch == [lindex $ringch 0]} {
            set y [expr {$y + $chan_ring_clear}]
            dict set chy ringhi [expr {$y + 0.33 + $chan_ring_tap / 2.0}]
            set y [expr {$y + $ringband}]
        }
        set y [expr {$y + $chan_margin}]
        foreach net [lreverse [dict get $tracks $ch]] {
            set w [chan_width $net]
            dict set tracky "$ch $net" [expr {$y + $w / 2.0}]
            set y [expr {$y + $w + $chan_space}]
        }
        set y [expr {$y + $chan_margin}]
        # ring just below the last ring row, clear of both rows
        if {$ch == [lindex $ringch 1]} {
            set y [expr {max($y, $y0 + $chan_ring_clear)}]
            dict set chy ringlo [expr {$y + 0.33 + $chan_ring_tap / 2.0}]
            set y [expr {$y + $ringband + $chan_ring_clear}]
        }
        # the top row's n-well stays clear of the ring
        if {$ch == [lindex $ringch 0]} {
            set y [expr {max($y, [dict get $chy ringhi] + $chan_ring_tap / 2.0 + 0.33 + $chan_ring_clear)}]
        }
        # port pins along the top edge
        if {$ch == 0} { set y [expr {$y + 2.0}] }
        dict set chy $ch [list $y0 $y]
        if {$ch > 0} {
            dict set rowy [expr {$ch - 1}] $y
            set y [expr {$y + [lindex $rowh [expr {$ch - 1}]]}]
        }
    }
    set height $y

    # ------------------------------------------------------------ place
    load klara_channel
    set cellbb {}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach c [lindex $rows $r] {
            lassign [dict get $place $c] cx cy
            set cy [expr {$cy + [dict get $rowy $r]}]
            dict set place $c [list $cx $cy]
            box 0 0 0 0
            getcell $c child 0 0 parent [klara_um $cx] [klara_um $cy]
            identify x[string range $c 6 end]
            lassign [dict get $blocks $c bbox] - - w h
            lappend cellbb $c [list $cx $cy [expr {$cx + $w}] [expr {$cy + $h}]]
        }
    }
    set abs {}
    foreach pin $pins {
        lassign $pin c net x y layer edge r i
        lassign [dict get $place $c] cx cy
        lappend abs [list $c $net [expr {$cx + $x}] [expr {$cy + $y}] $layer $edge $r $i]
    }

    # ------------------------------------------------------------ wire
    # x points of each track
    set xs [dict create]
    set portpin [dict create]
    foreach pin $abs {
        lassign $pin c net x y layer edge r i
        if {$net in $skip} continue
        set w [expr {min([chan_width $net], 2.0)}]
        switch $edge {
            top - bottom {
                set ch [expr {$edge eq "top" ? $r : $r + 1}]
                set ty [dict get $tracky "$ch $net"]
                lassign [dict get $cellbb $c] - cy0 - cy1
                if {$layer eq "metal2"} {
                    # leave the cell on the pin's layer, turn up just outside
                    set e [expr {$edge eq "top" ? $cy1 + 0.5 : $cy0 - 0.5}]
                    chan_rect $net m2 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $e
                    chan_via2 $net $x $e $w 0.8
                    set y $e
                }
                chan_vwire $net $x $y $ty $w
                chan_via2 $net $x $ty $w [chan_width $net]
                dict lappend xs "$ch $net" $x
            }
            left - right {
                set n [llength [lindex $rows $r]]
                set g [expr {$edge eq "left" ? $i : $i + 1}]
                if {$g == 0 || $g == $n} {
                    set s [expr {$g == 0 ? "L" : "R"}]
                    set kx [dict get $colx "$s $net"]
                } else {
                    set kx [dict get $colx "G $r $g $net"]
                }
                lassign [dict get $cellbb $c] cx0 - cx1 -
                if {$layer eq "metal3"} {
                    set e [expr {$edge eq "right" ? $cx1 + 0.5 : $cx0 - 0.5}]
                    chan_rect $net m3 $x [expr {$y - $w / 2.0}] $e [expr {$y + $w / 2.0}]
                    chan_via2 $net $e $y 0.8 $w
                    set x $e
                }
                chan_hwire $net $y $x $kx $w
                chan_via2 $net $kx $y [chan_width $net] $w
            }
        }
    }
    # gap columns down or up to their track
    dict for {g list} $gapcols {
        dict for {net ch} $list {
            set kx [dict get $colx "G $g $net"]
            set ty [dict get $tracky "$ch $net"]
            set ys {}
            foreach pin $abs {
                lassign $pin c n x y layer edge r i
                if {$n ne $net || "$r [expr {$edge eq "left" ? $i : $i + 1}]" ne $g || $edge ni {left right}} continue
                lappend ys $y
            }
            set w [chan_width $net]
            chan_vwire $net $kx [tcl::mathfunc::min {*}$ys $ty] [tcl::mathfunc::max {*}$ys $ty] $w
            chan_via2 $net $kx $ty $w $w
            dict lappend xs "$ch $net" $kx
        }
    }
    # side columns: main ones through all their tracks (and to the port
    # edge), others to their one track
    foreach s {L R} {
        foreach net [dict get $sides $s] {
            set kx [dict get $colx "$s $net"]
            set w [chan_width $net]
            set ys {}
            foreach pin $abs {
                lassign $pin c n x y layer edge r i
                if {$n ne $net || $edge ni {left right}} continue
                set nn [llength [lindex $rows $r]]
                set g [expr {$edge eq "left" ? $i : $i + 1}]
                if {($s eq "L" && $g == 0) || ($s eq "R" && $g == $nn)} { lappend ys $y }
            }
            if {[dict exists $main $net] && [dict get $main $net] eq $s} {
                foreach ch [lsort -unique [expr {[dict exists $netchans $net] ? [dict get $netchans $net] : {}}]] {
                    lappend ys [dict get $tracky "$ch $net"]
                    dict lappend xs "$ch $net" $kx
                }
                if {$net in $chan_ports} {
                    set edge [expr {[dict exists $chan_port_edge $net] ? [dict get $chan_port_edge $net] : "bottom"}]
                    set py [expr {$edge eq "top" ? $height - 1.0 : 1.0}]
                    lappend ys $py
                    dict set portpin $net [list $kx $py]
                }
            } elseif {[dict exists $sidechan "$s $net"]} {
                set ch [dict get $sidechan "$s $net"]
                lappend ys [dict get $tracky "$ch $net"]
                dict lappend xs "$ch $net" $kx
            }
            if {[llength $ys] == 0} continue
            chan_vwire $net $kx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
            foreach y $ys {
                if {[dict exists $portpin $net] && $y == [lindex [dict get $portpin $net] 1]} continue
                chan_via2 $net $kx $y $w $w
            }
        }
    }
    # tracks
    dict for {key list} $xs {
        lassign $key ch net
        set ty [dict get $tracky $key]
        if {[llength $list] < 2} continue
        chan_hwire $net $ty [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] [chan_width $net]
    }

    # n-well ring on out around the comparator rows, tied to out's column
    if {[dict exists $chy ringhi] && [dict exists $chy ringlo] && [dict exists $colx "R out"]} {
        set rx0 [expr {$xl - $chan_ring_clear - 0.33 - $chan_ring_tap}]
        set rx1 [expr {$xr + $chan_ring_clear + 0.33 + $chan_ring_tap}]
        set ry1 [expr {[dict get $chy ringhi] + $chan_ring_tap / 2.0}]
        set ry0 [expr {[dict get $chy ringlo] - $chan_ring_tap / 2.0}]
        klara_ring ntap $rx0 $ry0 $rx1 $ry1 $chan_ring_tap
        set ty [expr {$ry1 - $chan_ring_tap / 2.0}]
        set kx [dict get $colx "R out"]
        klara_via [expr {$rx1 - 0.25}] $ty m1 m2 0.5 0.5
        chan_hwire out $ty [expr {$rx1 - 0.25}] $kx 0.5
        chan_via2 out $kx $ty [chan_width out] 0.5
        chan_vwire out $kx $ty [lindex [dict get $portpin out] 1] [chan_width out]
    }

    # ports on metal3 at the top and bottom edges
    set plist {}
    foreach c [dict keys $place] {
        foreach {p net} [dict get $insts $c] {
            set pin [lsearch -inline -index 1 [lsearch -all -inline -index 0 $abs $c] $net]
            lappend plist [list $c $net [lindex $pin 2] [lindex $pin 3]]
        }
    }
    # ports: the column's last 2 um at the edge, labelled
    foreach net $chan_ports {
        if {![dict exists $portpin $net]} {
            puts "klara_channel: port $net has no wire"
            continue
        }
        lassign [dict get $portpin $net] x y
        set h [expr {[chan_width $net] / 2.0}]
        chan_rect $net m3 [expr {$x - $h}] [expr {$y - 1.0}] [expr {$x + $h}] [expr {$y + 1.0}]
        label $net c metal3
        port make
    }
    chan_check $cellbb $plist
    return [list 0 0 [klara_snap $width] [klara_snap $height]]
}

# ---------------------------------------------------------------- main
set chan_status [catch {
    set out [file join $chan_root build layout]
    file mkdir $out
    foreach f [glob -nocomplain -directory $out *.mag *.gds *.ext] { file delete $f }
    cd $out
    source [file join $chan_dir common.tcl]
    foreach f $chan_block_files {
        if {[file exists [file join $chan_dir $f]]} {
            source [file join $chan_dir $f]
        } else {
            puts "klara_channel: no layout/$f"
        }
    }
    set bbox [chan_build]
    puts "klara_channel: bbox $bbox um"
    select top cell
    gds write klara_channel.tmp.gds
    file rename -force klara_channel.tmp.gds klara_channel.gds
} chan_msg]
if {$chan_status} {
    puts stderr "klara_channel: $chan_msg"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
