# ------------------------------------------------------------------------------
# ldo_pass.tcl  the pass stage and its output divider
# ------------------------------------------------------------------------------
# Run in build/layout/ldo_pass by make layout; saves every cell, and writes
# ldo_pass.gds and ldo_pass.lef.
# West to east: the gate column (the west pins, the release gate, the two
# clamps beside the gate bars), then MP over the feed-forward capacitor over
# MN, then the 10 pF MIM with the divider ldo_ladder under its VSS bottom
# plate. VIN runs along the north edge on metal4, VSS along the south edge on
# metal3, VOUT leaves on a metal4 strip along the east edge. The divider's
# taps run west to their pins in a channel along the south edge, under VSS
# metal3 all the way; its bottom reaches the VSS pin on its own metal1
# branch, its top meets the VOUT strip beside the VOUT pin.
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
# ldo_ladder: 147 equal units in three rows of 49, a dummy at each row end
# ------------------------------------------------------------------------------
# The chain from VSS to VOUT is A (92 units) OV B (6) FB C (7) UV D (42).
# Each segment is placed point-symmetric about the centre unit, row 1 column
# 24, so the four centroids coincide and every tap ratio is common-centroid:
# C in row 1 columns 21-27, B in 18-20 and 28-30, A in the rest of row 1 and
# in row 0 columns 21-48 and row 2 columns 0-27, D in row 0 columns 0-20 and
# row 2 columns 28-48. A unit joins its neighbour in the chain by a metal1
# bridge across the pad ends, or a metal1 link across a channel, or a metal2
# track in the channel between rows; D crosses from row 0 to row 2 round
# the west end. The taps leave west in the channels and drop on metal2 to
# the cell's bottom edge; the channels keep two free tracks each and the
# ground west of the taps is left for trim selector switches.
set unit_pitch 0.83       ;# strip to strip, from the generator
set row_pitch 20.0
set pad_end 8.15          ;# from a row's centre to the outer end of a pad
set ring_half 21.49       ;# row ring centre line, west and east of the row centre
set slot_top 8.45         ;# first track below the upper row's pads
set slot_pitch 0.6

proc unit_x {column} { return [expr {($column + 1 - 25) * $::unit_pitch}] }
proc row_y {row} { return [expr {$row * $::row_pitch}] }
proc pad_end_y {row side} {
    return [expr {[row_y $row] + ($side eq "top" ? $::pad_end : -$::pad_end)}]
}
proc slot_y {channel slot} {
    # channel n lies below row n
    return [expr {[row_y $channel] - $::slot_top - $slot * $::slot_pitch}]
}

proc run {row from to} {
    set step [expr {$to >= $from ? 1 : -1}]
    set units {}
    for {set column $from} {$column != $to + $step} {incr column $step} {
        lappend units [list $row $column]
    }
    return $units
}
set chain [concat [run 2 27 0] [run 1 0 16] [run 1 31 48] [run 0 48 21] [run 1 17 17] \
               [run 1 18 20] [run 1 30 28] [run 1 27 21] [run 0 20 0] [run 2 28 48]]
if {[llength $chain] != 147} { error "the ladder has [llength $chain] units" }
set taps {92 OV 98 FB 105 UV}

# metal2 tracks: the unit (from 0 at VSS) whose next it joins, and the
# channel and slot from the top; the taps' own tracks; VSS and VOUT
set tracks {44 {1 3} 90 {1 2} 94 {1 0} 104 {1 1} 125 {0 0}}
set tap_tracks {OV {2 2} FB {2 3} UV {1 1}}
set crossing_slot {2 0}
set vss_slot {2 1}

load ldo_ladder -force
cellname delete (UNNAMED)
for {set row 0} {$row < 3} {incr row} {
    box [on_grid [expr {-$ring_half}]]um [on_grid [expr {[row_y $row] - 8.745}]]um \
        [on_grid [expr {-$ring_half}]]um [on_grid [expr {[row_y $row] - 8.745}]]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ladder_row$row l 12.2 nx 51 \
        guard 1 viagl 100 viagr 100
    # dummies: both ends to the ring
    foreach side {top bottom} {
        set y [expr {[pad_end_y $row $side] + ($side eq "top" ? -0.3 : 0)}]
        paint_box metal1 [expr {-$ring_half}] $y [expr {[unit_x -1] + 0.125}] [expr {$y + 0.3}]
        paint_box metal1 [expr {[unit_x 49] - 0.125}] $y $ring_half [expr {$y + 0.3}]
    }
}

