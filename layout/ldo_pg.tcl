# ------------------------------------------------------------------------------
# ldo_pg.tcl  the power-good block from the kit's device generators
# ------------------------------------------------------------------------------
# Run in build/layout/ldo_pg by make layout; saves every cell, and writes
# ldo_pg.gds and ldo_pg.lef.
# One comparator cell is drawn once and placed twice, the overvoltage one
# upside down, so that both input pairs face each other across the middle of
# the block, where UV, VREF, OV and PB leave to the east edge (the core and
# the pass stage stand east of the block). Each comparator, from the middle
# out: the input pair (two rows of common-centroid units in one n-well on the
# tail), the mirror (one row of units turned on end, interdigitated), then the
# second stage with the Schmitt trigger in a row of NMOS and a row of PMOS,
# each of those devices in its own guard ring. The analog nets run to trunks
# in a bay east of the rows, the switching nets to a bay west of them. The
# enable and output logic and the start-up blanking stand in four rows at
# the south edge; their pins leave east below them. VIN is the north strap,
# VSS the south one.
# units
set scale 200.0
proc on_grid {value} {
    return [format %.3f [expr {round($value * $::scale) / $::scale}]]
}
proc paint_box {layer left bottom right top} {
    box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
    paint $layer
}
proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc placed_box {} {
    return [lmap value [box values] {expr {$value / $::scale}}]
}
proc selected_box {} {
    return [lmap value [select bbox] {expr {$value / $::scale}}]
}

# vias
proc via_metal1_metal3 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via1 $x $y 0.13
    square via2 $x $y 0.14
}
proc via_metal2_metal3 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}
proc via_metal3_metal4 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.16
}
proc via_metal2_metal4 {x y} {
    via_metal2_metal3 $x $y
    via_metal3_metal4 $x $y
}
proc via_metal1_metal2 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

# devices
# A MOS in a row is: name kind W L left-net gate-net right-net, its two
# diffusions left and right.
set generators {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
                pl sky130_fd_pr__pfet_01v8_lvt}
set cap_side 1.5       ;# under the generator's 2 um floor; the rules allow 1 um
set cap_width 3.36     ;# plate and bottom-plate contact of the 1.5 um MIM
proc device_width {device} {
    return [expr {[lindex $device 3] + 1.43}]
}

# spacing
set gap 1.9            ;# ring to ring: two columns whose pads stand 0.35 apart
set column 0.585       ;# a diffusion's column beyond the ring's centre line
set track_pitch 0.56   ;# metal2
set trunk_pitch 0.8    ;# metal4, so that metal3 pads on adjacent tracks clear

# Track order in a channel: the inputs nearest the devices, then the other
# quiet nets, then a supply, then the switching nets, so that a supply track
# stands between quiet and switching nets wherever both run.
proc rank {net} {
    if {$net in {PLUS MINUS}} { return 0 }
    if {$net in {tail diode stage1 hysteresis PB tail_supply}} { return 1 }
    if {$net in {VIN VSS}} { return 2 }
    return 3
}

# rows
# A row is: body-net devices. Its plan places each device's slot (the ring's
# centre line) and gives each terminal its column: a diffusion on the
# body drops straight to the ring's metal1 and needs none; a gate on the
# net of one of its diffusions joins it at the ring's top corner; two
# facing diffusions of one net, in devices of one width, share one column
# in the gap between their rings.
# side: right or left ends the row at edge or starts it there, centre
# centres it on edge, and {at NAME} puts device NAME's slot at edge.
proc row_plan {row side edge} {
    global gap column
    lassign $row body devices
    set width [expr {-$gap}]
    foreach device $devices {
        set width [expr {$width + [device_width $device] + $gap}]
    }
    switch -- [lindex $side 0] {
        right { set x [expr {$edge - $width}] }
        left { set x $edge }
        centre { set x [expr {$edge - $width / 2.0}] }
        at {
            set x $edge
            foreach device $devices {
                if {[lindex $device 0] eq [lindex $side 1]} break
                set x [expr {$x - [device_width $device] - $gap}]
            }
        }
    }
    set slots {}
    set columns {}
    set count [llength $devices]
    for {set index 0} {$index < $count} {incr index} {
        set device [lindex $devices $index]
        set left $x
        set right [expr {$x + [device_width $device]}]
        lappend slots $left
        lassign $device name kind width length left_net gate_net right_net
        if {$left_net ne $body && ![shared $devices $body [expr {$index - 1}]]} {
            lappend columns [list $left_net [expr {$left - $column}] $index left]
        }
        if {$gate_net ni [list $left_net $right_net]} {
            lappend columns [list $gate_net [expr {($left + $right) / 2.0}] $index gate]
        }
        if {$right_net ne $body} {
            if {[shared $devices $body $index]} {
                lappend columns [list $right_net [expr {$right + $gap / 2.0}] $index shared]
            } else {
                lappend columns [list $right_net [expr {$right + $column}] $index right]
            }
        }
        set x [expr {$right + $gap}]
    }
    return [list $slots $columns [expr {$x - $gap}]]
}
# whether device index's right diffusion and the next device's left one
# share a column
proc shared {devices body index} {
    if {$index < 0 || $index + 1 >= [llength $devices]} { return 0 }
    set this [lindex $devices $index]
    set next [lindex $devices [expr {$index + 1}]]
    return [expr {[lindex $this 6] eq [lindex $next 4] && [lindex $this 6] ne $body
                  && [lindex $this 2] == [lindex $next 2]}]
}

