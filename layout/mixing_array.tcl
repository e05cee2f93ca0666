# device sizes from the schematics: total width, length, fingers (um)
# a cell's row holds the weight's switch, bleed, quad and cascode, and on the binary
# cells the gate dummies on the switch gates
set unit {20 2 2}
# the binary cells' units are wider: those cells lose more of their current in the commutation, from the
# wiring capacitance that does not scale with weight (design notes, section Binary cells short at the LO)
set binary_unit {7 {20.28 2 2} 8 {20.48 2 2} 9 {21.26 2 2}}
set sizes {
    8 {switch {16 0.13 8}   bleed {14 1.4 8}    quad {11.2 0.13 8}  cascode {120 0.45 12}  dummy {}}
    4 {switch {8 0.13 4}    bleed {7 1.4 4}     quad {5.6 0.13 4}   cascode {60 0.45 6}    dummy {8 0.13 4}}
    2 {switch {4 0.13 2}    bleed {3.5 1.4 2}   quad {2.8 0.13 2}   cascode {30 0.45 3}    dummy {12 0.13 6}}
    1 {switch {2 0.13 1}    bleed {1.75 1.4 1}  quad {1.4 0.13 1}   cascode {15 0.45 1}    dummy {14 0.13 7}}
}
set weights {8 8 8 8 8 8 8 4 2 1}

# common-centroid map of the source units, one digit per unit (cell 0 to 9)
# every unit pairs with its mirror through the centre, which holds the weight-1 unit
set centroid_map {
    {0 1 2 3 4 5 6 7 0}
    {1 2 3 4 5 6 8 0 1}
    {2 3 4 5 6 7 0 1 2}
    {3 4 5 6 9 6 5 4 3}
    {2 1 0 7 6 5 4 3 2}
    {1 0 8 6 5 4 3 2 1}
    {0 7 6 5 4 3 2 1 0}
}

# cells left to right under the LO and output combs
set cell_order {0 2 4 6 8 9 7 5 3 1}
set min_cell_pitch 24.0

set root [pwd]
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) mixing_array
load mixing_array
snap internal

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# cuts go in last, so that no later wire paints over them
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc via {n x y} {
    cut via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from metal $from to metal $to, with pads that meet the metal area rules
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc vwire {layer x y1 y2 {width 0.3}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y1 - 0.2}] [expr {$x + $h}] [expr {$y2 + 0.2}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $h}] [expr {$x2 + 0.2}] [expr {$y + $h}]
}

# substrate tap under a row of devices, its metal1 is the vss rail
proc rail {x1 x2 yb} {
    rect psd $x1 $yb $x2 [expr {$yb + 0.48}]
    rect metal1 $x1 [expr {$yb + 0.06}] $x2 [expr {$yb + 0.42}]
    cut psc [expr {$x1 + 0.1}] [expr {$yb + 0.16}] [expr {$x2 - 0.1}] [expr {$yb + 0.32}]
}

# devices come from the kit's generators; the saved cell is read back for its geometry
array set devcache {}
proc device {type w l nf {gate top}} {
    set key "$type $w $l $nf $gate"
    if {[info exists ::devcache($key)]} { return $::devcache($key) }
    set topc [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell sg13g2::$type w [snap [expr {double($w) / $nf}]] l $l nf $nf \
        guard 0 topc $topc botc [expr {1 - $topc}] doports 0 viasrc 0 viadrn 0 viagate 0]
    load $cell
    save $cell
    load mixing_array
    set info [dict create cell $cell strips {} pads {}]
    # Magic drops the magscale line when every coordinate of a cell lies on the 10 nm grid
    # (a 1.75 um finger does), so the unit is read from the file and not assumed
    set fd [open $cell.mag]
    set layer ""
    set scale 0.01
    set box {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $fd] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} { set scale [expr {0.01 * $num / $den}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { continue }
        lassign [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]] a b c d
        if {[regexp {^(hv)?n(diff|mos)$} $layer]} {
            lassign $box x1 y1 x2 y2
            set box [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
        }
        if {[regexp {^(hv)?ndiffc$} $layer]} {
            dict lappend info strips [expr {($a + $c) / 2.0}]
            dict set info sy1 $b
            dict set info sy2 $d
        }
        if {$layer eq "polycont"} { dict lappend info pads [list $a $b $c $d] }
    }
    close $fd
    dict set info box $box
    dict set info strips [lsort -real -unique [dict get $info strips]]
    set ::devcache($key) $info
    return $info
}