# the side of each unit that its current enters, from the VSS end
proc opposite {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
proc channel_of {unit side} {
    return [expr {[lindex $unit 0] + ($side eq "top" ? 1 : 0)}]
}
proc pad_stub {unit side y} {
    # metal1 from a pad's end into a channel, landing on a via to metal2
    lassign $unit row column
    set x [unit_x $column]
    set end [pad_end_y $row $side]
    paint_box metal1 [expr {$x - 0.125}] [expr {min($end, $y) - ($side eq "top" ? 0.3 : 0)}] \
        [expr {$x + 0.125}] [expr {max($end, $y) + ($side eq "top" ? 0 : 0.3)}]
    stack $x $y 1 2
}
set entry bottom
set ends {}
for {set index 0} {$index < [llength $chain]} {incr index} {
    set unit [lindex $chain $index]
    set exit [opposite $entry]
    lappend ends [list $entry $exit]
    if {$index == [llength $chain] - 1} { break }
    set next [lindex $chain [expr {$index + 1}]]
    lassign $unit row column
    lassign $next next_row next_column
    if {[dict exists $tracks $index]} {
        lassign [dict get $tracks $index] channel slot
        if {$channel != [channel_of $unit $exit]} { error "unit $index leaves into the wrong channel" }
        set next_entry [expr {$channel == $next_row ? "bottom" : "top"}]
        if {$channel != [channel_of $next $next_entry]} {
            # D's crossing from row 0 to row 2 round the west end, on
            # metal1 between the channel's tracks
            set low [slot_y $channel $slot]
            set next_entry bottom
            set high [slot_y {*}$crossing_slot]
            set west [expr {-$ring_half - 0.8}]
            pad_stub $unit $exit $low
            paint_box metal2 $west [expr {$low - 0.15}] [unit_x $column] [expr {$low + 0.15}]
            stack $west $low 1 2
            paint_box metal1 [expr {$west - 0.15}] $low [expr {$west + 0.15}] $high
            stack $west $high 1 2
            paint_box metal2 $west [expr {$high - 0.15}] [unit_x $next_column] [expr {$high + 0.15}]
            pad_stub $next $next_entry $high
            set entry $next_entry
            continue
        }
        set y [slot_y $channel $slot]
        pad_stub $unit $exit $y
        pad_stub $next $next_entry $y
        paint_box metal2 [expr {min([unit_x $column], [unit_x $next_column])}] [expr {$y - 0.15}] \
            [expr {max([unit_x $column], [unit_x $next_column])}] [expr {$y + 0.15}]
        set entry $next_entry
    } elseif {$row == $next_row && abs($column - $next_column) == 1} {
        # bridge across the pad ends
        set y [expr {[pad_end_y $row $exit] + ($exit eq "top" ? -0.3 : 0)}]
        paint_box metal1 [expr {min([unit_x $column], [unit_x $next_column]) - 0.125}] $y \
            [expr {max([unit_x $column], [unit_x $next_column]) + 0.125}] [expr {$y + 0.3}]
        set entry $exit
    } elseif {$column == $next_column && abs($row - $next_row) == 1} {
        set up [expr {$next_row > $row}]
        if {($exit eq "top") != $up} { error "unit $index leaves on the wrong side for the next row" }
        set x [unit_x $column]
        paint_box metal1 [expr {$x - 0.125}] [pad_end_y $row $exit] [expr {$x + 0.125}] \
            [pad_end_y $next_row [opposite $exit]]
        set entry [opposite $exit]
    } else {
        error "unit $index has no way to unit [expr {$index + 1}]"
    }
}

# VSS: the first unit to the west ring bars, joined into a spine
set spine_bottom [expr {[row_y 0] - 10.6}]
paint_box metal1 [expr {-$ring_half - 0.115}] $spine_bottom [expr {-$ring_half + 0.115}] \
    [expr {[row_y 2] + 8.72}]
set y [slot_y {*}$vss_slot]
pad_stub [lindex $chain 0] [lindex $ends 0 0] $y
paint_box metal2 [expr {-$ring_half}] [expr {$y - 0.15}] [unit_x [lindex $chain 0 1]] [expr {$y + 0.15}]
stack [expr {-$ring_half}] $y 1 2
box [on_grid [expr {-$ring_half - 0.115}]]um [on_grid $spine_bottom]um \
    [on_grid [expr {-$ring_half + 0.115}]]um [on_grid [expr {$spine_bottom + 0.3}]]um
label VSS center metal1
port make

# taps: west in their channel, then down to the bottom edge
set tap_drops {UV -23.0 FB -23.6 OV -24.2}
foreach {after net} $taps {
    set y [slot_y {*}[dict get $tap_tracks $net]]
    set unit [lindex $chain [expr {$after - 1}]]
    set x [expr {[dict get $tap_drops $net]}]
    paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [unit_x [lindex $unit 1]] [expr {$y + 0.15}]
    paint_box metal2 [expr {$x - 0.15}] $spine_bottom [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [on_grid [expr {$x - 0.15}]]um [on_grid $spine_bottom]um \
        [on_grid [expr {$x + 0.15}]]um [on_grid [expr {$spine_bottom + 0.3}]]um
    label $net center metal2
    port make
}
# the tap's own track: the unit that ends the lower segment meets it there
foreach {after net} $taps {
    set unit [lindex $chain [expr {$after - 1}]]
    set side [lindex $ends [expr {$after - 1}] 1]
    pad_stub $unit $side [slot_y {*}[dict get $tap_tracks $net]]
}

# VOUT: the last unit, east along the channel above row 2
set last [lindex $chain end]
set y [expr {[row_y 2] + $slot_top}]
set ladder_east [expr {$ring_half + 1.5}]
pad_stub $last [lindex $ends end 1] $y
paint_box metal2 [unit_x [lindex $last 1]] [expr {$y - 0.15}] $ladder_east [expr {$y + 0.15}]
box [on_grid [expr {$ladder_east - 0.3}]]um [on_grid [expr {$y - 0.15}]]um \
    [on_grid $ladder_east]um [on_grid [expr {$y + 0.15}]]um
label VOUT center metal2
port make

select top cell
set ladder_box [placed_box]

# ------------------------------------------------------------------------------
# ldo_pass
# ------------------------------------------------------------------------------
set width 114.0
set height 80.0
set vss_top 3.0           ;# VSS strap, metal3, from the south edge
set vin_bottom 76.4       ;# VIN strap, metal4, to the north edge
set shield_top 6.5        ;# VSS metal3 over the tap channel
set tap_y {OV 5.6 FB 5.0 UV 4.4}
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
set ladder_at {72.5 18.0}
set vout_west 110.3       ;# VOUT's east strip, metal4
set kelvin_x 112.5        ;# where the divider's top meets it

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
lassign $ladder_at ladder_x ladder_y
box [on_grid [expr {$ladder_x + [lindex $ladder_box 0]}]]um \
    [on_grid [expr {$ladder_y + [lindex $ladder_box 1]}]]um \
    [on_grid [expr {$ladder_x + [lindex $ladder_box 0]}]]um \
    [on_grid [expr {$ladder_y + [lindex $ladder_box 1]}]]um
getcell ldo_ladder
set ladder_bottom [expr {$ladder_y + $spine_bottom}]
# the taps: down from the divider's bottom edge, west to their pins; the
# westmost turns highest, so that none crosses another
dict for {net drop} $tap_drops {
    set x [expr {$ladder_x + $drop}]
    set y [dict get $tap_y $net]
    paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$ladder_bottom + 0.3}]
    paint_box metal2 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}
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
set x [expr {$ladder_x - $ring_half}]
paint_box metal1 [expr {$x - 0.115}] [expr {$ladder_vss_y - 0.15}] [expr {$x + 0.115}] [expr {$ladder_bottom + 0.3}]
paint_box metal1 [expr {$vss_pin_x - 0.15}] [expr {$ladder_vss_y - 0.15}] $x [expr {$ladder_vss_y + 0.15}]
paint_box metal1 [expr {$vss_pin_x - 0.15}] 0.5 [expr {$vss_pin_x + 0.15}] [expr {$ladder_vss_y + 0.15}]
# the divider's top: east under the MIM to the VOUT strip beside the pin
set kelvin_y [expr {$ladder_y + [row_y 2] + $slot_top}]
paint_box metal2 [expr {$ladder_x + $ladder_east - 0.3}] [expr {$kelvin_y - 0.15}] $kelvin_x [expr {$kelvin_y + 0.15}]
stack $kelvin_x $kelvin_y 2 4
metal3_pad $kelvin_x $kelvin_y

# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
label_port VIN metal4 24.0 [expr {$height - 0.15}]
label_port VSS metal3 $vss_pin_x 0.15
label_port VOUT metal4 [expr {$width - 0.15}] $kelvin_y
label_port GP metal2 0.15 $gp_y
label_port GN metal2 0.15 $gn_y
dict for {net y} $tap_y { label_port $net metal2 0.15 $y }
foreach net {RELEASE EN_PASS BIAS_OK} { label_port $net metal2 0.15 [dict get $track $net] }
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
