# ------------------------------------------------------------------------------
# ldo_pass.tcl  the pass stage and its output divider
# ------------------------------------------------------------------------------
# Run in build/layout/ldo_pass by make layout; saves every cell, and writes
# ldo_pass.gds and ldo_pass.lef.
# West to east: the gate column (the west pins, the release gate, the two
# clamps beside the gate bars), then MP over the feed-forward capacitor over
# MN, then the 10 pF MIM with the divider's whole units under its VSS bottom
# plate, FB's preset just north of its north-east corner, then the
# divider's trim rows. VIN runs along the north edge on
# metal4, VSS along the south edge on metal3, VOUT leaves on a metal4 strip
# along the east edge. FB, UV and OV run west to their pins in a channel along
# the south edge, under VSS metal3 all the way; the divider's bottom reaches
# the VSS pin on its own metal1 branch, its top the VOUT strip by its pin.
#
# Current density, the kit's limits at Tj = 90 C (the tech LEF of
# sky130_fd_sc_hd): metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um,
# metal5 10.2 mA/um; per cut mcon 0.36 mA, via1 0.29 mA, via2 and via3
# 0.48 mA, via4 2.49 mA. At 10 mA:
# - a finger strip carries at most two fingers' share, 0.42 mA in MP and
#   0.5 mA in MN, on metal1 0.26 um and metal2 0.26 um (1.46 mA), through
#   29 mcon, 31 via1 and 11 via2 in MP, 10 mcon, 9 via1 and 6 via2 in MN;
# - the source and drain buses are metal3 sheets over the array with metal4
#   over them, joined by via3 over the whole sheet (671 cuts under each of
#   MP's, 306 under MN's drain sheet); VIN and VOUT leave the arrays on metal4
#   at least 21 um wide, VSS on metal3 21 um wide (1.5 um needed);
# - the VIN strap is 3.6 um of metal4, the VSS strap 3 um of metal3, and
#   VOUT metal4 with metal5 over it, joined by via4 (over 2,000 cuts).

# units
set scale 200.0
proc on_grid {value} {
    return [format %.3f [expr {round($value * $::scale) / $::scale}]]
}
proc paint_box {layer left bottom right top} {
    box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
    paint $layer
}
proc placed_box {} {
    return [lmap value [box values] {expr {$value / $::scale}}]
}
proc label_port {net layer x y} {
    paint_box $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net center $layer
    port make
}

# vias
# A via area, with the metal enclosures that the kit's rules add beyond
# the area that Magic cuts into an array.
set via_metals {1 {via1 metal1 metal2 0.03 0.03} 2 {via2 metal2 metal3 0.045 0.03}
                3 {via3 metal3 metal4 0.03 0.01} 4 {via4 metal4 metal5 0.0 0.12}}
proc via_area {level left bottom right top} {
    lassign [dict get $::via_metals $level] cut lower upper lower_more upper_more
    paint_box $lower [expr {$left - $lower_more}] [expr {$bottom - $lower_more}] \
        [expr {$right + $lower_more}] [expr {$top + $lower_more}]
    paint_box $upper [expr {$left - $upper_more}] [expr {$bottom - $upper_more}] \
        [expr {$right + $upper_more}] [expr {$top + $upper_more}]
    paint_box $cut $left $bottom $right $top
}
set via_half {1 0.13 2 0.14 3 0.16 4 0.59}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get $::via_half $level]
        via_area $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
# a metal3 pad that meets the kit's minimum area (0.24 um2) round a stack
proc metal3_pad {x y} {
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
}

# ------------------------------------------------------------------------------
# ldo_ladder: whole units under the MIM, the trim rows and selectors east of it
# ------------------------------------------------------------------------------
# Drawn in ldo_pass's coordinates. Positions count units from VSS (VOUT at
# 147). The whole units, A (0-90) and D (107-147), fill two rows of 65 under
# the MIM, each point-symmetric about the array's centre, so their ratio is
# common-centroid: A in row 1 columns 0-44 and row 0 columns 20-64, D in row 0
# columns 0-19 and row 1 columns 45-64. The trim segment (90-107) is one
# contiguous block east of the MIM, where metal3 is free: the FB segment's 64
# quarter-units in four rows of 64 columns, two high and two wide, in one
# serpentine, and the UV half-units at the end of the last row:
#   WU (west, upper)  q 0-15 eastward, VT63-VT48, the OV taps above it
#   WL (west, lower)  q 16-31 back west, VT47-VT32
#   EL (east, lower)  q 32-47 eastward, VT31-VT16
#   EU (east, upper)  q 48-63 back west, VT15-VT0, then the half-units 106-107
#                     in its columns 0-3, the UV taps above it
# Their centroid lies some 100 um from the array's; at a gradient of 1%/mm that
# moves the code-0 FB ratio by about 0.01 of a step, which the trim absorbs.
# Every tap has its selector beside it: the FB tree's 64 first switches under
# the taps at the bottom of each quarter-unit, each group's second switch under
# its eight, in the channel under each row; the 16 power-good switches over
# the taps at the top of the upper rows. Select lines run east in the channels
# to their pins on the east edge.
set unit_pitch 0.83       ;# strip to strip, from the generator
set slot_pitch 0.6
set ladder_edge 240.0     ;# ldo_pass's east edge

proc col_x {row column} {
    lassign [dict get $::rows $row] cx cy n
    return [expr {$cx + ($column - ($n - 1) / 2.0) * $::unit_pitch}]
}
proc row_cy {row} { return [lindex [dict get $::rows $row] 1] }
# the ring's centre line, west and east of the row's centre
proc ring_half {n} { return [expr {($n + 2) * $::unit_pitch / 2.0 + 0.325}] }
# a bridge across pad ends, on a row's top or bottom, from one column to another
proc bridge {row side from to} {
    set y [expr {[row_cy $row] + ($side eq "top" ? 7.85 : -8.15)}]
    paint_box metal1 [expr {min([col_x $row $from], [col_x $row $to]) - 0.125}] $y \
        [expr {max([col_x $row $from], [col_x $row $to]) + 0.125}] [expr {$y + 0.3}]
}
proc pad_y {row side} { return [expr {[row_cy $row] + ($side eq "top" ? 8.0 : -8.0)}] }
# metal1 from a pad's end into a channel, landing on a via to metal2
proc pad_stub {row column side y} {
    set x [col_x $row $column]
    set end [expr {[row_cy $row] + ($side eq "top" ? 8.15 : -8.15)}]
    paint_box metal1 [expr {$x - 0.125}] [expr {min($end, $y) - ($side eq "top" ? 0.3 : 0)}] \
        [expr {$x + 0.125}] [expr {max($end, $y) + ($side eq "top" ? 0 : 0.3)}]
    stack $x $y 1 2
}
proc res_row {row} {
    lassign [dict get $::rows $row] cx cy n
    set half [ring_half $n]
    box [on_grid [expr {$cx - $half}]]um [on_grid [expr {$cy - 8.745}]]um \
        [on_grid [expr {$cx - $half}]]um [on_grid [expr {$cy - 8.745}]]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ladder_$row l 12.2 nx [expr {$n + 2}] \
        guard 1 viagl 100 viagr 100
    # dummies: both ends to the ring
    foreach side {top bottom} {
        set y [expr {$cy + ($side eq "top" ? 7.85 : -8.15)}]
        paint_box metal1 [expr {$cx - $half}] $y [expr {[col_x $row -1] + 0.125}] [expr {$y + 0.3}]
        paint_box metal1 [expr {[col_x $row $n] - 0.125}] $y [expr {$cx + $half}] [expr {$y + 0.3}]
    }
}
proc track {x1 x2 y} {
    paint_box metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}