# Draws rows upward from bottom. Nets with a trunk run to it on their track;
# a net whose trunk is a metal3 spine takes in the columns that stand on it
# without a track. The body strap of each row runs to its body's trunk.
# Records where each trunk meets its nets in trunk_ends, and returns the
# height above the last channel.
proc draw_rows {rows side edge bottom} {
    global trunk_x trunk_ends spines generators gap column track_pitch
    set row_bottom $bottom
    set row_spans {}
    foreach row $rows {
        lassign $row body devices
        lassign [row_plan $row $side $edge] slots planned row_right
        set row_left [lindex $slots 0]
        set row_top 0
        set starts {}

        # devices, and where each column starts
        foreach device $devices x $slots {
            lassign $device name kind width length left_net gate_net right_net
            box [on_grid $x]um [on_grid $row_bottom]um [on_grid $x]um [on_grid $row_bottom]um
            magic::gencell sky130::[dict get $generators $kind] $name w $width l $length \
                nf 1 m 1 guard 1 viagb 100 topc 1 botc 0
            # The generated cell's bounding box lies a fixed margin outside the
            # ring's centre line, which is the boundary placed at the box.
            lassign [placed_box] outer_left outer_bottom outer_right outer_top
            set margin [expr {$x - $outer_left}]
            set left $x
            set right [expr {$outer_right - $margin}]
            set top [expr {$outer_top - $margin}]
            if {abs(($right - $left) - [device_width $device]) > 0.01} {
                error "$name is [expr {$right - $left}] um wide, not [device_width $device]"
            }
            set centre [expr {($left + $right) / 2.0}]
            set stripe [expr {$length / 2.0 + 0.145}]
            set jog [expr {$row_bottom + 0.475 + $width / 2.0}]
            set diffusion_top [expr {$row_bottom + 0.475 + $width}]
            dict set starts $name [list $jog [expr {$top + 0.45}] [expr {$centre - $stripe}] [expr {$centre + $stripe}]]
            # diffusions on the body drop to the ring
            if {$left_net eq $body} {
                paint_box metal1 [expr {$left + 0.455}] $row_bottom [expr {$left + 0.685}] [expr {$row_bottom + 0.575}]
            }
            if {$right_net eq $body} {
                paint_box metal1 [expr {$right - 0.685}] $row_bottom [expr {$right - 0.455}] [expr {$row_bottom + 0.575}]
            }
            # gate: joined to a diffusion, or up to its own column
            if {$gate_net eq $left_net} {
                paint_box metal1 [expr {$left + 0.455}] [expr {$diffusion_top - 0.2}] [expr {$left + 0.8}] [expr {$top - 0.4}]
            } elseif {$gate_net eq $right_net} {
                paint_box metal1 [expr {$right - 0.8}] [expr {$diffusion_top - 0.2}] [expr {$right - 0.455}] [expr {$top - 0.4}]
            } else {
                paint_box metal1 [expr {$centre - 0.115}] [expr {$top - 0.55}] [expr {$centre + 0.115}] [expr {$top + 0.45}]
            }
            set row_top [expr {max($row_top, $top + 0.64)}]
        }

        # columns, with their via stacks
        set columns {}
        foreach entry $planned {
            lassign $entry net column_x index role
            set name [lindex [lindex $devices $index] 0]
            lassign [dict get $starts $name] jog gate left_end right_end
            set start [expr {$role eq "gate" ? $gate : $jog}]
            # jogs out of the ring to the column
            if {$role eq "left"} {
                paint_box metal1 $column_x [expr {$jog - 0.115}] $left_end [expr {$jog + 0.115}]
            } elseif {$role in {right shared}} {
                paint_box metal1 $right_end [expr {$jog - 0.115}] $column_x [expr {$jog + 0.115}]
            }
            if {$role eq "shared"} {
                set next_end [lindex [dict get $starts [lindex [lindex $devices [expr {$index + 1}]] 0]] 2]
                paint_box metal1 $column_x [expr {$jog - 0.115}] $next_end [expr {$jog + 0.115}]
            }
            via_metal1_metal3 $column_x $start
            lappend columns [list $net $column_x $start]
        }

        # strap
        set trunk [dict get $trunk_x $body]
        if {$trunk > $row_right} {
            paint_box metal1 [expr {$row_left + 0.025}] [expr {$row_bottom - 0.115}] [expr {$trunk + 0.16}] [expr {$row_bottom + 0.115}]
        } else {
            paint_box metal1 [expr {$trunk - 0.16}] [expr {$row_bottom - 0.115}] [expr {$row_right - 0.025}] [expr {$row_bottom + 0.115}]
        }
        via_metal1_metal3 $trunk $row_bottom
        via_metal3_metal4 $trunk $row_bottom
        dict lappend trunk_ends $body $row_bottom

        # tracks
        # Each net takes the lowest track of its rank's group free over its
        # span; an isolated net keeps the tracks on either side empty. A
        # trunk's net runs on to its trunk; columns on a spine need none.
        set spans {}
        foreach entry $columns {
            lassign $entry net column_x start
            if {$net in $spines && abs($column_x - [dict get $trunk_x $net]) < 0.01} {
                dict lappend trunk_ends $net $start
                continue
            }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] from to
                dict set spans $net [list [expr {min($from, $column_x)}] [expr {max($to, $column_x)}]]
            } else {
                dict set spans $net [list $column_x $column_x]
            }
        }
        dict for {net span} $spans {
            lassign $span from to
            if {[dict exists $trunk_x $net]} {
                set from [expr {min($from, [dict get $trunk_x $net])}]
                set to [expr {max($to, [dict get $trunk_x $net])}]
            }
            dict set spans $net [list $from $to]
            lappend by_rank([rank $net]) [list $net $from $to]
        }
        set occupied {}
        set tracks {}
        foreach group_rank [lsort -integer [array names by_rank]] {
            set floor [llength $occupied]
            foreach span [lsort -real -index 1 $by_rank($group_rank)] {
                lassign $span net from to
                set isolated [expr {$net in $::isolated_nets}]
                set index $floor
                while {1} {
                    set free 1
                    foreach neighbour [expr {$isolated ? [list [expr {$index - 1}] $index [expr {$index + 1}]] : [list $index]}] {
                        if {$neighbour < 0 || $neighbour >= [llength $occupied]} continue
                        foreach interval [lindex $occupied $neighbour] {
                            lassign $interval used_from used_to
                            if {$from < $used_to + 0.9 && $to > $used_from - 0.9} { set free 0; break }
                        }
                    }
                    if {$free} break
                    incr index
                }
                foreach neighbour [expr {$isolated ? [list [expr {$index - 1}] $index [expr {$index + 1}]] : [list $index]}] {
                    if {$neighbour < 0} continue
                    while {$neighbour >= [llength $occupied]} { lappend occupied {} }
                    lset occupied $neighbour [concat [lindex $occupied $neighbour] [list [list $from $to]]]
                }
                dict set tracks $net $index
            }
        }
        array unset by_rank
        set channel [expr {$row_top + 0.6}]
        dict for {net index} $tracks {
            lassign [dict get $spans $net] from to
            set track_y [expr {$channel + 0.19 + $index * $track_pitch}]
            dict set tracks $net $track_y
            paint_box metal2 [expr {$from - 0.19}] [expr {$track_y - 0.19}] [expr {$to + 0.19}] [expr {$track_y + 0.19}]
            if {[dict exists $trunk_x $net]} {
                if {$net in $spines} {
                    via_metal2_metal3 [dict get $trunk_x $net] $track_y
                } else {
                    via_metal2_metal4 [dict get $trunk_x $net] $track_y
                }
                dict lappend trunk_ends $net $track_y
            }
        }
        foreach entry $columns {
            lassign $entry net column_x start
            if {![dict exists $tracks $net]} continue
            if {$net in $spines && abs($column_x - [dict get $trunk_x $net]) < 0.01} continue
            set track_y [dict get $tracks $net]
            paint_box metal3 [expr {$column_x - 0.15}] $start [expr {$column_x + 0.15}] $track_y
            via_metal2_metal3 $column_x $track_y
        }
        lappend row_spans [list $row_left $row_right $row_bottom [expr {$row_top - 0.64}]]
        set row_bottom [expr {$channel + [llength $occupied] * $track_pitch + 1.2}]
    }
    set ::last_rows $row_spans
    return [expr {$row_bottom - 1.2}]
}