# place a device with its diffusion's lower left corner at (x, y); returns it in place
proc place {type size x y {gate top}} {
    lassign $size w l nf
    set info [device $type $w $l $nf $gate]
    lassign [dict get $info box] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box values [snap $ox]um [snap $oy]um [snap $ox]um [snap $oy]um
    getcell [dict get $info cell] child 0 0 parent [snap $ox]um [snap $oy]um
    set strips {}
    foreach s [dict get $info strips] { lappend strips [expr {$s + $ox}] }
    set pads {}
    foreach p [dict get $info pads] {
        lassign $p a b c d
        lappend pads [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
    }
    return [dict create x1 $x y1 $y x2 [expr {$x + $bx2 - $bx1}] y2 [expr {$y + $by2 - $by1}] \
        strips $strips pads $pads sy1 [expr {[dict get $info sy1] + $oy}] sy2 [expr {[dict get $info sy2] + $oy}]]
}

proc width_of {type size} {
    lassign $size w l nf
    lassign [dict get [device $type $w $l $nf] box] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# strips alternate drain (even) and source (odd) from the left
proc strips_of {dev parity} {
    set out {}
    set i 0
    foreach s [dict get $dev strips] {
        if {$i % 2 == $parity} { lappend out $s }
        incr i
    }
    return $out
}

# metal2 strap over the strips of one parity, long enough to reach the x values in cover
# the two straps of a device sit at the ends of its strips, to keep them apart
proc strap {dev parity level {cover {}}} {
    set y [expr {$level eq "lower" ? [dict get $dev sy1] + 0.23 : [dict get $dev sy2] - 0.23}]
    set xs [concat [strips_of $dev $parity] $cover]
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    foreach s [strips_of $dev $parity] { via 1 $s $y }
    return $y
}

# metal1 bar over the gate contacts, long enough to reach the x values in cover
proc gatebar {dev {cover {}}} {
    set xs $cover
    set ymin 1e9
    foreach p [dict get $dev pads] {
        lassign $p a b c d
        lappend xs $a $c
        set ymin [expr {min($ymin, $b)}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect metal1 [expr {$x1 - 0.2}] $ymin [expr {$x2 + 0.2}] [expr {$ymin + 0.26}]
    return [expr {$ymin + 0.13}]
}

# strips of one parity (or all, parity -1) run down to the rail
proc tiedown {dev parity railtop} {
    set i 0
    foreach s [dict get $dev strips] {
        if {$parity < 0 || $i % 2 == $parity} {
            rect metal1 [expr {$s - 0.13}] $railtop [expr {$s + 0.13}] [expr {[dict get $dev sy1] + 0.1}]
        }
        incr i
    }
}

# gate to a metal4 bus, with a metal3 jumper when the bus lies at another height
proc gate_to_bus {x ybar ybus} {
    stack $x $ybar 1 3
    rect metal3 [expr {$x - 0.2}] [expr {$ybar - 0.2}] [expr {$x + 0.2}] [expr {$ybar + 0.2}]
    if {abs($ybar - $ybus) > 0.001} { vwire metal3 $x $ybar $ybus }
    stack $x $ybus 3 4
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# source array

# rows count up from the bottom, the map's first line is the top row
set nrows [llength $centroid_map]
set ncols [llength [lindex $centroid_map 0]]
lassign $unit unit_w unit_l unit_nf
set unit_width [width_of sg13_lv_nmos $unit]
set unit_pitch_x [expr {$unit_width + 0.7}]
# units of every width share their top edge, so that one gate bar meets every gate contact of a row
set finger_max [expr {double($unit_w) / $unit_nf}]
dict for {owner size} $binary_unit {
    lassign $size w l nf
    set finger_max [expr {max($finger_max, double($w) / $nf)}]
}
set unit_pitch_y [expr {1.1 + $finger_max + 0.9}]
set track_pitch 0.6
if {$nrows * $track_pitch + 0.6 > $unit_width} { error "too many column tracks for the unit width" }

set array_x2 [expr {($ncols + 2) * $unit_pitch_x - 0.7}]
set array_y2 [expr {($nrows + 2) * $unit_pitch_y}]
set array_mid [expr {$array_x2 / 2.0}]

# the cell pitch grows with the widest row of any weight
set widest 0.0
dict for {weight row} $sizes {
    set pair [expr {2 * (0.5 + [width_of sg13_lv_nmos [dict get $row switch]])}]
    if {[dict get $row dummy] ne {}} {
        set pair [expr {$pair + 2 * (0.7 + [width_of sg13_lv_nmos [dict get $row dummy]])}]
    }
    set widest [expr {max($widest, $pair,
        [width_of sg13_lv_nmos [dict get $row bleed]],
        2 * (0.5 + [width_of sg13_lv_nmos [dict get $row quad]]),
        2 * (0.5 + [width_of sg13_hv_nmos [dict get $row cascode]]))}]
}
set cell_pitch [expr {max($min_cell_pitch, ceil(($widest + 2.4) * 10) / 10.0)}]
set cells_x1 [expr {$array_mid - 5 * $cell_pitch}]
set cells_x2 [expr {$array_mid + 5 * $cell_pitch}]
set vss_left [expr {min(0.0, $cells_x1) - 3.0}]
set vss_right [expr {max($array_x2, $cells_x2) + 3.0}]
set vbsrc_left -1.5
set vbsrc_right [expr {$array_x2 + 1.5}]

set column_tracks {}
set rails {}
set vbsrc_bars {}
for {set r 0} {$r < $nrows + 2} {incr r} {
    set yb [expr {$r * $unit_pitch_y}]
    set y1 [expr {$yb + 1.1}]
    lappend rails $yb
    for {set c 0} {$c < $ncols + 2} {incr c} {
        set x1 [expr {$c * $unit_pitch_x}]
        if {$r == 0 || $r > $nrows || $c == 0 || $c > $ncols} {
            # dummy, gate contacts at the bottom, every terminal on the rail
            set dev [place sg13_lv_nmos $unit $x1 $y1 bottom]
            rect metal1 $x1 [expr {$yb + 0.3}] [dict get $dev x2] [expr {[dict get $dev sy1] + 0.1}]
            continue
        }
        set i [expr {$r - 1}]
        set owner [lindex $centroid_map [expr {$nrows - 1 - $i}] [expr {$c - 1}]]
        set size [expr {[dict exists $binary_unit $owner] ? [dict get $binary_unit $owner] : $unit}]
        lassign $size w l nf
        set dev [place sg13_lv_nmos $size $x1 [expr {$y1 + $finger_max - double($w) / $nf}]]
        set last_active $dev
        tiedown $dev 1 [expr {$yb + 0.3}]
        set ys [strap $dev 0 lower]
        set tx [expr {$x1 + 0.6 + $i * $track_pitch}]
        via 2 $tx $ys
        lappend column_tracks [list $owner $tx $ys [expr {$x1 + $unit_width / 2}] [expr {$y1 + $finger_max - double($w) / $nf / 2.0}]]
    }
    if {$r > 0 && $r <= $nrows} {
        set bar [gatebar $last_active [list $vbsrc_left $vbsrc_right]]
        lappend vbsrc_bars $bar
        via 1 $vbsrc_left $bar
        via 1 $vbsrc_right $bar
    }
}
set bar_low [tcl::mathfunc::min {*}$vbsrc_bars]
set bar_high [tcl::mathfunc::max {*}$vbsrc_bars]
vwire metal2 $vbsrc_left $bar_low $bar_high 1.0
vwire metal2 $vbsrc_right $bar_low $bar_high 1.0

# centroid report: every cell must have its weight in units, centred on the middle unit
foreach k {0 1 2 3 4 5 6 7 8 9} {
    set n 0; set sx 0.0; set sy 0.0
    foreach t $column_tracks {
        lassign $t owner tx ys ux uy
        if {$owner == $k} { incr n; set sx [expr {$sx + $ux}]; set sy [expr {$sy + $uy}] }
    }
    if {$n > 0} {
        puts [format "source cell %d: %d units (weight %d), centroid %.3f %.3f um" $k $n \
            [lindex $weights $k] [expr {$sx / $n}] [expr {$sy / $n}]]
    }
}

# channel: one metal2 track per cell above the array, column tracks come up in metal3
set channel_y0 [expr {$array_y2 + 1.0}]
proc channel_y {k} { return [expr {$::channel_y0 + $k * 0.6}] }
foreach t $column_tracks {
    lassign $t owner tx ys
    vwire metal3 $tx $ys [channel_y $owner]
    via 2 $tx [channel_y $owner]
}
set channel_top [expr {[channel_y 9] + 0.5}]
set jog_y [expr {$channel_top + 1.0}]

# ---------------------------------------------------------------- mixing cells

# row heights follow the widest finger of any weight
proc finger {devices} {
    set most 0.0
    dict for {weight row} $::sizes {
        foreach device $devices {
            if {[dict get $row $device] eq {}} continue
            lassign [dict get $row $device] w l nf
            set most [expr {max($most, double($w) / $nf)}]
        }
    }
    return $most
}
set row_base [expr {$channel_top + 2.5}]
foreach {row devices gap} {switch {switch dummy} 1.1 bleed_a bleed 1.1 bleed_b bleed 1.1
                           quad_a quad 1.1 quad_b quad 1.1 cascode cascode 1.6} {
    set base($row) $row_base
    set ydiff($row) [expr {$row_base + $gap}]
    set ytop($row) [expr {$ydiff($row) + [finger $devices]}]
    lappend rails $row_base
    set row_base [expr {$ytop($row) + 0.9}]
}

# the switch and its gate dummies are top-aligned, so that one gate bar meets the gate
# contacts of both even where their finger widths differ
proc below_top {row size} {
    lassign $size w l nf
    return [expr {$::ytop($row) - double($w) / $nf}]
}

# vertical tracks inside a cell, from its centre
set at_src 0.0
set at_csa -2.0
set at_csb 2.0
set at_xp -3.6
set at_xn 3.6
set at_bleed_gate -6.0
set at_outp -6.0
set at_outn 6.0

set channel_x {}
foreach t $column_tracks { lappend channel_x [lindex $t 1] }
set bus_x1 1e9
set bus_x2 -1e9
set ports {}

set position 0
foreach k $cell_order {
    set xc [expr {$cells_x1 + ($position + 0.5) * $cell_pitch}]
    incr position
    set row [dict get $sizes [lindex $weights $k]]
    set bus_x1 [expr {min($bus_x1, $xc - 6.5)}]
    set bus_x2 [expr {max($bus_x2, $xc + 6.5)}]

    # data switch pair, with gate dummies outside on the binary cells
    set size [dict get $row switch]
    set w [width_of sg13_lv_nmos $size]
    set y [below_top switch $size]
    set swa [place sg13_lv_nmos $size [expr {$xc - 0.5 - $w}] $y]
    set swb [place sg13_lv_nmos $size [expr {$xc + 0.5}] $y]
    set cover_a {}
    set cover_b {}
    set dummy [dict get $row dummy]
    if {$dummy ne {}} {
        set wd [width_of sg13_lv_nmos $dummy]
        set y [below_top switch $dummy]
        set dpa [place sg13_lv_nmos $dummy [expr {$xc - 0.5 - $w - 0.7 - $wd}] $y]
        set dpb [place sg13_lv_nmos $dummy [expr {$xc + 0.5 + $w + 0.7}] $y]
        tiedown $dpa -1 [expr {$base(switch) + 0.3}]
        tiedown $dpb -1 [expr {$base(switch) + 0.3}]
        set cover_a [dict get $dpa x1]
        set cover_b [dict get $dpb x2]
    }
    set ysrc [strap $swa 0 lower [list $xc]]
    strap $swb 0 lower [list $xc]
    set ya [strap $swa 1 upper [list [expr {$xc + $at_csa}]]]
    set yb [strap $swb 1 upper [list [expr {$xc + $at_csb}]]]
    set bar [gatebar $swa $cover_a]
    lappend ports sp$k [list metal1 [expr {$xc - 0.5 - $w / 2 - 0.2}] [expr {$bar - 0.1}] [expr {$xc - 0.5 - $w / 2 + 0.2}] [expr {$bar + 0.1}]]
    set bar [gatebar $swb $cover_b]
    lappend ports sn$k [list metal1 [expr {$xc + 0.5 + $w / 2 - 0.2}] [expr {$bar - 0.1}] [expr {$xc + 0.5 + $w / 2 + 0.2}] [expr {$bar + 0.1}]]
    set csa_ends [list $ya]
    set csb_ends [list $yb]

    # source trunk: channel track, metal4 up past the channel, into the pair's common source
    set x $xc
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {$xc + (($step % 2) ? 1 : -1) * ($step / 2) * 0.1}]
        set free 1
        foreach tx $channel_x { if {abs($x - $tx) < 0.65} { set free 0; break } }
        if {$free} break
    }
    lappend channel_x $x
    stack $x [channel_y $k] 2 4
    vwire metal4 $x [channel_y $k] $jog_y 0.6
    hwire metal4 $jog_y $x $xc 0.6
    vwire metal4 $xc $jog_y $ysrc 0.6
    stack $xc $ysrc 2 4

    # bleed sinks, sources down to the rail
    set size [dict get $row bleed]
    set w [width_of sg13_lv_nmos $size]
    set bla [place sg13_lv_nmos $size [expr {$xc - $w / 2}] $ydiff(bleed_a)]
    tiedown $bla 0 [expr {$base(bleed_a) + 0.3}]
    lappend csa_ends [strap $bla 1 lower [list [expr {$xc + $at_csa}]]]
    set bar_a [gatebar $bla [list [expr {$xc + $at_bleed_gate}]]]
    set blb [place sg13_lv_nmos $size [expr {$xc - $w / 2}] $ydiff(bleed_b)]
    tiedown $blb 0 [expr {$base(bleed_b) + 0.3}]
    lappend csb_ends [strap $blb 1 lower [list [expr {$xc + $at_csb}]]]
    set bar_b [gatebar $blb [list [expr {$xc + $at_bleed_gate}]]]
    gate_to_bus [expr {$xc + $at_bleed_gate}] $bar_a $bar_b
    stack [expr {$xc + $at_bleed_gate}] $bar_b 1 3
    set vbbleed_y $bar_b

    # quad, half a below half b; sources on the odd strips to keep Ccs small
    set size [dict get $row quad]
    set w [width_of sg13_lv_nmos $size]
    set qap [place sg13_lv_nmos $size [expr {$xc - 0.5 - $w}] $ydiff(quad_a)]
    set qan [place sg13_lv_nmos $size [expr {$xc + 0.5}] $ydiff(quad_a)]
    set qbn [place sg13_lv_nmos $size [expr {$xc - 0.5 - $w}] $ydiff(quad_b)]
    set qbp [place sg13_lv_nmos $size [expr {$xc + 0.5}] $ydiff(quad_b)]
    lappend csa_ends [strap $qap 1 lower [list $xc [expr {$xc + $at_csa}]]]
    strap $qan 1 lower [list $xc]
    lappend csb_ends [strap $qbn 1 lower [list $xc]]
    strap $qbp 1 lower [list $xc [expr {$xc + $at_csb}]]
    set xp_ends [list [strap $qap 0 upper [list [expr {$xc + $at_xp}]]] [strap $qbn 0 upper [list [expr {$xc + $at_xp}]]]]
    set xn_ends [list [strap $qan 0 upper [list [expr {$xc + $at_xn}]]] [strap $qbp 0 upper [list [expr {$xc + $at_xn}]]]]
    set lop_y [gatebar $qap [list [expr {$xc - 1.0}]]]
    set lon_y [gatebar $qbn [list [expr {$xc - 1.0}]]]
    gate_to_bus [expr {$xc - 1.0}] $lop_y $lop_y
    gate_to_bus [expr {$xc - 1.0}] $lon_y $lon_y
    gate_to_bus [expr {$xc + 0.9}] [gatebar $qan [list [expr {$xc + 0.9}]]] $lon_y
    gate_to_bus [expr {$xc + 2.8}] [gatebar $qbp [list [expr {$xc + 2.8}]]] $lop_y

    # sg13_hv cascodes, drains on the odd strips
    set size [dict get $row cascode]
    set w [width_of sg13_hv_nmos $size]
    set cap [place sg13_hv_nmos $size [expr {$xc - 0.5 - $w}] $ydiff(cascode)]
    set can [place sg13_hv_nmos $size [expr {$xc + 0.5}] $ydiff(cascode)]
    lappend xp_ends [strap $cap 0 lower [list [expr {$xc + $at_xp}]]]
    lappend xn_ends [strap $can 0 lower [list [expr {$xc + $at_xn}]]]
    set outp_from [strap $cap 1 upper [list [expr {$xc + $at_outp}]]]
    set outn_from [strap $can 1 upper [list [expr {$xc + $at_outn}]]]
    lappend cascode_bars [list $xc [gatebar $cap [list [expr {$xc - 1.5}]]] [gatebar $can [list [expr {$xc + 1.5}]]] $outp_from $outn_from]

    # common-source and quad drain tracks
    foreach {at ends} [list $at_csa $csa_ends $at_csb $csb_ends $at_xp $xp_ends $at_xn $xn_ends] {
        set x [expr {$xc + $at}]
        vwire metal3 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        foreach y $ends { via 2 $x $y }
    }
}

# combs: every cell taps the same bus at the same place, the pins sit in the middle
set vcas_y 0.0
foreach c $cascode_bars { set vcas_y [expr {max($vcas_y, [lindex $c 1], [lindex $c 2])}] }
set outp_y [expr {$vcas_y + 2.0}]
set outn_y [expr {$vcas_y + 4.5}]
foreach c $cascode_bars {
    lassign $c xc bar_p bar_n outp_from outn_from
    gate_to_bus [expr {$xc - 1.5}] $bar_p $vcas_y
    gate_to_bus [expr {$xc + 1.5}] $bar_n $vcas_y
    vwire metal3 [expr {$xc + $at_outp}] $outp_from $outp_y
    stack [expr {$xc + $at_outp}] $outp_from 2 3
    stack [expr {$xc + $at_outp}] $outp_y 3 4
    vwire metal3 [expr {$xc + $at_outn}] $outn_from $outn_y
    stack [expr {$xc + $at_outn}] $outn_from 2 3
    stack [expr {$xc + $at_outn}] $outn_y 3 4
}
hwire metal4 $lop_y $bus_x1 $bus_x2 0.8
hwire metal4 $lon_y $bus_x1 $bus_x2 0.8
hwire metal4 $vbbleed_y $bus_x1 $bus_x2 0.6
hwire metal4 $vcas_y $bus_x1 $bus_x2 0.6
hwire metal4 $outp_y $bus_x1 $bus_x2 1.6
hwire metal4 $outn_y $bus_x1 $bus_x2 1.6

# channel tracks span every column track and trunk
set x1 [tcl::mathfunc::min {*}$channel_x]
set x2 [tcl::mathfunc::max {*}$channel_x]
foreach k {0 1 2 3 4 5 6 7 8 9} { hwire metal2 [channel_y $k] $x1 $x2 }

# vss: rails across the whole block, tied to a metal2 trunk at each side
set top_rail [tcl::mathfunc::max {*}$rails]
foreach yb $rails {
    rail $vss_left $vss_right $yb
    foreach x [list $vss_left [expr {$vss_right - 2.0}]] {
        cut via1 [expr {$x + 0.1}] [expr {$yb + 0.14}] [expr {$x + 1.9}] [expr {$yb + 0.34}]
    }
}
rect metal2 [expr {$vss_left}] 0 [expr {$vss_left + 2.0}] [expr {$top_rail + 0.48}]
rect metal2 [expr {$vss_right - 2.0}] 0 [expr {$vss_right}] [expr {$top_rail + 0.48}]
set vss_right [expr {$vss_right - 2.0}]

foreach c $cuts {
    lassign $c layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# ports in the order of spice/mixing_array.spice
set mid [expr {($bus_x1 + $bus_x2) / 2.0}]
dict set ports lop [list metal4 [expr {$mid - 0.3}] [expr {$lop_y - 0.3}] [expr {$mid + 0.3}] [expr {$lop_y + 0.3}]]
dict set ports lon [list metal4 [expr {$mid - 0.3}] [expr {$lon_y - 0.3}] [expr {$mid + 0.3}] [expr {$lon_y + 0.3}]]
dict set ports vbsrc [list metal2 [expr {$vbsrc_left - 0.4}] $bar_low [expr {$vbsrc_left + 0.4}] [expr {$bar_low + 0.8}]]
dict set ports vbbleed [list metal4 [expr {$bus_x1}] [expr {$vbbleed_y - 0.2}] [expr {$bus_x1 + 0.6}] [expr {$vbbleed_y + 0.2}]]
dict set ports vcas [list metal4 [expr {$bus_x1}] [expr {$vcas_y - 0.2}] [expr {$bus_x1 + 0.6}] [expr {$vcas_y + 0.2}]]
dict set ports outp [list metal4 [expr {$mid - 0.5}] [expr {$outp_y - 0.5}] [expr {$mid + 0.5}] [expr {$outp_y + 0.5}]]
dict set ports outn [list metal4 [expr {$mid - 0.5}] [expr {$outn_y - 0.5}] [expr {$mid + 0.5}] [expr {$outn_y + 0.5}]]
dict set ports vss [list metal2 [expr {$vss_left + 0.2}] 1.0 [expr {$vss_left + 1.8}] 2.0]
set order {sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 sp4 sn4 sp5 sn5 sp6 sn6 sp7 sn7 sp8 sn8 sp9 sn9
           lop lon vbsrc vbbleed vcas outp outn vss}
foreach name $order {
    label_port $name {*}[dict get $ports $name]
}

select top cell
set bbox [box values]
puts [format "mixing_array: %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
    [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
writeall force
gds write mixing_array.gds
quit -noprompt