proc column3 {x y1 y2} {
    paint_box metal3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}
proc label_net {net layer x y} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net center $layer
}
# a port of ldo_ladder, named as in its subcircuit
proc label_pin {net layer x y} {
    label_net $net $layer $x $y
    port make
}

# selectors: nfet_01v8 W 1 L 1 in its own p-tap ring (li only), drain on the
# west strip under its tap, source on the east strip; up is +1 where the row
# is above the switch (the gate contact then faces away from it)
proc selector {name x y up} {
    set ends [expr {$up > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    box [on_grid [expr {$x - 1.215}]]um [on_grid [expr {$y - 1.13}]]um \
        [on_grid [expr {$x - 1.215}]]um [on_grid [expr {$y - 1.13}]]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 1 l 1 nf 1 m 1 guard 1 {*}$ends \
        viagb 0 viagt 0 viagl 0 viagr 0
}
# a tap at a column's pad end through its selector: the drain's stub from the
# bridge, the source up to its common track, the gate away from the row to its
# select track; returns the source's x
proc tap_switch {name net row column side common line} {
    set up [expr {$side eq "bottom" ? 1 : -1}]
    set xt [col_x $row $column]
    set x [expr {$xt + 0.645}]
    set y [expr {[row_cy $row] - $up * [dict get $::switch_offset $row]}]
    selector $name $x $y $up
    set end [expr {[row_cy $row] - $up * 8.15}]
    set strip [expr {$y + $up * 0.655}]
    paint_box metal1 [expr {$xt - 0.115}] [expr {min($end, $strip)}] [expr {$xt + 0.115}] [expr {max($end, $strip)}]
    label_net $net metal1 $xt [expr {($end + $strip) / 2.0}]
    set xs [expr {$x + 0.645}]
    paint_box metal1 [expr {$xs - 0.115}] [expr {min($strip, $common)}] [expr {$xs + 0.115}] [expr {max($strip, $common)}]
    stack $xs $common 1 2
    set gate [expr {$y - $up * 0.62}]
    paint_box metal1 [expr {$x - 0.115}] [expr {min($gate, $line)}] [expr {$x + 0.115}] [expr {max($gate, $line)}]
    stack $x $line 1 2
    return $xs
}


# a selector over a tap at the top of a row: drain from the pad of pad_column,
# by a jog when the switch stands over another column, or from metal3 at jog
# height when from_metal3 is set; source down to its common track, gate up to
# its select track; returns the source's x
proc top_switch {name net row pad_column column common line from_metal3} {
    set cy [row_cy $row]
    set xt [col_x $row $column]
    set x [expr {$xt + 0.645}]
    set y [expr {$cy + [dict get $::switch_offset $row]}]
    selector $name $x $y -1
    set end [expr {$cy + 8.15}]
    set jog [expr {$cy + 8.6}]
    set strip [expr {$y - 0.655}]
    if {$from_metal3} {
        stack $xt $jog 1 3
        paint_box metal1 [expr {$xt - 0.115}] $jog [expr {$xt + 0.115}] $strip
    } elseif {$pad_column == $column} {
        paint_box metal1 [expr {$xt - 0.115}] $end [expr {$xt + 0.115}] $strip
    } else {
        set xp [col_x $row $pad_column]
        paint_box metal1 [expr {$xp - 0.115}] $end [expr {$xp + 0.115}] [expr {$jog + 0.115}]
        paint_box metal1 [expr {min($xp, $xt) - 0.115}] [expr {$jog - 0.115}] [expr {max($xp, $xt) + 0.115}] [expr {$jog + 0.115}]
        paint_box metal1 [expr {$xt - 0.115}] [expr {$jog - 0.115}] [expr {$xt + 0.115}] $strip
    }
    label_net $net metal1 $xt [expr {($jog + $strip) / 2.0}]
    set xs [expr {$x + 0.645}]
    paint_box metal1 [expr {$xs - 0.115}] [expr {min($strip, $common)}] [expr {$xs + 0.115}] [expr {max($strip, $common)}]
    stack $xs $common 1 2
    set gate [expr {$y + 0.62}]
    paint_box metal1 [expr {$x - 0.115}] [expr {min($gate, $line)}] [expr {$x + 0.115}] [expr {max($gate, $line)}]
    stack $x $line 1 2
    return $xs
}

# rows: centre x, centre y, units. The west rows' column 0 at trim_x, EU's
# column 4 over EL's column 0
set xm 76.0
set ym 30.0
set trim_x 118.8          ;# column 0 of the west trim rows
set east_x 176.0          ;# column 0 of EU
set rows [dict create M0 [list $xm $ym 65] M1 [list $xm [expr {$ym + 20}] 65] \
    WU [list [expr {$trim_x + 31.5 * $unit_pitch}] 58.0 64] \
    WL [list [expr {$trim_x + 31.5 * $unit_pitch}] 28.0 64] \
    EU [list [expr {$east_x + 33.5 * $unit_pitch}] 58.0 68] \
    EL [list [expr {$east_x + 35.5 * $unit_pitch}] 28.0 64]]
# the selector rows' centres from their tap row's centre
set switch_offset {WU 10.9 WL 10.9 EU 10.9 EL 10.9}

load ldo_ladder -force
cellname delete (UNNAMED)
foreach row {M0 M1 WU WL EU EL} { res_row $row }

# ------------------------------------------------------------------------------
# whole units
# ------------------------------------------------------------------------------
# A from VSS: row 1 east, over to row 0 column 20, east to the trim rows' N90;
# D from UT0: row 1 column 64 west, over to row 0 column 19, west to VOUT.
# Channel n lies below row n; slot k is k tracks under the upper row's pads.
proc slot_y {channel slot} { return [expr {$::ym + 20 * $channel - 8.45 - $slot * $::slot_pitch}] }
proc run {row from to} {
    set step [expr {$to >= $from ? 1 : -1}]
    set units {}
    for {set column $from} {$column != $to + $step} {incr column $step} { lappend units [list $row $column] }
    return $units
}
proc chain_rows {units entry tracks} {
    # bridges between neighbours, a metal2 track in channel 1 where the run
    # changes row; returns the last unit's exit side
    for {set index 0} {$index < [llength $units]} {incr index} {
        set exit [expr {$entry eq "top" ? "bottom" : "top"}]
        if {$index == [llength $units] - 1} { return $exit }
        lassign [lindex $units $index] row column
        lassign [lindex $units [expr {$index + 1}]] next_row next_column
        if {[dict exists $tracks $index]} {
            set y [slot_y 1 [dict get $tracks $index]]
            pad_stub M$row $column $exit $y
            pad_stub M$next_row $next_column top $y
            track [col_x M$row $column] [col_x M$next_row $next_column] $y
            set entry top
        } elseif {$row == $next_row} {
            bridge M$row $exit $column $next_column
            set entry $exit
        } else {
            error "unit $index has no way to the next"
        }
    }
}
set a_exit [chain_rows [concat [run 1 0 44] [run 0 20 64]] top {44 0}]
set d_exit [chain_rows [concat [run 1 64 45] [run 0 19 0]] bottom {19 1}]
if {$a_exit ne "bottom" || $d_exit ne "top"} { error "the whole units end on the wrong sides" }

# VSS: row 1 column 0 to the west ring side, a metal1 spine down the rings
set ladder_west [expr {$xm - [ring_half 65]}]
set spine_bottom [expr {$ym - 10.6}]
paint_box metal1 [expr {$ladder_west - 0.115}] $spine_bottom [expr {$ladder_west + 0.115}] [expr {[slot_y 2 1] + 0.3}]
set y [slot_y 2 1]
pad_stub M1 0 top $y
track $ladder_west [col_x M1 0] $y
stack $ladder_west $y 1 2
label_pin VSS metal1 $ladder_west [expr {$spine_bottom + 0.15}]
# VOUT: row 0 column 0 east along channel 1 to beside the MIM
set kelvin_x 112.5
set kelvin_y [slot_y 1 2]
pad_stub M0 0 top $kelvin_y
track [col_x M0 0] $kelvin_x $kelvin_y
stack $kelvin_x $kelvin_y 2 4
metal3_pad $kelvin_x $kelvin_y
# then on metal4 over the trim rows and down, beside VOUT's east strip, to
# the pin's height, between the select lines of the lower trim rows and the
# upper ones, so that the assembly's VOUT strap (10 um) crosses none of them
set vout_pin_y 28.3
set jog_x 232.1
paint_box metal4 [expr {$kelvin_x - 0.2}] [expr {$kelvin_y - 0.2}] [expr {$jog_x + 0.2}] [expr {$kelvin_y + 0.2}]
paint_box metal4 [expr {$jog_x - 0.2}] [expr {$vout_pin_y - 0.2}] [expr {$jog_x + 0.2}] [expr {$kelvin_y + 0.2}]
paint_box metal4 [expr {$jog_x - 0.2}] [expr {$vout_pin_y - 0.2}] $ladder_edge [expr {$vout_pin_y + 0.2}]
label_pin VOUT metal2 [expr {$kelvin_x - 1.0}] $kelvin_y

# ------------------------------------------------------------------------------
# corridor between the MIM and the trim rows, metal3 columns
# ------------------------------------------------------------------------------
# west to east: UT0 and N90 to the whole units; OV, FB and UV down to the tap
# channel along the south edge, the westmost turning highest
set corridor {UT0 114.1 N90 114.8 OV 115.5 FB 116.2 UV 116.9}
set tap_y {OV 5.6 FB 5.0 UV 4.4}
set top_link {N90 103.1 UT0 103.8}
foreach net {OV FB UV} {
    set x [dict get $corridor $net]
    stack $x 7.0 2 3
    paint_box metal2 [expr {$x - 0.15}] [expr {[dict get $tap_y $net] - 0.15}] [expr {$x + 0.15}] 7.0
    track 0 $x [dict get $tap_y $net]
    label_pin $net metal2 [expr {$x - 1.0}] [dict get $tap_y $net]
}
# N90: row 0 column 64 down into channel 0, east, up, over the trim rows
set y [slot_y 0 0]
pad_stub M0 64 bottom $y
set x [dict get $corridor N90]
track [col_x M0 64] $x $y
stack $x $y 2 3
column3 $x $y [dict get $top_link N90]
# UT0: from the corridor into channel 1 and row 1 column 64
set y [slot_y 1 3]
pad_stub M1 64 bottom $y
set x [dict get $corridor UT0]
track [col_x M1 64] $x $y
stack $x $y 2 3
column3 $x $y [dict get $top_link UT0]


# ------------------------------------------------------------------------------
# trim rows
# ------------------------------------------------------------------------------
# a link on metal3 from one pad end to another, by a column then a row
proc link {from_row from_column from_side to_row to_column to_side via_y} {
    set x1 [col_x $from_row $from_column]
    set y1 [pad_y $from_row $from_side]
    set x2 [col_x $to_row $to_column]
    set y2 [pad_y $to_row $to_side]
    stack $x1 $y1 1 3
    stack $x2 $y2 1 3
    column3 $x1 $y1 $via_y
    paint_box metal3 [expr {min($x1, $x2) - 0.15}] [expr {$via_y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$via_y + 0.15}]
    column3 $x2 $via_y $y2
}
proc metal3_row {x1 x2 y} {
    paint_box metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# a jumper's arm from a pad's via to the riser in the gap, as wide as the
# via's metal2 (0.32 um) and over all of it, so that no notch is left
proc jumper_arm {pad gap y} {
    set out [expr {$pad < $gap ? -0.16 : 0.16}]
    paint_box metal2 [expr {min($pad + $out, $gap)}] [expr {$y - 0.16}] [expr {max($pad + $out, $gap)}] [expr {$y + 0.16}]
}
# a metal2 jumper over the gap from one sub-unit's bottom to the next one's top
proc jumper {row near next} {
    set gap [expr {([col_x $row $near] + [col_x $row $next]) / 2.0}]
    stack [col_x $row $near] [pad_y $row bottom] 1 2
    stack [col_x $row $next] [pad_y $row top] 1 2
    jumper_arm [col_x $row $near] $gap [pad_y $row bottom]
    paint_box metal2 [expr {$gap - 0.15}] [pad_y $row bottom] [expr {$gap + 0.15}] [pad_y $row top]
    jumper_arm [col_x $row $next] $gap [pad_y $row top]
}
# FB segment: quarter-units of four columns, entered at the top, left at the
# bottom, where the tap is; a jumper joins a quarter-unit's bottom to the next
# one's top. Tap VT(63-q) under quarter-unit q, on line SVF(t mod 8), group
# VG(t div 8); each group's second switch (on SVC g, to FB) stands under its
# eight first ones. Under each row, from the row down: the VG tracks, the
# first switches, the eight SVF tracks, the FB track, the second switches and
# four SVC tracks (the west row's two, then the east row's two).
proc fb_y {row what {k 0}} {
    set cy [row_cy $row]
    set offset [dict get {vg 9.3 svf 12.55 fb 16.6 second 18.0 svc 19.7} $what]
    return [expr {$cy - $offset - 0.5 * $k}]
}
# row, first quarter-unit, direction, column of its quarter-units' west end
foreach {row first direction offset} {WU 0 east 0 WL 16 west 0 EL 32 east 0 EU 48 west 4} {
    for {set k 0} {$k < 16} {incr k} {
        set q [expr {$first + $k}]
        set a [expr {$direction eq "east" ? $offset + 4 * $k : $offset + 60 - 4 * $k}]
        bridge $row top $a [expr {$a + 3}]
        bridge $row bottom $a [expr {$a + 3}]
        if {$k < 15 || $row eq "EU"} {
            if {$direction eq "east"} { jumper $row [expr {$a + 3}] [expr {$a + 4}] } else { jumper $row $a [expr {$a - 1}] }
        }
        set t [expr {63 - $q}]
        set xs [tap_switch XSF$t VT$t $row $a bottom [fb_y $row vg] [fb_y $row svf [expr {$t % 8}]]]
        dict set group_row [expr {$t / 8}] $row
        dict lappend group_xs [expr {$t / 8}] $xs
    }
}
# the UV half-units at EU's west end: h0 (columns 2-3) from VT0 at its top to
# UT1 at its bottom, a jumper to h1 (0-1) and UT0 at h1's bottom
bridge EU top 2 3
bridge EU bottom 2 3
jumper EU 2 1
bridge EU top 0 1
bridge EU bottom 0 1

# VG tracks and the second level: each group's drop passes between its
# middle two first switches to its second switch's drain
set svc_slot {4 0 5 1 3 2 2 3 7 0 6 1 0 2 1 3}
dict for {g row} $group_row {
    set xs [lsort -real [dict get $group_xs $g]]
    track [lindex $xs 0] [lindex $xs end] [fb_y $row vg]
    label_net VG$g metal2 [lindex $xs 0] [fb_y $row vg]
    set drop [expr {[lindex $xs 3] + 1.015}]
    set x [expr {$drop + 0.645}]
    set y [fb_y $row second]
    selector XSC$g $x $y 1
    stack $drop [fb_y $row vg] 1 2
    paint_box metal1 [expr {$drop - 0.115}] [expr {$y + 0.655}] [expr {$drop + 0.115}] [fb_y $row vg]
    set xs2 [expr {$x + 0.645}]
    paint_box metal1 [expr {$xs2 - 0.115}] [expr {$y + 0.655}] [expr {$xs2 + 0.115}] [fb_y $row fb]
    stack $xs2 [fb_y $row fb] 1 2
    set line [fb_y $row svc [dict get $svc_slot $g]]
    paint_box metal1 [expr {$x - 0.115}] $line [expr {$x + 0.115}] [expr {$y - 0.62}]
    stack $x $line 1 2
    track $x $ladder_edge $line
    dict set select_y SVC$g $line
    dict lappend fb_ends [row_cy $row] $xs2
}
# FB tracks west to the corridor, joined there
dict for {cy xs} $fb_ends {
    set y [expr {$cy - 16.6}]
    track [dict get $corridor FB] [tcl::mathfunc::max {*}$xs] $y
    stack [dict get $corridor FB] $y 2 3
}
column3 [dict get $corridor FB] 7.0 [fb_y WU fb]
# SVF lines: the lower channel's run to the east edge, the upper channel's
# join them on metal3 columns beside it
for {set k 0} {$k < 8} {incr k} {
    set x [expr {233.6 + 0.7 * $k}]
    set low [fb_y WL svf $k]
    set high [fb_y WU svf $k]
    track [col_x WL 0] $ladder_edge $low
    track [col_x WU 0] $x $high
    stack $x $low 2 3
    stack $x $high 2 3
    column3 $x $low $high
    dict set select_y SVF$k $low
}

# the serpentine's links on metal3: WU's last quarter-unit down to WL's first,
# WL's last under the rows to EL's first, EL's last up to EU's first; WU's
# link goes on up over the row for the OV switch at VT48
link WU 63 bottom WL 63 top [pad_y WL top]
column3 [col_x WU 63] [pad_y WU bottom] [expr {[row_cy WU] + 8.6}]
link WL 0 bottom EL 0 top [pad_y WL bottom]
link EL 63 bottom EU 67 top [pad_y EL bottom]

# power-good switches over the upper rows, their common tracks (OV 9.3 um and
# UV 9.9 um over the row's centre) and their select lines above them
set cy [row_cy WU]
set ov_xs {}
set uv_xs {}
for {set o 0} {$o < 8} {incr o} {
    set line [expr {$cy + 13.2 + 0.6 * $o}]
    if {$o == 0} {
        # VT48 from WU's link at column 63, to the switch over column 60
        metal3_row [col_x WU 63] [col_x WU 60] [expr {$cy + 8.6}]
        set xs [top_switch XSO0 VT48 WU 60 60 [expr {$cy + 9.3}] $line 1]
    } else {
        set a [expr {4 * (16 - 2 * $o)}]
        set xs [top_switch XSO$o VT[expr {48 + 2 * $o}] WU $a $a [expr {$cy + 9.3}] $line 0]
    }
    track [expr {$xs - 1.29}] $ladder_edge $line
    dict set select_y SOV$o $line
    lappend ov_xs $xs
}
# UV taps on EU: UT0 by metal3 from h1's bottom to the switch over column 12,
# UT1 at h1's top, VT0 at h0's top to the switch over column 4, VT2-VT10
set cy [row_cy EU]
foreach {u net pad column metal3} {
    0 UT0 12 12 1   1 UT1 0 0 0   2 VT0 3 4 0   3 VT2 8 8 0
    4 VT4 16 16 0   5 VT6 24 24 0   6 VT8 32 32 0   7 VT10 40 40 0
} {
    set line [expr {$cy + 13.2 + 0.6 * (8 + $u)}]
    set xs [top_switch XSU$u $net EU $pad $column [expr {$cy + 9.9}] $line $metal3]
    track [expr {$xs - 1.29}] $ladder_edge $line
    dict set select_y SUV$u $line
    lappend uv_xs $xs
}
foreach {seg xs offset} [list OV $ov_xs 9.3 UV $uv_xs 9.9] {
    set y [expr {$cy + $offset}]
    set x [dict get $corridor $seg]
    track $x [tcl::mathfunc::max {*}$xs] $y
    stack $x $y 2 3
    column3 $x 7.0 $y
}
# UT0 from h1's bottom up over EU: to its switch, and over the rows to the
# corridor; N90 in at WU's first quarter-unit's top
stack [col_x EU 0] [pad_y EU bottom] 1 3
column3 [col_x EU 0] [pad_y EU bottom] [dict get $top_link UT0]
metal3_row [col_x EU 0] [col_x EU 12] [expr {$cy + 8.6}]
metal3_row [dict get $corridor UT0] [col_x EU 0] [dict get $top_link UT0]
stack [col_x WU 0] [pad_y WU top] 1 3
column3 [col_x WU 0] [pad_y WU top] [dict get $top_link N90]
metal3_row [dict get $corridor N90] [col_x WU 0] [dict get $top_link N90]

# feed-forward capacitors onto the code-0 power-good taps, over the upper
# trim rows above their select lines, each between the metal3 columns of
# WU's and EU's first columns: the top plate up from the tap's switch stub on
# metal4, the bottom plate's contact strip, east, on a metal4 bus over both
# and down east of them onto VOUT's line
set cap_y 84.0
set cap_bus_y 100.2
set cap_riser_x 212.2
foreach {name net row column cap_x} {XCFO VT56 WU 32 130.0  XCFU VT4 EU 16 178.0} {
    box [on_grid $cap_x]um [on_grid $cap_y]um [on_grid $cap_x]um [on_grid $cap_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 30 l 15 nx 1 ny 1
    lassign [placed_box] left bottom
    if {abs($left - $cap_x) > 0.01 || abs($bottom - $cap_y) > 0.01} {
        error "$name stands at $left $bottom, not $cap_x $cap_y"
    }
    set xt [col_x $row $column]
    set y [expr {[row_cy $row] + 8.65}]
    stack $xt $y 1 4
    metal3_pad $xt $y
    paint_box metal4 [expr {$xt - 0.2}] $y [expr {$xt + 0.2}] [expr {$cap_y + 1.0}]
    set strip [expr {$cap_x + 31.6}]
    paint_box metal4 [expr {$strip - 0.24}] [expr {$cap_y + 14.0}] [expr {$strip + 0.24}] [expr {$cap_bus_y + 0.2}]
    lappend strips $strip
}
paint_box metal4 [expr {[lindex $strips 0] - 0.24}] [expr {$cap_bus_y - 0.2}] [expr {$cap_riser_x + 0.2}] [expr {$cap_bus_y + 0.2}]
paint_box metal4 [expr {$cap_riser_x - 0.2}] [expr {$kelvin_y - 0.2}] [expr {$cap_riser_x + 0.2}] [expr {$cap_bus_y + 0.2}]

# FB's preset while held: a PMOS (W 1, L 1) in its n-tap ring just north of
# the MIM's north-east corner, beside the corridor. West strip on N90, east strip on FB,
# each by metal2 east to its metal3 column; FB's column goes on up to it. The
# gate on a metal2 line west of the ring, which RELEASE reaches from the gate
# column; the ring's VIN on a metal4 column up into the VIN strap.
set preset_x 109.0
set preset_y 78.0
set release_x [expr {$preset_x - 0.6}]
set release_y 77.0
box [on_grid $preset_x]um [on_grid $preset_y]um [on_grid $preset_x]um [on_grid $preset_y]um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 XPF w 1 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
set west [expr {$preset_x + 0.57}]
set east [expr {$preset_x + 1.86}]
stack $west [expr {$preset_y + 0.65}] 1 2
track $west [dict get $corridor N90] [expr {$preset_y + 0.65}]
stack [dict get $corridor N90] [expr {$preset_y + 0.65}] 2 3
stack $east [expr {$preset_y + 1.3}] 1 2
track $east [dict get $corridor FB] [expr {$preset_y + 1.3}]
stack [dict get $corridor FB] [expr {$preset_y + 1.3}] 2 3
column3 [dict get $corridor FB] [fb_y WU fb] [expr {$preset_y + 1.3}]
paint_box metal1 [expr {$release_x - 0.15}] [expr {$preset_y + 1.68}] [expr {$preset_x + 0.8}] [expr {$preset_y + 1.91}]
stack $release_x [expr {$preset_y + 1.795}] 1 2
paint_box metal2 [expr {$release_x - 0.15}] [expr {$release_y - 0.15}] \
    [expr {$release_x + 0.15}] [expr {$preset_y + 1.795}]
label_pin RELEASE metal2 $release_x $release_y
stack [expr {$preset_x + 2.2}] $preset_y 1 4
metal3_pad [expr {$preset_x + 2.2}] $preset_y
paint_box metal4 [expr {$preset_x + 2.0}] [expr {$preset_y - 0.16}] [expr {$preset_x + 2.4}] 105.3
label_pin VIN metal4 [expr {$preset_x + 2.2}] 104.0

# the select lines' ports at the east edge
dict for {net y} $select_y { label_pin $net metal2 [expr {$ladder_edge - 0.1}] $y }

select top cell
set ladder_box [placed_box]

# ------------------------------------------------------------------------------
# ldo_pass
# ------------------------------------------------------------------------------
set width $ladder_edge
set height 108.6
set vss_top 3.0           ;# VSS strap, metal3, from the south edge
set vin_bottom [expr {$height - 3.6}]  ;# VIN strap, metal4, to the north edge
set shield_top 6.5        ;# VSS metal3 over the tap channel
set ladder_vss_y 3.8      ;# the divider's own VSS branch, metal1
set vss_pin_x 23.05       ;# the VSS pin, under MN
set bar_x 11.25           ;# the gate bars, west of the arrays
set array_x 12.0          ;# both arrays' generated cells
set mp_y 63.5
set mn_y 7.0
set gp_y 66.0
set gn_y 10.6
set cff_at {12.5 20.0}
set mim_at {40.0 3.0}     ;# lower left after turning it
set vout_west [expr {$width - 3.7}]  ;# VOUT's east strip, metal4

load ldo_pass -force

proc device {name generator x y args} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::$generator $name {*}$args
}

# p-tap ring round the cell; its contacts stop short of the corners
set ring_sides [list 0.345 0.345 [expr {$width - 0.345}] 0.855 h \
    0.345 [expr {$height - 0.855}] [expr {$width - 0.345}] [expr {$height - 0.345}] h \
    0.345 0.345 0.855 [expr {$height - 0.345}] v \
    [expr {$width - 0.855}] 0.345 [expr {$width - 0.345}] [expr {$height - 0.345}] v]
foreach {left bottom right top along} $ring_sides {
    paint_box psd $left $bottom $right $top
    paint_box li [expr {$left + 0.08}] [expr {$bottom + 0.08}] [expr {$right - 0.08}] [expr {$top - 0.08}]
    paint_box metal1 [expr {$left + 0.08}] [expr {$bottom + 0.08}] [expr {$right - 0.08}] [expr {$top - 0.08}]
    if {$along eq "h"} {
        set left [expr {$left + 0.8}]
        set right [expr {$right - 0.8}]
    } else {
        set bottom [expr {$bottom + 0.8}]
        set top [expr {$top - 0.8}]
    }
    paint_box psc [expr {$left + 0.17}] [expr {$bottom + 0.17}] [expr {$right - 0.17}] [expr {$top - 0.17}]
    paint_box mcon [expr {$left + 0.17}] [expr {$bottom + 0.17}] [expr {$right - 0.17}] [expr {$top - 0.17}]
}

# supply straps; the ring's south side meets the VSS strap all along
paint_box metal4 0 $vin_bottom $width $height
paint_box metal3 0 0 $width $vss_top
via_area 1 1.2 0.47 [expr {$width - 1.2}] 0.73
via_area 2 1.2 0.46 [expr {$width - 1.2}] 0.74

# ------------------------------------------------------------------------------
# pass arrays
# ------------------------------------------------------------------------------
# The generator draws nf fingers at 0.48 um pitch, each gate with its own
# contact, at the bottom for odd fingers and at the top for even ones, and a
# metal1 column on each diffusion strip. Fingers 1 and nf are shorted
# dummies: gate, outer strip and inner strip all on the array's source, so
# the array's own fingers 2 to nf-1 begin and end on a source strip. Every
# strip gets metal2 and via1 along its length, and via2 into the metal3 sheet
# over its half of the finger height: sources into one half, drains into the
# other; via3 over each sheet joins it to the metal4 above. Where a finger is
# short, each strip's metal2 and via2 reach on beyond its end (reach) over the
# gate strap, source strips one way and drain strips the other, for more
# via2. The gate contacts meet a metal1 strap along each side, over the ring,
# and the straps a bar west of the array.
proc pass_array {name generator w l nf x y strip_bottom top_pad source_half reach} {
    device $name $generator $x $y w $w l $l nf $nf m 1 guard 1 viagr 100
    set strip_top [expr {$strip_bottom + $w}]
    set middle [expr {$strip_bottom + $w / 2.0}]
    set halves [list south [list [expr {$strip_bottom - 0.1 - $reach}] [expr {$middle - 0.2}]] \
                    north [list [expr {$middle + 0.2}] [expr {$strip_top + 0.1 + $reach}]]]
    set west [expr {$x + 0.57 - 0.3}]
    set east [expr {$x + 0.57 + 0.48 * $nf + 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set c [expr {$x + 0.57 + 0.48 * $k}]
        paint_box metal1 [expr {$c - 0.13}] $strip_bottom [expr {$c + 0.13}] $strip_top
        paint_box via1 [expr {$c - 0.13}] [expr {$strip_bottom + 0.06}] [expr {$c + 0.13}] [expr {$strip_top - 0.06}]
        paint_box metal2 [expr {$c - 0.13}] [expr {$strip_bottom + 0.03}] [expr {$c + 0.13}] [expr {$strip_top - 0.03}]
        set is_source [expr {$k == 0 || $k == $nf || $k % 2 == 1}]
        set half [expr {$is_source ? $source_half : ($source_half eq "north" ? "south" : "north")}]
        lassign [dict get $halves $half] low high
        set low [expr {max($low + 0.03, $strip_bottom + 0.1 - $reach)}]
        set high [expr {min($high - 0.03, $strip_top - 0.1 + $reach)}]
        paint_box via2 [expr {$c - 0.14}] $low [expr {$c + 0.14}] $high
        paint_box metal2 [expr {$c - 0.14}] [expr {$low - 0.045}] [expr {$c + 0.14}] [expr {$high + 0.045}]
    }
    dict for {half span} $halves {
        lassign $span low high
        paint_box metal3 $west $low $east $high
    }
    # gate straps over the ring, a stub to each active finger's contact
    set pad_bottom 0.395
    set bottom_strap [expr {$y - 0.02}]
    set top_strap [expr {$y + $top_pad + 0.375}]
    paint_box metal1 [expr {$::bar_x - 0.15}] $bottom_strap \
        [expr {$x + 0.33 + 0.48 * ($nf - 1) + 0.145}] [expr {$bottom_strap + 0.25}]
    paint_box metal1 [expr {$::bar_x - 0.15}] $top_strap \
        [expr {$x + 0.33 + 0.48 * ($nf - 2) + 0.145}] [expr {$top_strap + 0.23}]
    for {set k 2} {$k < $nf} {incr k} {
        set g [expr {$x + 0.33 + 0.48 * $k}]
        if {$k % 2 == 1} {
            paint_box metal1 [expr {$g - 0.145}] $bottom_strap [expr {$g + 0.145}] [expr {$y + $pad_bottom + 0.1}]
        } else {
            paint_box metal1 [expr {$g - 0.145}] [expr {$y + $top_pad + 0.1}] [expr {$g + 0.145}] [expr {$top_strap + 0.1}]
        }
    }
    paint_box metal1 [expr {$::bar_x - 0.15}] $bottom_strap [expr {$::bar_x + 0.15}] [expr {$top_strap + 0.23}]
    # the dummies: finger 1's contact (bottom) to the west end strip, finger
    # nf's contact (top) to the east end strip
    set s0 [expr {$x + 0.57}]
    paint_box metal1 [expr {$s0 - 0.115}] [expr {$y + $pad_bottom}] [expr {$s0 + 0.385}] [expr {$y + $pad_bottom + 0.23}]
    paint_box metal1 [expr {$s0 - 0.115}] [expr {$y + $pad_bottom}] [expr {$s0 + 0.115}] [expr {$strip_bottom + 0.1}]
    set sn [expr {$x + 0.57 + 0.48 * $nf}]
    paint_box metal1 [expr {$sn - 0.385}] [expr {$y + $top_pad}] [expr {$sn + 0.115}] [expr {$y + $top_pad + 0.23}]
    paint_box metal1 [expr {$sn - 0.115}] [expr {$strip_top - 0.1}] [expr {$sn + 0.115}] [expr {$y + $top_pad + 0.23}]
    return [list $west $east $halves]
}

# MP: 48 fingers of 10 um and a dummy at each end, sources on the north half
lassign [pass_array XMP sky130_fd_pr__pfet_01v8 10 0.18 50 $array_x $mp_y \
             [expr {$mp_y + 0.83}] 11.035 north 0] mp_west mp_east mp_halves
lassign [dict get $mp_halves north] mp_source_low mp_source_high
lassign [dict get $mp_halves south] mp_drain_low mp_drain_high
set ring_tie [expr {$array_x + 25.14}]
paint_box metal3 $mp_west $mp_source_low [expr {$ring_tie + 0.3}] $mp_source_high
paint_box metal4 $mp_west $mp_source_low [expr {$ring_tie + 0.3}] $vin_bottom
via_area 3 [expr {$mp_west + 0.1}] [expr {$mp_source_low + 0.1}] [expr {$mp_east - 0.1}] [expr {$mp_source_high - 0.1}]
paint_box metal4 $mp_west $mp_drain_low $mp_east $mp_drain_high
via_area 3 [expr {$mp_west + 0.1}] [expr {$mp_drain_low + 0.1}] [expr {$mp_east - 0.1}] [expr {$mp_drain_high - 0.1}]
foreach dy {6.5 8.0 9.5} { stack $ring_tie [expr {$mp_y + $dy}] 1 4 }

# MN: 40 fingers of 3 um and a dummy at each end, sources on the south half,
# each strip's via2 reaching 1.5 um beyond its end; the source sheet runs on
# south into the VSS metal3
lassign [pass_array XMN sky130_fd_pr__nfet_01v8 3 0.15 42 $array_x $mn_y \
             [expr {$mn_y + 0.785}] 3.945 south 1.5] mn_west mn_east mn_halves
lassign [dict get $mn_halves north] mn_drain_low mn_drain_high
lassign [dict get $mn_halves south] mn_source_low mn_source_high
set ring_tie [expr {$array_x + 21.3}]
paint_box metal3 [expr {$mn_west - 0.2}] $vss_top [expr {$ring_tie + 0.3}] $mn_source_high
paint_box metal4 $mn_west $mn_drain_low $mn_east $mn_drain_high
via_area 3 [expr {$mn_west + 0.1}] [expr {$mn_drain_low + 0.1}] [expr {$mn_east - 0.1}] [expr {$mn_drain_high - 0.1}]
foreach dy {1.2 1.9} { stack $ring_tie [expr {$mn_y + $dy}] 1 3 }

# gate lines to the west edge
paint_box metal2 0 [expr {$gp_y - 0.15}] $bar_x [expr {$gp_y + 0.15}]
stack $bar_x $gp_y 1 2
paint_box metal2 0 [expr {$gn_y - 0.15}] $bar_x [expr {$gn_y + 0.15}]
stack $bar_x $gn_y 1 2

# ------------------------------------------------------------------------------
# release gate and clamps
# ------------------------------------------------------------------------------
# Single-finger devices in their own rings, in three slots of a PMOS row over
# an NMOS row: the NAND's two halves in the first two slots, the inverter in
# the third, so that the two devices of a slot share their gate net and, in
# the second and third slots, their drain net. A gate rises on metal1 above
# its ring to a via stack, a drain jogs east on metal1 over the ring to one;
# each such net runs up a metal3 column to its metal2 track above the rows.
# A supply terminal drops on metal1 to its ring's strap.
set slot_x {1.6 4.6 7.6}
set nrow_y 40.0
set prow_y 43.4
set track {ENPB 47.7 BIAS_OK 48.3 EN_PASS 48.9 RELEASE 49.5}

proc small {name kind w x y gate_side} {
    set generator [dict get {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8} $kind]
    if {$gate_side eq "top"} {
        device $name $generator $x $y w $w l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100
    } else {
        device $name $generator $x $y w $w l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100
    }
}
# the diffusion's middle, the gate contact's top, the ring's top
proc small_heights {kind w y gate_side} {
    if {$gate_side eq "bottom"} {
        return [list [expr {$y + 0.835 + $w / 2.0}] [expr {$y + 0.4}] [expr {$y + $w + 1.395}]]
    }
    set pad [expr {$kind eq "p" ? 1.91 : 1.865}]
    return [list [expr {$y + 0.475 + $w / 2.0}] [expr {$y + $pad + $w - 1}] [expr {$y + 2.395 + $w - 1 - ($kind eq "n" ? 0.05 : 0)}]]
}
proc gate_up {x pad_top via_y} {
    paint_box metal1 [expr {$x + 0.645}] [expr {$pad_top - 0.23}] [expr {$x + 0.935}] $via_y
    stack [expr {$x + 0.79}] $via_y 1 3
}
proc drain_east {x middle} {
    paint_box metal1 [expr {$x + 0.895}] [expr {$middle - 0.115}] [expr {$x + 2.36}] [expr {$middle + 0.115}]
    stack [expr {$x + 2.2}] $middle 1 3
}
proc source_to_ring {x middle ring_y} {
    paint_box metal1 [expr {$x + 0.455}] [expr {min($middle, $ring_y)}] [expr {$x + 0.685}] [expr {max($middle, $ring_y)}]
}
proc column {x from to} {
    paint_box metal3 [expr {$x - 0.2}] [expr {min($from, $to)}] [expr {$x + 0.2}] [expr {max($from, $to)}]
}

# slot by slot: PMOS, NMOS, gate net, drain net's column
set slots {
    {XNA2 1 XNA4 BIAS_OK ENPB}
    {XNA1 1 XNA3 EN_PASS ENPB}
    {XIV1 2 XIV2 ENPB RELEASE}
}
set columns {}
foreach slot $slots x $slot_x {
    lassign $slot pname pw nname gate_net drain_net
    small $pname p $pw $x $prow_y top
    small $nname n 1 $x $nrow_y top
    lassign [small_heights p $pw $prow_y top] p_middle p_pad p_ring
    lassign [small_heights n 1 $nrow_y top] n_middle n_pad n_ring
    set p_gate [expr {$p_ring + 0.3}]
    set n_gate [expr {$n_ring + 0.3}]
    gate_up $x $p_pad $p_gate
    gate_up $x $n_pad $n_gate
    source_to_ring $x $p_middle $prow_y
    drain_east $x $p_middle
    set gate_x [expr {$x + 0.79}]
    set drain_x [expr {$x + 2.2}]
    dict lappend columns $gate_net [list $gate_x $n_gate]
    if {$nname eq "XNA4"} {
        # XNA4's drain is XNA3's source, the node between the NAND's halves
        paint_box metal1 [expr {$x + 0.895}] [expr {$n_middle - 0.115}] [expr {$x + 3.685}] [expr {$n_middle + 0.115}]
        source_to_ring $x $n_middle $nrow_y
        dict lappend columns $drain_net [list $drain_x $p_middle]
    } elseif {$nname eq "XNA3"} {
        drain_east $x $n_middle
        dict lappend columns $drain_net [list $drain_x $n_middle]
    } else {
        drain_east $x $n_middle
        source_to_ring $x $n_middle $nrow_y
        dict lappend columns $drain_net [list $drain_x $n_middle]
    }
}
# one nwell over the PMOS row
paint_box nwell [expr {[lindex $slot_x 0] - 0.265}] [expr {$prow_y - 0.265}] \
    [expr {[lindex $slot_x end] + 1.845}] [expr {$prow_y + 3.575}]
# row straps: VIN up a metal4 column to the VIN strap, VSS down a metal3
# column into the VSS metal3
set supply_x 1.3
paint_box metal1 [expr {$supply_x - 0.16}] [expr {$prow_y - 0.115}] [expr {[lindex $slot_x end] + 1.555}] [expr {$prow_y + 0.115}]
stack $supply_x $prow_y 1 4
metal3_pad $supply_x $prow_y
paint_box metal4 [expr {$supply_x - 0.2}] $prow_y [expr {$supply_x + 0.2}] $vin_bottom
paint_box metal1 [expr {$supply_x - 0.16}] [expr {$nrow_y - 0.115}] [expr {[lindex $slot_x end] + 1.555}] [expr {$nrow_y + 0.115}]
stack $supply_x $nrow_y 1 3
column $supply_x $nrow_y $shield_top

# XCLN beside the GN bar under the third slot: gate (ENPB) on the slot's gate
# column, drain east to the bar, source and ring to the VSS metal3
set xcln_x [lindex $slot_x end]
small XCLN n 1 $xcln_x $mn_y top
lassign [small_heights n 1 $mn_y top] middle pad ring
set xcln_gate [expr {$ring + 0.3}]
gate_up $xcln_x $pad $xcln_gate
dict lappend columns ENPB [list [expr {$xcln_x + 0.79}] $xcln_gate]
paint_box metal1 [expr {$xcln_x + 0.895}] [expr {$middle - 0.115}] [expr {$bar_x + 0.15}] [expr {$middle + 0.115}]
source_to_ring $xcln_x $middle $mn_y
stack [expr {$xcln_x + 0.57}] $mn_y 1 3
paint_box metal3 [expr {$xcln_x + 0.37}] $shield_top [expr {$xcln_x + 0.77}] [expr {$mn_y + 0.2}]

# XCLP beside the GP bar over the third slot: gate (RELEASE) below its ring on
# the slot's drain column, drain east to the bar, source and ring to VIN
set xclp_x [expr {[lindex $slot_x end] + 2.2 - 0.79}]
set xclp_y 72.0
small XCLP p 2 $xclp_x $xclp_y bottom
lassign [small_heights p 2 $xclp_y bottom] middle pad ring
paint_box metal1 [expr {$xclp_x + 0.645}] [expr {$xclp_y - 0.5}] [expr {$xclp_x + 0.935}] [expr {$pad + 0.23}]
set xclp_gate [expr {$xclp_y - 0.5}]
stack [expr {$xclp_x + 0.79}] $xclp_gate 1 3
dict lappend columns RELEASE [list [expr {$xclp_x + 0.79}] $xclp_gate]
paint_box metal1 [expr {$xclp_x + 0.895}] [expr {$middle - 0.115}] [expr {$bar_x + 0.15}] [expr {$middle + 0.115}]
source_to_ring $xclp_x $middle [expr {$ring - 0.2}]
set strap [expr {$ring - 0.085}]
stack [expr {$xclp_x + 0.79}] $strap 1 4
metal3_pad [expr {$xclp_x + 0.79}] $strap
paint_box metal4 [expr {$xclp_x + 0.59}] $strap [expr {$xclp_x + 0.99}] $vin_bottom
# XCLP's nwell joins MP's
paint_box nwell [expr {$xclp_x + 1.8}] [expr {$xclp_y - 0.265}] [expr {$array_x}] [expr {$xclp_y + 3.575}]

# columns up to their tracks, the tracks west to the pins
dict for {net ends} $columns {
    set y [dict get $track $net]
    foreach end $ends {
        lassign $end x from
        column $x $from $y
        stack $x $y 2 3
    }
    set xs [lmap end $ends {lindex $end 0}]
    set west [expr {$net eq "ENPB" ? [tcl::mathfunc::min {*}$xs] - 0.15 : 0}]
    paint_box metal2 $west [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}
# RELEASE on to FB's preset: up a metal3 column between the first
# two slots' columns, then east on metal2 just north of MP and the MIM
set x 4.6
stack $x [dict get $track RELEASE] 2 3
column $x [dict get $track RELEASE] $release_y
stack $x $release_y 2 3
paint_box metal2 [expr {$x - 0.15}] [expr {$release_y - 0.15}] $release_x [expr {$release_y + 0.15}]

# ------------------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------------------
# The generator draws the bottom plate's contact as a metal4 strip along one
# side. Cff stands with it east, in a slot of the VOUT metal4; the 10 pF MIM
# is turned so that it runs along the south edge, beside the VSS strap.
lassign $cff_at cff_x cff_y
box [on_grid $cff_x]um [on_grid $cff_y]um [on_grid $cff_x]um [on_grid $cff_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCFF w 22.3 l 22.3 nx 1 ny 1
set cff_strip [list [expr {$cff_x + 23.66}] [expr {$cff_y + 0.06}] [expr {$cff_x + 24.14}] [expr {$cff_y + 22.64}]]
lassign $mim_at mim_x mim_y
box [on_grid $mim_x]um [on_grid $mim_y]um [on_grid $mim_x]um [on_grid $mim_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCO w 70.6 l 70.6 nx 1 ny 1 wmax 80 lmax 80
clockwise 90
lassign [placed_box] left bottom
if {abs($left - $mim_x) > 0.01 || abs($bottom - $mim_y) > 0.01} {
    error "XCO stands at $left $bottom, not $mim_x $mim_y"
}
set mim_plate_top [expr {$mim_y + 72.065}]

# VOUT: metal4 from MN's drain half to MP's and east into the MIM's top
# plate, round Cff's strip; then the east strip
lassign $cff_strip strip_left strip_bottom strip_right strip_top
set sheet_west $mn_west
set sheet_east [expr {$mim_x + 0.6}]
set gap 0.45              ;# wide metal4's spacing, 0.4 um, with a margin
paint_box metal4 $sheet_west $mn_drain_low [expr {$strip_left - $gap}] $mp_drain_high
paint_box metal4 [expr {$strip_right + $gap}] $mn_drain_low $sheet_east $mp_drain_high
paint_box metal4 [expr {$strip_left - $gap}] $mn_drain_low [expr {$strip_right + $gap}] [expr {$strip_bottom - $gap}]
paint_box metal4 [expr {$strip_left - $gap}] [expr {$strip_top + $gap}] [expr {$strip_right + $gap}] $mp_drain_high
paint_box metal4 $vout_west [expr {$mim_y + 0.5 + $gap}] $width $mim_plate_top
# metal5 over all of it, joined by via4 over each piece: the path from the
# arrays to the east edge is some 70 um long. No via4 over Cff, where Magic's
# rules read via4 along the edges of its contact array as too narrow.
paint_box metal5 $sheet_west $mn_drain_low $width $mp_drain_high
paint_box metal5 [expr {$mim_x + 0.4}] [expr {$mim_y + 1.9}] $width $mim_plate_top
foreach {low high} [list [expr {$mn_drain_low + 0.3}] [expr {$cff_y - 0.6}] \
                         [expr {$cff_y + 23.3}] [expr {$mp_drain_high - 0.3}]] {
    via_area 4 [expr {$sheet_west + 0.3}] $low [expr {$strip_left - $gap - 0.3}] $high
}
via_area 4 [expr {$mim_x + 1.0}] [expr {$mim_y + 2.4}] [expr {$mim_x + 70.0}] [expr {$mim_plate_top - 0.5}]
via_area 4 [expr {$vout_west + 0.6}] [expr {$mim_y + 1.5 + $gap}] [expr {$width - 0.5}] [expr {$mim_plate_top - 0.5}]

# ------------------------------------------------------------------------------
# divider under the MIM, and the tap channel
# ------------------------------------------------------------------------------
box [on_grid [lindex $ladder_box 0]]um [on_grid [lindex $ladder_box 1]]um \
    [on_grid [lindex $ladder_box 0]]um [on_grid [lindex $ladder_box 1]]um
getcell ldo_ladder
identify XLAD
# VSS metal3 over the channel, from the pins to the MIM's bottom plate
paint_box metal3 1.0 $vss_top $mim_x $shield_top
# FB to Cff's bottom plate: a via2 on the plate beside its strip, metal2
# south, and under OV on metal1 into the FB line
set riser_x [expr {$cff_x + 23.2}]
set riser_top [expr {$cff_y + 1.0}]
set hop [expr {[dict get $tap_y OV] + 0.6}]
stack $riser_x $riser_top 2 3
paint_box metal2 [expr {$riser_x - 0.15}] $hop [expr {$riser_x + 0.15}] $riser_top
stack $riser_x $hop 1 2
paint_box metal1 [expr {$riser_x - 0.15}] [dict get $tap_y FB] [expr {$riser_x + 0.15}] $hop
stack $riser_x [dict get $tap_y FB] 1 2
# the divider's VSS: its own metal1 branch to the ring at the VSS pin
paint_box metal1 [expr {$ladder_west - 0.115}] [expr {$ladder_vss_y - 0.15}] [expr {$ladder_west + 0.115}] [expr {$spine_bottom + 0.3}]
paint_box metal1 [expr {$vss_pin_x - 0.15}] [expr {$ladder_vss_y - 0.15}] $ladder_west [expr {$ladder_vss_y + 0.15}]
paint_box metal1 [expr {$vss_pin_x - 0.15}] 0.5 [expr {$vss_pin_x + 0.15}] [expr {$ladder_vss_y + 0.15}]

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
label_port VIN metal4 24.0 [expr {$height - 0.15}]
label_port VSS metal3 $vss_pin_x 0.15
label_port VOUT metal4 [expr {$width - 0.15}] $vout_pin_y
label_port GP metal2 0.15 $gp_y
label_port GN metal2 0.15 $gn_y
dict for {net y} $tap_y { label_port $net metal2 0.15 $y }
foreach net {RELEASE EN_PASS BIAS_OK} { label_port $net metal2 0.15 [dict get $track $net] }
# the select lines on the east edge
set select_lines [concat [lmap k {0 1 2 3 4 5 6 7} {string cat SVF $k}] [lmap g {0 1 2 3 4 5 6 7} {string cat SVC $g}] \
    [lmap t {0 1 2 3 4 5 6 7} {string cat SUV $t}] [lmap t {0 1 2 3 4 5 6 7} {string cat SOV $t}]]
foreach net $select_lines {
    label_port $net metal2 [expr {$width - 0.15}] [dict get $select_y $net]
    port $net class input
    port $net use signal
}
foreach {net class use} {
    VIN inout power  VSS inout ground  VOUT output power  GP input analog
    GN input analog  EN_PASS input signal  BIAS_OK input signal  RELEASE output signal
    FB output analog  UV output analog  OV output analog
} {
    port $net class $class
    port $net use $use
}

# every cell, so that ldo_pass.mag reopens with its devices
select top cell
lassign [placed_box] left bottom right top
puts [format "ldo_pass: %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
writeall force
gds write ldo_pass.gds
lef write ldo_pass.lef -hide
quit -noprompt