# trunks: metal4, or metal3 for a spine
proc paint_trunk {x low high {layer metal4}} {
    set half [expr {$layer eq "metal4" ? 0.2 : 0.15}]
    paint_box $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}
proc trunk_span {net} {
    set heights [dict get $::trunk_ends $net]
    return [list [expr {[tcl::mathfunc::min {*}$heights] - 0.25}] [expr {[tcl::mathfunc::max {*}$heights] + 0.25}]]
}

# array units
# A device of the kit with no ring of its own. Unturned: its channel's middle
# at x and the channel's lower edge at y, the gate contact on the top or
# bottom edge. Turned (NMOS only): a quarter turn clockwise about x y, which
# puts the gate contact on the east side, the generator's left diffusion on
# top and its right one at the bottom.
proc unit {name kind width length x y {contact top} {turned 0} {fingers 1} {extra {}}} {
    set pmos [string match p* $kind]
    set half [expr {($fingers * $length + ($fingers - 1) * 0.29) / 2.0 + 0.29 + ($pmos ? 0.18 : 0)}]
    set beyond_contact [expr {$pmos ? 0.5 : 0.44}]
    set beyond_channel [expr {$pmos ? 0.31 : 0.13}]
    set options [list w $width l $length nf $fingers m 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] {*}$extra]
    box 0 0 0 0
    magic::gencell sky130::[dict get $::generators $kind] $name {*}$options
    set height [expr {$width + $beyond_contact + $beyond_channel}]
    if {$turned} {
        select cell $name
        rotate 90
        lassign [selected_box] left bottom right top
        box ${left}um ${bottom}um ${right}um ${top}um
        move to [on_grid [expr {$x - $height / 2.0}]]um [on_grid [expr {$y - $half}]]um
        lassign [selected_box] left bottom right top
        set expected [list [expr {$x - $height / 2.0}] [expr {$y - $half}] [expr {$x + $height / 2.0}] [expr {$y + $half}]]
    } else {
        set bottom [expr {$y - ($contact eq "top" ? $beyond_channel : $beyond_contact)}]
        select cell $name
        lassign [selected_box] left lower right top
        box ${left}um ${lower}um ${right}um ${top}um
        move to [on_grid [expr {$x - $half}]]um [on_grid $bottom]um
        lassign [selected_box] left bottom right top
        set expected [list [expr {$x - $half}] [expr {$y - ($contact eq "top" ? $beyond_channel : $beyond_contact)}] \
            [expr {$x + $half}] [expr {$y + $width + ($contact eq "top" ? $beyond_contact : $beyond_channel)}]]
    }
    foreach got [list $left $bottom $right $top] want $expected {
        if {abs($got - $want) > 0.01} { error "$name spans $left $bottom $right $top, not $expected" }
    }
    select clear
}

# A ring of taps on the lines of a rectangle: p on VSS, n in a well.
proc tap_ring {kind left bottom right top} {
    foreach {x0 y0 x1 y1} [list $left $bottom $right $bottom $left $top $right $top \
                               $left $bottom $left $top $right $bottom $right $top] {
        paint_box ${kind}subdiff [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
        paint_box ${kind}subdiffcont [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
        paint_box locali [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
        paint_box mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
        paint_box metal1 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    }
}
proc track {y from to} {
    paint_box metal2 [expr {$from - 0.19}] [expr {$y - 0.19}] [expr {$to + 0.19}] [expr {$y + 0.19}]
}

# ------------------------------------------------------------------------------
# comparator
# Nets as in ldo_pg_comparator; x from the middle of the arrays, y from the
# inner edge (facing the other comparator) outward.

# input pair
# Two rows of dummy A B B A dummy, 6 x 6 um units 0.42 um apart, A on PLUS
# (drain diode), B on MINUS (drain stage1), the dummies' gates and
# diffusions on the tail. The two B units of a row are one device of two
# fingers about their shared stage1 drain in the middle (half the drain
# area on stage1); every A drain faces the middle. The gate contacts face a
# channel between the rows that holds PLUS and MINUS. The active units'
# diffusions and gates are contacted over their middle only: full-width
# drain contacts put about 3 fF more on stage1, most of it onto MINUS. The
# drains rise there on the stage1 and diode spines, the sources meet the
# tail's metal2 track over each row.
set pair_width 6.0
set pair_length 6.0
set pair_bottom 1.6
set pair_gap 2.4                   ;# channel to channel across the gate tracks
set pair_row {{dummy 1} {A 1} {B 2} {A 1} {dummy 1}}
set pair_nets {A {PLUS diode} B {MINUS stage1} dummy {tail tail}}
set row_bottoms [list $pair_bottom [expr {$pair_bottom + $pair_width + $pair_gap}]]
set gate_track [dict create PLUS [expr {$pair_bottom + $pair_width + 0.95}] \
                            MINUS [expr {$pair_bottom + $pair_width + 1.55}]]
set row_tracks {}
foreach row_bottom $row_bottoms {
    lappend row_tracks [dict create tail [expr {$row_bottom + 3.5}] diode [expr {$row_bottom + 2.5}] \
                                    stage1 [expr {$row_bottom + 2.5}]]
}
# each device's middle, and the strips of its diffusions, from the row's middle
proc diffusion_width {fingers} {
    return [expr {$fingers * $::pair_length + ($fingers - 1) * 0.29 + 0.58}]
}
set pair_span [expr {-0.42}]
foreach device $pair_row {
    set pair_span [expr {$pair_span + [diffusion_width [lindex $device 1]] + 0.42}]
}
set x [expr {-$pair_span / 2.0}]
set pair_places {}
foreach device $pair_row {
    set width [diffusion_width [lindex $device 1]]
    lappend pair_places [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 0.42}]
}
set pair_ring [list [expr {-$pair_span / 2.0 - 0.85}] [expr {$pair_bottom - 0.85}] \
                    [expr {$pair_span / 2.0 + 0.85}] [expr {[lindex $row_bottoms 1] + $pair_width + 0.85}]]
set strip [expr {$pair_length / 2.0 + 0.145}]
set diode_spines [list [expr {[lindex $pair_places 1] + $strip}] [expr {[lindex $pair_places 3] - $strip}]]

# mirror
# One row of 23 units turned on end, 1.3 um apart: a dummy, the hysteresis
# unit, the ten diode units (d) and ten mirror units (m) as d m m d five
# times, and a dummy; the d and m centroids coincide, half a pitch east of
# the row's middle. Drains at the bottom, facing the pair: the diode units'
# tied to their gates, the mirror units' on metal1 stubs down to the stage1
# line; sources up to the p-tap ring; gates on one line across the middle.
set mirror_pitch 1.3
set mirror_order [concat dummy h [lrepeat 5 d m m d] dummy]
set mirror_y [expr {[lindex $pair_ring 3] + 1.2 + 5.3}]
set mirror_line [expr {$mirror_y - 4.6}]
set mirror_half [expr {11 * $mirror_pitch + 0.535}]
set mirror_ring [list [expr {-$mirror_half - 0.85}] [expr {$mirror_y - 5.3}] \
                      [expr {$mirror_half + 0.85}] [expr {$mirror_y + 5.14}]]
set hysteresis_x [expr {(1 - 11) * $mirror_pitch - 0.155}]

# second stage and Schmitt trigger, NMOS
# The hysteresis switch and the reset, whose stage1 drains share the middle
# column, the second stage and the Schmitt trigger's NMOS. The kick
# capacitor stands over the mirror, its bottom plate on the stage1 spine.
set nmos_row {VSS {
    {hysteresis_switch n 0.42 0.5 hysteresis bad stage1}
    {reset_stage1 n 0.42 0.5 stage1 ENABLE_BAR VSS}
    {stage2 n 1.5 2 VSS stage1 stage2}
    {good_n1 n 0.42 0.5 VSS stage2 good_n_stack}
    {good_n2 n 0.42 0.5 good_n_stack stage2 GOOD}
    {good_n_feedback n 0.42 0.15 VIN GOOD good_n_stack}
    {bad_n n 0.42 0.15 VSS GOOD bad}
}}

# switches, loads and Schmitt trigger, PMOS
# The second stage's load, its reset and the Schmitt trigger's PMOS over
# their NMOS, the tail and the switches to the west.
set pmos_row {VIN {
    {tail_switch p 1 0.5 VIN ENABLE_BAR tail_supply}
    {tail p 2 4 tail_supply PB tail}
    {stage2_switch p 1 0.5 VIN ENABLE_BAR stage2_supply}
    {stage2_load p 2 8 stage2_supply PB stage2}
    {reset_stage2 p 0.42 0.5 stage2 ENABLE VIN}
    {good_p1 p 0.42 0.5 VIN stage2 good_p_stack}
    {good_p2 p 0.42 0.5 good_p_stack stage2 GOOD}
    {good_p_feedback p 0.42 0.15 VSS GOOD good_p_stack}
    {bad_p p 0.42 0.15 VIN GOOD bad}
}}

# plan
# stage1 rises on a metal3 spine through the middle of both arrays, and the
# kick capacitor's bottom plate over the mirror, to the shared column of the
# NMOS row; stage2 on one from the second stage's drain
# to its load's reset; the hysteresis unit's drain on one to the NMOS row;
# diode on a metal3 spine from each A drain to the mirror's gate line; bad on
# metal4 east of both rows.
proc column_of {plan net role} {
    foreach entry [lindex $plan 1] {
        if {[lindex $entry 0] eq $net && [lindex $entry 3] eq $role} { return [lindex $entry 1] }
    }
    error "no $role column of $net"
}
set nmos_plan [row_plan $nmos_row {at reset_stage1} [expr {$gap / 2.0}]]
set stage2_spine [column_of $nmos_plan stage2 right]
set pmos_plan [row_plan $pmos_row {at reset_stage2} [expr {$stage2_spine + $column}]]
if {abs([column_of $pmos_plan stage2 left] - $stage2_spine) > 0.001} {
    error "the second stage's spine misses its load's reset"
}
set bad_spine [expr {max([column_of $nmos_plan bad right], [column_of $pmos_plan bad right]) + 0.75}]

# bays
# West, outermost first: the through nets and GOOD. East, nearest the rows
# first: the tail, the inputs, then PB and the supplies, which pass on to
# the other comparator.
set isolated_nets {stage1 stage2}
set spines {stage1 stage2 hysteresis}
set west_bay {ENABLE_BAR ENABLE GOOD}
set east_bay {tail MINUS PLUS PB VSS VIN}
set west_extent [expr {[lindex $pair_ring 0] - 0.5}]
set east_extent [expr {max([lindex $pair_ring 2] + 0.5, $bad_spine + 0.2)}]
foreach plan [list $nmos_plan $pmos_plan] {
    set west_extent [expr {min($west_extent, [lindex $plan 0 0] - 0.6)}]
    set east_extent [expr {max($east_extent, [lindex $plan 2] + 0.6)}]
}
set trunk_x {}
set trunk_ends {}
set position 0
foreach net $west_bay {
    dict set trunk_x $net [expr {0.2 + $position * $trunk_pitch}]
    incr position
}
set middle_x [expr {0.2 + ($position - 1) * $trunk_pitch + 1.4 - $west_extent}]
dict set trunk_x stage1 $middle_x
dict set trunk_x stage2 [expr {$middle_x + $stage2_spine}]
dict set trunk_x hysteresis [expr {$middle_x + $hysteresis_x}]
dict set trunk_x bad [expr {$middle_x + $bad_spine}]
set position 0
foreach net $east_bay {
    dict set trunk_x $net [expr {$middle_x + $east_extent + 1.4 + $position * $trunk_pitch}]
    incr position
}

load ldo_pg_comparator -force

# pair
foreach row_bottom $row_bottoms tracks $row_tracks contact {top bottom} side {inner outer} {
    set vias {}
    foreach device $pair_row place $pair_places {
        lassign $device type fingers
        lassign [dict get $pair_nets $type] gate drain
        set x [expr {$middle_x + $place}]
        set name pair_${type}_${side}_[expr {$place < 0 ? "west" : ($place > 0 ? "east" : "middle")}]
        # the active units' diffusions contacted over the middle 30% only,
        # which keeps the drains' metal away from the gates, and their
        # gates at the middle only
        set extra [expr {$type eq "dummy" ? {} : {diffcov 30 viasrc 30 viadrn 30 full_metal 0 polycov 10 viagate 10}}]
        unit $name pl $pair_width $pair_length $x $row_bottom $contact 0 $fingers $extra
        # diffusions: sources outside, drains towards the middle
        if {$fingers == 2} {
            set strips [list [expr {$x - 2 * $strip}] tail $x $drain [expr {$x + 2 * $strip}] tail]
            set fingers_x [list [expr {$x - $strip}] [expr {$x + $strip}]]
        } else {
            set strips [list [expr {$x - $strip}] [expr {$place < 0 ? "tail" : $drain}] \
                             [expr {$x + $strip}] [expr {$place < 0 ? $drain : "tail"}]]
            set fingers_x [list $x]
        }
        foreach {strip_x net} $strips {
            dict lappend vias $net [list $strip_x [dict get $tracks $net]]
        }
        # gate: a dummy's joins its outer diffusion; the others reach their
        # track in the gate channel on a metal1 stub
        if {$contact eq "top"} {
            set pad_low [expr {$row_bottom + $pair_width + 0.205}]
            set pad_high [expr {$pad_low + 0.23}]
        } else {
            set pad_high [expr {$row_bottom - 0.205}]
            set pad_low [expr {$pad_high - 0.23}]
        }
        if {$type eq "dummy"} {
            set outer_x [expr {$place < 0 ? $x - $strip : $x + $strip}]
            set from [expr {$place < 0 ? $outer_x - 0.115 : $outer_x - 0.35}]
            set to [expr {$place < 0 ? $outer_x + 0.35 : $outer_x + 0.115}]
            if {$contact eq "top"} {
                paint_box metal1 $from [expr {$pad_low - 0.6}] $to $pad_high
            } else {
                paint_box metal1 $from $pad_low $to [expr {$pad_high + 0.6}]
            }
        } else {
            set track_y [dict get $gate_track $gate]
            foreach stub_x $fingers_x {
                paint_box metal1 [expr {$stub_x - 0.115}] [expr {min($pad_low, $track_y) + 0.05}] \
                    [expr {$stub_x + 0.115}] [expr {max($pad_high, $track_y) - 0.05}]
                via_metal1_metal2 $stub_x $track_y
                dict lappend vias $gate [list $stub_x $track_y]
            }
        }
    }
    # tracks: the tail's spans the ring and runs on to its trunk, the inputs'
    # run to theirs; stage1 and the diode drains rise on spines from their
    # strips
    dict for {net points} $vias {
        set xs {}
        foreach point $points {
            lassign $point x y
            lappend xs $x
            switch -- $net {
                PLUS - MINUS {}
                stage1 - diode { via_metal1_metal3 $x $y }
                default { via_metal1_metal2 $x $y }
            }
        }
        set y [lindex $points 0 1]
        switch -- $net {
            tail {
                set from [expr {$middle_x + [lindex $pair_ring 0]}]
                set to [expr {$middle_x + [lindex $pair_ring 2]}]
                via_metal1_metal2 $from $y
                via_metal1_metal2 $to $y
                track $y $from [dict get $trunk_x tail]
                via_metal2_metal4 [dict get $trunk_x tail] $y
            }
            PLUS - MINUS {
                track $y [tcl::mathfunc::min {*}$xs] [dict get $trunk_x $net]
                via_metal2_metal4 [dict get $trunk_x $net] $y
            }
        }
        dict lappend trunk_ends $net $y
    }
}
# the pair's own n-well, on the tail through its ring
lassign $pair_ring left bottom right top
tap_ring n [expr {$middle_x + $left}] $bottom [expr {$middle_x + $right}] $top
paint_box nwell [expr {$middle_x + $left - 0.45}] [expr {$bottom - 0.45}] \
    [expr {$middle_x + $right + 0.45}] [expr {$top + 0.45}]

# mirror
set line_xs [list $middle_x]
set gate_xs {}
foreach type $mirror_order index [lsearch -all $mirror_order *] {
    set x [expr {$middle_x + ($index - 11) * $mirror_pitch}]
    set name [dict get {dummy mirror_dummy h hysteresis_unit d diode m mirror} $type]_$index
    # the gate contacted at its middle only
    set extra [expr {$type eq "dummy" ? {} : {polycov 10 viagate 10 full_metal 0}}]
    unit $name n 0.5 8 $x $mirror_y top 1 1 $extra
    set strip_x [expr {$x - 0.155}]
    # source up to the ring
    paint_box metal1 [expr {$strip_x - 0.115}] [expr {$mirror_y + 4.1}] [expr {$strip_x + 0.115}] [expr {[lindex $mirror_ring 3] - 0.1}]
    # gate: a dummy's joins its source; the others the gate line
    if {$type eq "dummy"} {
        paint_box metal1 [expr {$x - 0.405}] [expr {$mirror_y + 3.9}] [expr {$x + 0.485}] [expr {$mirror_y + 4.26}]
    } else {
        via_metal1_metal2 [expr {$x + 0.37}] $mirror_y
        lappend gate_xs [expr {$x + 0.37}]
    }
    # drain: a dummy's and a diode unit's join the gate
    switch -- $type {
        dummy {
            paint_box metal1 [expr {$x - 0.405}] [expr {$mirror_y - 4.26}] [expr {$x + 0.485}] [expr {$mirror_y - 3.9}]
        }
        d {
            paint_box metal1 [expr {$x - 0.405}] [expr {$mirror_y - 4.26}] [expr {$x + 0.485}] [expr {$mirror_y - 3.9}]
            paint_box metal1 [expr {$x + 0.255}] [expr {$mirror_y - 4.0}] [expr {$x + 0.485}] $mirror_y
        }
        h {
            paint_box metal1 [expr {$strip_x - 0.16}] [expr {$mirror_y - 4.5}] [expr {$strip_x + 0.16}] [expr {$mirror_y - 4.1}]
            via_metal1_metal3 $strip_x [expr {$mirror_y - 4.5}]
            dict lappend trunk_ends hysteresis [expr {$mirror_y - 4.5}]
        }
        m {
            paint_box metal1 [expr {$strip_x - 0.115}] [expr {$mirror_line + 0.05}] [expr {$strip_x + 0.115}] [expr {$mirror_y - 4.1}]
            via_metal1_metal2 $strip_x $mirror_line
            lappend line_xs $strip_x
        }
    }
}
track $mirror_line [tcl::mathfunc::min {*}$line_xs] [tcl::mathfunc::max {*}$line_xs]
via_metal2_metal3 $middle_x $mirror_line
foreach spine $diode_spines {
    set x [expr {$middle_x + $spine}]
    lappend gate_xs $x
    via_metal2_metal3 $x $mirror_y
    paint_trunk $x [expr {[dict get [lindex $row_tracks 0] diode] - 0.19}] [expr {$mirror_y + 0.19}] metal3
}
track $mirror_y [tcl::mathfunc::min {*}$gate_xs] [tcl::mathfunc::max {*}$gate_xs]
# kick capacitor: its bottom plate on the stage1 spine, its top plate out
# west on metal4 to GOOD
set kick_y [expr {$mirror_y + 2.2}]
box [on_grid [expr {$middle_x - $cap_width / 2.0}]]um [on_grid [expr {$kick_y - 0.95}]]um \
    [on_grid [expr {$middle_x - $cap_width / 2.0}]]um [on_grid [expr {$kick_y - 0.95}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 kick w $cap_side l $cap_side \
    wmin $cap_side lmin $cap_side nx 1 ny 1
lassign [placed_box] left bottom right top
if {abs($left - ($middle_x - $cap_width / 2.0)) > 0.01 || abs($top - $bottom - 1.9) > 0.01} {
    error "the kick capacitor spans $left $bottom $right $top"
}
paint_box metal4 [dict get $trunk_x GOOD] [expr {$kick_y - 0.2}] [expr {$middle_x - 0.73}] [expr {$kick_y + 0.2}]
dict lappend trunk_ends stage1 $kick_y

# the p-tap ring, on VSS through a track to its trunk
lassign $mirror_ring left bottom right top
tap_ring p [expr {$middle_x + $left}] $bottom [expr {$middle_x + $right}] $top
via_metal1_metal2 [expr {$middle_x + $right}] $mirror_y
track $mirror_y [expr {$middle_x + $right}] [dict get $trunk_x VSS]
via_metal2_metal4 [dict get $trunk_x VSS] $mirror_y
dict lappend trunk_ends VSS $mirror_y

# rows
set height [draw_rows [list $nmos_row] {at reset_stage1} [expr {$middle_x + $gap / 2.0}] [expr {$top + 1.2}]]
set height [draw_rows [list $pmos_row] {at reset_stage2} [expr {$middle_x + $stage2_spine + $column}] [expr {$height + 1.2}]]
set comparator_height [expr {$height + 0.8}]

# trunks: the through nets from edge to edge, the inputs from the inner edge
foreach net [concat $west_bay $east_bay bad] {
    lassign [trunk_span $net] low high
    if {$net in {ENABLE_BAR ENABLE GOOD PB VSS VIN}} {
        set low 0
        set high $comparator_height
    } elseif {$net in {PLUS MINUS}} {
        set low 0
    }
    paint_trunk [dict get $trunk_x $net] $low $high
}
foreach net $spines {
    set heights [dict get $trunk_ends $net]
    paint_trunk [dict get $trunk_x $net] [expr {[tcl::mathfunc::min {*}$heights] - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$heights] + 0.19}] metal3
}
select top cell
lassign [selected_box] comparator_x0 comparator_y0 comparator_x1 comparator_y1
if {abs($comparator_y0) > 0.001 || abs($comparator_y1 - $comparator_height) > 0.001} {
    error "the comparator spans $comparator_y0 to $comparator_y1, not 0 to $comparator_height"
}
set comparator_trunks $trunk_x

# ------------------------------------------------------------------------------
# block
# From the south: the tap ring under the VSS strap, the VIN strap, the logic
# rows, the overvoltage comparator upside down, the middle gap, the
# undervoltage comparator, the VIN strap, and the VSS strap over the ring.
load ldo_pg -force

set ring_margin 0.4     ;# tap ring's centre line from the edge
set strap_width 2.0
set west_margin 2.4     ;# the ring, then the uv_good trunk
set east_margin 1.6     ;# the last trunk, then the ring
set middle_gap 6.0

# x: comparators' bays in block coordinates, the logic's pins east of them
set offset_x [expr {$west_margin + 0.8 - $comparator_x0}]
foreach net [dict keys $comparator_trunks] {
    dict set block_x $net [expr {[dict get $comparator_trunks $net] + $offset_x}]
}
set uv_good_x [expr {[dict get $block_x ENABLE_BAR] - $trunk_pitch}]
set position 1
foreach net {pg_bar PG EN_AMP BIAS_OK RELEASE} {
    dict set logic_x $net [expr {[dict get $block_x VIN] + $position * $trunk_pitch}]
    incr position
}
set block_width [expr {[dict get $logic_x RELEASE] + $east_margin}]

# logic rows
# NAND2 and inverter for the enable, NAND4 and inverter for PG, from the
# west bay's trunks; pg_bar and the pins' trunks stand east of the supplies.
# Over them the start-up blanking: RELEASE's inverter, the settle ramp's
# reset, source and switch, its Schmitt trigger and the NAND2 of RELEASE and
# settled_bar, on trunks east of the rows.
set logic_rows {
    {VSS {
        {enable_bar_n2 n 0.42 0.15 VSS BIAS_OK enable_stack}
        {enable_bar_n1 n 0.42 0.15 enable_stack EN_AMP enable_bar}
        {enable_n n 0.42 0.15 VSS enable_bar enable}
        {pg_bar_n4 n 0.42 0.15 VSS blank_bar pg_stack3}
        {pg_bar_n3 n 0.42 0.15 pg_stack3 enable pg_stack2}
        {pg_bar_n2 n 0.42 0.15 pg_stack2 ov_good pg_stack1}
        {pg_bar_n1 n 0.42 0.15 pg_stack1 uv_good pg_bar}
        {pg_n n 0.42 0.25 VSS pg_bar PG}
    }}
    {VIN {
        {enable_bar_p1 p 0.42 0.15 VIN EN_AMP enable_bar}
        {enable_bar_p2 p 0.42 0.15 VIN BIAS_OK enable_bar}
        {enable_p p 0.42 0.15 VIN enable_bar enable}
        {pg_bar_p4 p 0.42 0.15 VIN blank_bar pg_bar}
        {pg_bar_p3 p 0.42 0.15 VIN enable pg_bar}
        {pg_bar_p2 p 0.42 0.15 VIN ov_good pg_bar}
        {pg_bar_p1 p 0.42 0.15 VIN uv_good pg_bar}
        {pg_p p 0.84 0.25 VIN pg_bar PG}
    }}
    {VSS {
        {release_bar_n n 0.42 0.15 VSS RELEASE release_bar}
        {settle_reset n 0.42 0.5 VSS release_bar settle}
        {settled_n1 n 0.42 0.5 VSS settle settled_n_stack}
        {settled_n2 n 0.42 0.5 settled_n_stack settle settled_bar}
        {settled_n_feedback n 0.42 0.15 VIN settled_bar settled_n_stack}
        {blank_bar_n2 n 0.42 0.15 VSS settled_bar blank_stack}
        {blank_bar_n1 n 0.42 0.15 blank_stack RELEASE blank_bar}
    }}
    {VIN {
        {release_bar_p p 0.42 0.15 VIN RELEASE release_bar}
        {settle_source p 1 16 VIN PB settle_supply}
        {settle_switch p 0.42 0.5 settle_supply release_bar settle}
        {settled_p1 p 0.42 0.5 VIN settle settled_p_stack}
        {settled_p2 p 0.42 0.5 settled_p_stack settle settled_bar}
        {settled_p_feedback p 0.42 0.15 VSS settled_bar settled_p_stack}
        {blank_bar_p1 p 0.42 0.15 VIN RELEASE blank_bar}
        {blank_bar_p2 p 0.42 0.15 VIN settled_bar blank_bar}
    }}
}
set logic_left [expr {[dict get $block_x GOOD] + 1.4}]
set trunk_x [dict merge $logic_x [dict create enable_bar [dict get $block_x ENABLE_BAR] \
    enable [dict get $block_x ENABLE] ov_good [dict get $block_x GOOD] uv_good $uv_good_x \
    VIN [dict get $block_x VIN] VSS [dict get $block_x VSS] PB [dict get $block_x PB]]]
# the blanking's own trunks, east of its widest row
set rows_right 0
foreach row $logic_rows {
    set rows_right [expr {max($rows_right, [lindex [row_plan $row left $logic_left] 2])}]
}
set position 0
foreach net {settle release_bar settled_bar blank_bar} {
    dict set trunk_x $net [expr {$rows_right + 1.6 + $position * $trunk_pitch}]
    incr position
}
set trunk_ends {}
set south_vss [expr {$ring_margin - 0.2 + $strap_width / 2.0}]
set south_vin [expr {$south_vss + $strap_width / 2.0 + 0.6 + $strap_width / 2.0}]
# the pins' jogs run east under the logic rows
set pin_y [dict create PG [expr {$south_vin + $strap_width / 2.0 + 1.0}]]
dict set pin_y EN_AMP [expr {[dict get $pin_y PG] + 0.8}]
dict set pin_y BIAS_OK [expr {[dict get $pin_y PG] + 1.6}]
dict set pin_y RELEASE [expr {[dict get $pin_y PG] + 2.4}]
set logic_bottom [expr {[dict get $pin_y RELEASE] + 1.4}]
set logic_top [draw_rows $logic_rows left $logic_left $logic_bottom]
if {[dict get $trunk_x blank_bar] > [dict get $block_x tail] - 1.4} {
    error "the logic rows reach the comparators' east bay"
}
# the settle capacitor east of the third row, under the fourth row's
# channel, where only metal2 runs: its top plate north and east on metal4 to
# the settle trunk, its bottom plate down beside its contact strip onto the
# third row's VSS strap
set settle_cap {36.0 24.6}
set settle_side 5.6
lassign $settle_cap cap_x cap_y
box [on_grid $cap_x]um [on_grid $cap_y]um [on_grid $cap_x]um [on_grid $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Csettle w $settle_side l $settle_side nx 1 ny 1
lassign [placed_box] left bottom right top
if {abs($left - $cap_x) > 0.01 || abs($bottom - $cap_y) > 0.01} {
    error "Csettle stands at $left $bottom, not $cap_x $cap_y"
}
set exit_y [expr {$cap_y + $settle_side + 1.0}]
paint_box metal4 [expr {$cap_x + 0.6}] [expr {$cap_y + $settle_side - 0.8}] [expr {$cap_x + 1.0}] [expr {$exit_y + 0.2}]
paint_box metal4 [expr {$cap_x + 0.6}] [expr {$exit_y - 0.2}] [dict get $trunk_x settle] [expr {$exit_y + 0.2}]
dict lappend trunk_ends settle $exit_y
set strip_x [expr {$cap_x + $settle_side + 1.6}]
set strap_y [lindex $last_rows 2 2]
via_metal1_metal3 $strip_x $strap_y

# comparators
# The lower one upside down, its inner edge at the gap.
set lower_y [expr {$logic_top + 1.2}]
set middle [expr {$lower_y + $comparator_height + $middle_gap / 2.0}]
set upper_y [expr {$middle + $middle_gap / 2.0}]
box [on_grid [expr {$offset_x + $comparator_x0}]]um [on_grid $lower_y]um \
    [on_grid [expr {$offset_x + $comparator_x0}]]um [on_grid $lower_y]um
getcell ldo_pg_comparator v
identify overvoltage
box [on_grid [expr {$offset_x + $comparator_x0}]]um [on_grid $upper_y]um \
    [on_grid [expr {$offset_x + $comparator_x0}]]um [on_grid $upper_y]um
getcell ldo_pg_comparator
identify undervoltage
set lower_inner [expr {$lower_y + $comparator_height}]
set upper_outer [expr {$upper_y + $comparator_height}]

# middle gap
# The through nets cross it. From the top, on metal3 to the east edge: PB
# from its trunk, UV from the upper PLUS, VREF from the upper MINUS and the
# lower PLUS, OV from the lower MINUS; NB, which no device uses, on a stub.
foreach net {ENABLE_BAR ENABLE PB VSS VIN} {
    paint_trunk [dict get $block_x $net] $lower_inner $upper_y
}
proc jog {left right y} {
    paint_box metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
set plus_x [dict get $block_x PLUS]
set minus_x [dict get $block_x MINUS]
set pb_x [dict get $block_x PB]
set pins [dict create PB [expr {$middle + 2.0}] UV [expr {$middle + 1.0}] VREF $middle \
    OV [expr {$middle - 1.0}] NB [expr {$middle - 2.0}]]
paint_trunk $plus_x [expr {[dict get $pins UV] - 0.25}] $upper_y
paint_trunk $minus_x [expr {$middle - 0.25}] $upper_y
paint_trunk $plus_x $lower_inner [expr {$middle + 0.25}]
paint_trunk $minus_x $lower_inner [expr {[dict get $pins OV] + 0.25}]
foreach {net x} [list PB $pb_x UV $plus_x VREF $minus_x OV $minus_x] {
    via_metal3_metal4 $x [dict get $pins $net]
    jog [expr {$x - 0.25}] $block_width [dict get $pins $net]
}
via_metal3_metal4 $plus_x $middle
jog [expr {$block_width - 1.0}] $block_width [dict get $pins NB]
# uv_good: the upper GOOD down to its trunk west of the bays
set good_x [dict get $block_x GOOD]
paint_trunk $good_x [expr {$middle - 0.25}] $upper_y
jog [expr {$uv_good_x - 0.25}] [expr {$good_x + 0.25}] $middle
via_metal3_metal4 $good_x $middle
via_metal3_metal4 $uv_good_x $middle
dict lappend trunk_ends uv_good $middle

# straps and ring
set block_height [expr {$upper_outer + 1.6 + 2 * $strap_width + 0.6 + $ring_margin - 0.2}]
set north_vin [expr {$upper_outer + 1.6 + $strap_width / 2.0}]
set north_vss [expr {$north_vin + $strap_width + 0.6}]
foreach y [list $south_vss $south_vin $north_vin $north_vss] {
    paint_box metal3 0 [expr {$y - $strap_width / 2.0}] $block_width [expr {$y + $strap_width / 2.0}]
}
# p-tap ring on the edge, in metal1 under the VSS straps
set ring_left $ring_margin
set ring_right [expr {$block_width - $ring_margin}]
set ring_bottom $ring_margin
set ring_top [expr {$block_height - $ring_margin}]
tap_ring p $ring_left $ring_bottom $ring_right $ring_top
for {set x [expr {$ring_left + 2.0}]} {$x < $ring_right - 1.0} {set x [expr {$x + 4.0}]} {
    foreach y [list $ring_bottom $ring_top] {
        square via1 $x $y 0.13
        square metal2 $x $y 0.19
        square via2 $x $y 0.14
    }
}

# supplies: the comparators' trunks run on to both pairs of straps
foreach {net low high} [list VSS $south_vss $north_vss VIN $south_vin $north_vin] {
    set x [dict get $block_x $net]
    paint_trunk $x [expr {$low - 0.25}] $lower_y
    paint_trunk $x $upper_outer [expr {$high + 0.25}]
    via_metal3_metal4 $x $low
    via_metal3_metal4 $x $high
}

# logic trunks: to the comparators' outer edge, or down to the pins' jogs
foreach net {enable_bar enable ov_good} {
    lassign [trunk_span $net] low high
    paint_trunk [dict get $trunk_x $net] $low $lower_y
}
foreach net {uv_good pg_bar release_bar settle settled_bar blank_bar} {
    lassign [trunk_span $net] low high
    paint_trunk [dict get $trunk_x $net] $low $high
}
# PB down from the lower comparator's outer edge to the settle source's track
lassign [trunk_span PB] low high
paint_trunk [dict get $trunk_x PB] $low $lower_y
dict for {net y} $pin_y {
    lassign [trunk_span $net] low high
    set x [dict get $trunk_x $net]
    paint_trunk $x [expr {$y - 0.25}] $high
    via_metal3_metal4 $x $y
    jog [expr {$x - 0.25}] $block_width $y
}

# ports: on the east edge, VIN on the north strap and VSS on the south one
proc pin {net layer left bottom right top} {
    box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
    label $net center $layer
    port make
}
foreach {net y} [concat $pins $pin_y] {
    pin $net metal3 [expr {$block_width - 0.5}] [expr {$y - 0.2}] $block_width [expr {$y + 0.2}]
}
pin VIN metal3 0 [expr {$north_vin - $strap_width / 2.0}] $block_width [expr {$north_vin + $strap_width / 2.0}]
pin VSS metal3 0 [expr {$south_vss - $strap_width / 2.0}] $block_width [expr {$south_vss + $strap_width / 2.0}]

# port class and use, for the LEF
foreach {net class use} {
    VIN inout power  VSS inout ground  UV input analog  OV input analog
    VREF input analog  NB input analog  PB input analog  EN_AMP input signal
    BIAS_OK input signal  RELEASE input signal  PG output signal
} {
    port $net class $class
    port $net use $use
}

# every cell, so that ldo_pg.mag reopens with its devices
select top cell
lassign [selected_box] x0 y0 x1 y1
puts [format "ldo_pg: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
writeall force
gds write ldo_pg.gds
lef write ldo_pg.lef -hide
quit -noprompt
