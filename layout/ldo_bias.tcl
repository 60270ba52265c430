# ------------------------------------------------------------------------------
# ldo_bias.tcl  the bias cell from the kit's device generators
# ------------------------------------------------------------------------------
# Run in build/layout/ldo_bias by make layout; saves every cell, and writes
# ldo_bias.gds and ldo_bias.lef.
# Two rows face a bay of metal3 trunks: the NMOS groups, the reference
# capacitor and the NB-side resistors to the south; the PMOS groups and the
# PB loop's resistors and Miller capacitor to the north. Each group is one
# generated stack in its own guard ring; matched units share a stack, in
# common centroid with a dummy at each end; small groups and the MIMs stand
# in columns that share their channels. A terminal leaves its stack
# sideways on metal1 to a vertical track in the channel beside it: metal2 in
# the south row, metal4 in the north, so that the rows' tracks never cross in
# the bay. A net on both sides of a channel takes one track there; a net on
# more than one track, or a port, gets a trunk in the bay. VSS runs along the
# south edge and VIN along the north on metal3, over a p-tap ring round the
# cell; IBIAS and EN_BIAS leave west, NB, PB and BIAS_OK east.

# units
set scale 200.0
proc on_grid {value} {
    return [format %.3f [expr {round($value * $::scale) / $::scale}]]
}
set dry 0
proc paint_box {layer left bottom right top} {
    if {$::dry} return
    box [on_grid [expr {min($left, $right)}]]um [on_grid [expr {min($bottom, $top)}]]um \
        [on_grid [expr {max($left, $right)}]]um [on_grid [expr {max($bottom, $top)}]]um
    paint $layer
}
proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc hbar {layer from to y half} {
    paint_box $layer $from [expr {$y - $half}] $to [expr {$y + $half}]
}
proc vbar {layer x from to half} {
    paint_box $layer [expr {$x - $half}] $from [expr {$x + $half}] $to
}
proc placed_box {} {
    return [lmap value [box values] {expr {$value / $::scale}}]
}

# vias
proc via1 {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.19
}
proc via2 {x y} {
    square metal2 $x $y 0.19
    square via2 $x $y 0.14
    square metal3 $x $y 0.19
}
proc via3 {x y} {
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.25
}

# elements, west to east
# A stack is: mos NAME KIND W L and its units from the bottom, each
# {instance left-net gate-net right-net} or "dummy" (all on the body); a
# resistor: res NAME FOLDS FOLD-LENGTH left-net right-net, drawn as the
# generator's snake; a MIM: cap NAME SIDE bottom-net top-net and the side of
# its bottom plate's contact (west unless "east"); a column: elements stacked
# from the bay side, with the channels beside it in common. Folds are sized
# so that the extracted length is the schematic's: 6 x 18.59 um gives
# 108.0 um, 20 x 20.09 um gives 400.1 um.
set generators {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
                p sky130_fd_pr__pfet_01v8}

# South: the follower, the switches and the reference capacitor in a column
# at the IBIAS pin, the NB group (reference, follower bias, PB sinks and
# sense sinks about the follower bias), the flag logic beside the sense
# sinks, the NB isolation, the PB pull-down mirror about its diode, and the
# sense resistor.
set south {
    {column
        {mos follower nl 2 0.5 {
            {XMfollower VIN IBIAS nb_core}}}
        {mos off_n n 1 0.5 {
            {XMoff_ibias VSS disable IBIAS}
            {XMoff_nb_core VSS disable nb_core}
            {XMoff_nb VSS disable NB}}}
        {cap XCreference 6.5 VSS IBIAS}}
    {mos nb_units n 1 4 {
        dummy
        {XMsense_sink_a sense_tail NB sense}
        {XMpb_sink_a VSS nb_core pb_drain}
        {XMreference_a VSS nb_core IBIAS}
        {XMsense_sink_b sense_tail NB sense}
        {XMfollower_bias VSS nb_core nb_core}
        {XMsense_sink_c sense_tail NB sense}
        {XMreference_b VSS nb_core IBIAS}
        {XMpb_sink_b VSS nb_core pb_drain}
        {XMsense_sink_d sense_tail NB sense}
        dummy}}
    {column
        {mos logic_n n 0.5 0.5 {
            {XMdisable_n VSS EN_BIAS disable}
            {XMflag_out_n VSS flag_inverted BIAS_OK}}}
        {mos flag_na n 0.42 0.5 {
            {XMoff_sense VSS disable sense}
            {XMflag_nand_na flag_stack EN_BIAS flag_inverted}}}
        {mos flag_nb n 0.42 1 {
            {XMflag_nand_nb VSS sense flag_stack}}}}
    {res XRnb 6 18.59 nb_core NB}
    {mos pb_pull n 1 0.5 {
        dummy
        {XMpb_pull_a VSS pb_drive pb_core}
        {XMpb_pull_b VSS pb_drive pb_core}
        {XMpb_mirror_in VSS pb_drive pb_drive}
        {XMpb_pull_c VSS pb_drive pb_core}
        {XMpb_pull_d VSS pb_drive pb_core}
        dummy}}
    {res XRsense 20 20.09 sense_tail VSS}
}

# North: the error stage and the switches, the PB group (references about
# the pull-up and sense source), the flag logic beside the sense source with
# the Miller capacitor beyond it, its bottom plate facing the zero resistor,
# then the PB isolation.
set north {
    {column
        {mos error p 1 1 {
            {XMpb_error VIN pb_drain pb_drive}}}
        {mos off_p p 1 0.5 {
            {XMoff_pb_drain VIN EN_BIAS pb_drain}
            {XMoff_pb_core VIN EN_BIAS pb_core}
            {XMoff_pb VIN EN_BIAS PB}}}}
    {mos pb_units p 2 4 {
        dummy
        {XMpb_reference_a VIN pb_core pb_drain}
        {XMpb_pull_up VIN pb_core pb_core}
        {XMsense_source VIN PB sense}
        {XMpb_reference_b VIN pb_core pb_drain}
        dummy}}
    {column
        {mos logic_p p 1 0.5 {
            {XMdisable_p VIN EN_BIAS disable}
            {XMflag_out_p VIN flag_inverted BIAS_OK}}}
        {mos nand_p p 0.42 0.5 {
            {XMflag_nand_pa VIN EN_BIAS flag_inverted}
            {XMflag_nand_pb VIN sense flag_inverted}}}
        {cap XCpb_miller 9 pb_zero pb_core east}}
    {res XRpb_zero 20 20.09 pb_zero pb_drain}
    {res XRpb 6 18.59 pb_core PB}
}

set west_ports {IBIAS EN_BIAS}
set east_ports {NB PB BIAS_OK}

# spacing
set pitch {south 0.56 north 0.8}   ;# metal2 tracks; metal4 tracks with via stacks
set margin 0.585                    ;# first track beyond a ring's centre line
set cap_margin 1.6                  ;# east of a MIM: its metal3 keeps 1.34 from capm
set min_gap 1.9                     ;# ring to ring, n-wells included
set lane_pitch 0.8
set edge 1.4                        ;# cell edge to the outermost track
set rail 1.4                        ;# metal3 rails along the south and north edges

# element sizes
# Half width and half height about the centre, which is the generated cell's
# (the MIM's is its metal3 plate).
proc element_size {element} {
    set kind [lindex $element 0]
    if {$kind eq "mos"} {
        lassign $element kind name type width length units
        set step [expr {$width + ($type eq "p" ? 0.825 : 0.78)}]
        set half [expr {ceil(([llength $units] * $step + 0.48) / 2.0 * $::scale - 1e-6) / $::scale}]
        return [list [expr {$length / 2.0 + 0.715}] $half]
    } elseif {$kind eq "res"} {
        lassign $element kind name folds fold
        return [list [expr {($folds - 1) * 0.415 + 0.74}] [expr {$fold / 2.0 + 0.565}]]
    } elseif {$kind eq "cap"} {
        set side [lindex $element 2]
        return [list [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]]
    } else {
        set half_width 0
        set height [expr {-$::min_gap}]
        foreach part [lrange $element 1 end] {
            lassign [element_size $part] part_width part_height
            set half_width [expr {max($half_width, $part_width)}]
            set height [expr {$height + 2 * $part_height + $::min_gap}]
        }
        return [list $half_width [expr {$height / 2.0}]]
    }
}

# A column's elements, each with its centre, stacked from the bay side:
# downward in the south row (body VSS), upward in the north.
proc column_parts {element body cx cy} {
    set half_height [lindex [element_size $element] 1]
    set sign [expr {$body eq "VSS" ? -1 : 1}]
    set edge [expr {$cy - $sign * $half_height}]
    set parts {}
    foreach part [lrange $element 1 end] {
        set part_height [lindex [element_size $part] 1]
        lappend parts [list $part $cx [expr {$edge + $sign * $part_height}]]
        set edge [expr {$edge + $sign * (2 * $part_height + $::min_gap)}]
    }
    return $parts
}

# terminals
# Each: net y from kind. A metal1 jog runs from x = from (inside the pad) to
# the net's track; a MIM's plates leave on metal3 (bottom, in the south) or
# metal4.
proc terminals {element body cx cy} {
    lassign [element_size $element] half_width half_height
    set left {}
    set right {}
    set kind [lindex $element 0]
    if {$kind eq "column"} {
        foreach part [column_parts $element $body $cx $cy] {
            lassign $part part part_x part_y
            lassign [terminals $part $body $part_x $part_y] part_left part_right
            lappend left {*}$part_left
            lappend right {*}$part_right
        }
    } elseif {$kind eq "mos"} {
        lassign $element kind name type width length units
        set step [expr {$width + ($type eq "p" ? 0.825 : 0.78)}]
        set gate_offset [expr {$width / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
        set pad [expr {$length / 2.0 + 0.145}]
        set strip_end [expr {$length / 2.0 - 0.1}]
        set y [expr {$cy - $half_height + $width / 2.0 + 0.475}]
        foreach unit $units {
            set gate_y [expr {$y + $gate_offset}]
            if {$unit eq "dummy"} {
                # both diffusions joined to the gate strip
                paint_box metal1 [expr {$cx - $length / 2.0 - 0.26}] $y [expr {$cx - $strip_end}] [expr {$gate_y + 0.115}]
                paint_box metal1 [expr {$cx + $strip_end}] $y [expr {$cx + $length / 2.0 + 0.26}] [expr {$gate_y + 0.115}]
                lappend left [list $body $gate_y [expr {$cx - $strip_end}] m1]
            } else {
                lassign $unit instance left_net gate_net right_net
                lappend left [list $left_net $y [expr {$cx - $pad}] m1] \
                    [list $gate_net $gate_y [expr {$cx - $strip_end}] m1]
                lappend right [list $right_net $y [expr {$cx + $pad}] m1]
            }
            set y [expr {$y + $step}]
        }
        lappend left [list $body [expr {$cy - $half_height}] [expr {$cx - $half_width + 0.1}] m1]
    } elseif {$kind eq "res"} {
        lassign $element kind name folds fold left_net right_net
        set y [expr {$cy - $half_height + 1.645}]
        set x_left [expr {$cx - ($folds - 1) * 0.415}]
        set x_right [expr {$cx + ($folds - 1) * 0.415}]
        foreach x [list $x_left $x_right] {
            paint_box viali [expr {$x - 0.085}] [expr {$y - 0.9}] [expr {$x + 0.085}] [expr {$y + 0.9}]
            paint_box metal1 [expr {$x - 0.145}] [expr {$y - 0.96}] [expr {$x + 0.145}] [expr {$y + 0.96}]
        }
        lappend left [list $left_net $y $x_left m1] \
            [list VSS [expr {$cy - $half_height}] [expr {$cx - $half_width + 0.1}] m1]
        lappend right [list $right_net $y $x_right m1]
    } elseif {$kind eq "cap"} {
        lassign $element kind name side bottom_net top_net bottom_side
        if {$bottom_side eq "east"} {
            lappend left [list $top_net $cy [expr {$cx - $side / 2.0}] top]
            lappend right [list $bottom_net $cy [expr {$cx + $side / 2.0 + 0.67}] bottom]
        } else {
            lappend left [list $bottom_net $cy [expr {$cx - $side / 2.0 - 0.67}] bottom]
            lappend right [list $top_net $cy [expr {$cx + $side / 2.0}] top]
        }
    }
    return [list $left $right]
}

# the net that both sides of a channel share, if any; the shared track lies
# beyond the east element's own, so a MIM plate, whose jog is metal4 like the
# north row's tracks, takes a track of its own there
proc shared_net {right_terminals left_terminals} {
    set east {}
    foreach terminal $left_terminals {
        if {[lindex $terminal 3] eq "m1"} { lappend east [lindex $terminal 0] }
    }
    foreach terminal $right_terminals {
        if {[lindex $terminal 0] in $east} { return [lindex $terminal 0] }
    }
    return ""
}
proc side_nets {terminals} {
    set nets {}
    foreach terminal $terminals {
        if {[lindex $terminal 0] ni $nets} { lappend nets [lindex $terminal 0] }
    }
    return $nets
}

# net classes
# Nets that switch rail to rail keep a free track from the analog ones in a
# channel, and lie in the bay beyond a VSS lane from them: the sense node
# next to pb_drain, one lane apart, took the extracted PB line 0.6 us longer
# to settle.
set switching {sense BIAS_OK EN_BIAS disable flag_inverted flag_stack}
proc net_class {net} {
    if {$net in {VSS VIN}} { return quiet }
    if {$net in $::switching} { return switching }
    return analog
}
proc spaced {class other} {
    return [expr {[lsort [list $class $other]] eq {analog switching}}]
}
# nearest the element first: analog, quiet, switching
proc by_class {nets} {
    set ordered {}
    foreach class {analog quiet switching} {
        foreach net $nets {
            if {[net_class $net] eq $class} { lappend ordered $net }
        }
    }
    return $ordered
}

# row plan
# For each element: its centre x and its tracks west and east (dicts of net
# and x). A channel holds the west element's east tracks, the track of the
# net that both sides share, then the east element's west tracks. Returns
# also the row's east end.
proc plan_row {row elements} {
    global margin cap_margin min_gap edge
    set step [dict get $::pitch $row]
    set body [expr {$row eq "south" ? "VSS" : "VIN"}]
    set ::dry 1
    set sides [lmap element $elements {terminals $element $body 0 0}]
    set ::dry 0
    set count [llength $elements]
    set shared {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lappend shared [shared_net [lindex $sides $index 1] [lindex $sides [expr {$index + 1}] 0]]
    }
    lappend shared ""
    set placed {}
    set x $edge             ;# the next track's place
    set previous ""         ;# the class of the track west of it
    set last_ring ""
    set shared_west ""
    for {set index 0} {$index < $count} {incr index} {
        set element [lindex $elements $index]
        set half_width [lindex [element_size $element] 0]
        lassign [lindex $sides $index] left right
        set shared_east [lindex $shared $index]
        set west_nets [by_class [lsearch -all -inline -not -exact [side_nets $left] $shared_west]]
        set east_nets [by_class [lsearch -all -inline -not -exact [side_nets $right] $shared_east]]
        if {$shared_east ne ""} { lappend east_nets $shared_east }
        set west {}
        if {$shared_west ne ""} { dict set west $shared_west $shared_x }
        foreach net [lreverse $west_nets] {
            set class [net_class $net]
            if {$previous ne "" && [spaced $previous $class]} { set x [expr {$x + $step}] }
            dict set west $net $x
            set previous $class
            set x [expr {$x + $step}]
        }
        set centre [expr {$x - $step + $margin + $half_width}]
        if {$last_ring ne ""} {
            set centre [expr {max($centre, $last_ring + $min_gap + $half_width)}]
        }
        set last_ring [expr {$centre + $half_width}]
        set has_cap [expr {[lindex $element 0] eq "column" && [lsearch -index 0 [lrange $element 1 end] cap] >= 0}]
        set x [expr {$last_ring + ($has_cap ? $cap_margin : $margin)}]
        set previous ""
        set east {}
        foreach net $east_nets {
            set class [net_class $net]
            if {$previous ne "" && [spaced $previous $class]} { set x [expr {$x + $step}] }
            dict set east $net $x
            set previous $class
            set x [expr {$x + $step}]
        }
        if {$shared_east ne ""} { set shared_x [dict get $east $shared_east] }
        set shared_west $shared_east
        lappend placed [list $centre $west $east]
    }
    return [list $placed [expr {max($x - $step, $last_ring) + $edge}]]
}

# one element from its generator, centred at cx cy
proc draw {element cx cy} {
    lassign [element_size $element] half_width half_height
    set kind [lindex $element 0]
    set name [lindex $element 1]
    box [on_grid [expr {$cx - $half_width}]]um [on_grid [expr {$cy - $half_height}]]um \
        [on_grid [expr {$cx - $half_width}]]um [on_grid [expr {$cy - $half_height}]]um
    if {$kind eq "mos"} {
        lassign $element kind name type width length units
        magic::gencell sky130::[dict get $::generators $type] $name w $width l $length \
            nf 1 m [llength $units] guard 1 topc 1 botc 0 viagb 100
    } elseif {$kind eq "res"} {
        lassign $element kind name folds fold
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $fold nx $folds \
            snake 1 viagb 100
    } else {
        lassign $element kind name side bottom_net top_net bottom_side
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1
        if {$bottom_side ne "east"} {
            select cell $name
            sideways
            select clear
        }
    }
    lassign [placed_box] outer_left outer_bottom outer_right outer_top
    set drawn_x [expr {($outer_left + $outer_right) / 2.0}]
    set drawn_y [expr {($outer_bottom + $outer_top) / 2.0}]
    if {abs($drawn_x - $cx) > 0.006 || abs($drawn_y - $cy) > 0.006} {
        error "$name is centred at $drawn_x $drawn_y, not $cx $cy"
    }
}

load ldo_bias -force
box 0 0 0 0

lassign [plan_row south $south] south_plan south_end
lassign [plan_row north $north] north_plan north_end

set cell_width [expr {max($south_end, $north_end)}]

# heights
proc row_height {elements} {
    set height 0
    foreach element $elements {
        set height [expr {max($height, 2 * [lindex [element_size $element] 1])}]
    }
    return $height
}
set south_height [row_height $south]
set north_height [row_height $north]
set south_bottom [expr {$rail + 1.8}]
set south_top [expr {$south_bottom + $south_height}]

# trunks
# Which tracks reach the bay: every track of a net on more than one track or
# a port; of VSS and VIN, every track in the other row and the one nearest
# to them in their own.
set track_list {}
foreach row {south north} {
    foreach entry [set ${row}_plan] {
        lassign $entry centre west east
        foreach {net x} [concat $west $east] {
            if {[list $row $net $x] ni $track_list} { lappend track_list [list $row $net $x] }
        }
    }
}
set net_tracks {}
foreach track $track_list {
    dict lappend net_tracks [lindex $track 1] $track
}
set reach {}
dict for {net tracks} $net_tracks {
    if {$net eq "VSS" || $net eq "VIN"} {
        set own [expr {$net eq "VSS" ? "south" : "north"}]
        set others [lsearch -all -inline -not -index 0 $tracks $own]
        if {[llength $others] == 0 && $net eq "VIN"} continue
        set mean [expr {$cell_width / 2.0}]
        if {[llength $others] > 0} {
            set mean 0
            foreach track $others { set mean [expr {$mean + [lindex $track 2]}] }
            set mean [expr {$mean / [llength $others]}]
        }
        set best ""
        foreach track [lsearch -all -inline -index 0 $tracks $own] {
            if {$best eq "" || abs([lindex $track 2] - $mean) < abs([lindex $best 2] - $mean)} {
                set best $track
            }
        }
        dict set reach $net [concat $others [list $best]]
    } elseif {[llength $tracks] > 1 || $net in $west_ports || $net in $east_ports} {
        dict set reach $net $tracks
    }
}

# lanes
# From the south: the analog nets, those lying most in the south row
# lowest; a VSS lane across the cell; VIN and the switching nets. Each group
# in the fewest lanes, packed by span.
set spans {}
dict for {net tracks} $reach {
    set xs [lmap track $tracks {lindex $track 2}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$net in $west_ports} { set low 0 }
    if {$net eq "VSS" || $net in $east_ports} { set high $cell_width }
    if {$net eq "VSS"} { set low 0 }
    set northward 0.0
    foreach track $tracks {
        if {[lindex $track 0] eq "north"} { set northward [expr {$northward + 1}] }
    }
    lappend spans [list $net $low $high [expr {$northward / [llength $tracks]}]]
}
proc pack {spans} {
    set lane_ends {}
    set lanes {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set index 0
        while {$index < [llength $lane_ends] && [lindex $lane_ends $index] > $low - 1.2} { incr index }
        if {$index == [llength $lane_ends]} {
            lappend lane_ends $high
            lappend lanes [list $span]
        } else {
            lset lane_ends $index $high
            lset lanes $index [concat [lindex $lanes $index] [list $span]]
        }
    }
    set weighted {}
    foreach lane $lanes {
        set weight 0.0
        foreach span $lane { set weight [expr {$weight + [lindex $span 3]}] }
        lappend weighted [list [expr {$weight / [llength $lane]}] $lane]
    }
    return [lmap lane [lsort -real -index 0 $weighted] {lindex $lane 1}]
}
set analog_spans {}
set other_spans {}
foreach span $spans {
    set class [net_class [lindex $span 0]]
    if {$class eq "analog"} {
        lappend analog_spans $span
    } elseif {[lindex $span 0] ne "VSS"} {
        lappend other_spans $span
    }
}
set lanes [concat [pack $analog_spans] [list [lsearch -all -inline -index 0 $spans VSS]] [pack $other_spans]]
set lane_y {}
set y [expr {$south_top + 1.4}]
foreach lane $lanes {
    foreach span $lane {
        lassign $span net low high
        dict set lane_y $net $y
        hbar metal3 [expr {max(0, $low - 0.25)}] [expr {min($cell_width, $high + 0.25)}] $y 0.2
    }
    set y [expr {$y + $lane_pitch}]
}
set north_bottom [expr {$y - $lane_pitch + 1.4}]
set north_top [expr {$north_bottom + $north_height}]
set cell_height [expr {$north_top + 1.8 + $rail}]
set south_rail [expr {$rail / 2.0}]
set north_rail [expr {$cell_height - $rail / 2.0}]
# ports at the cell's edges
foreach net [concat $west_ports $east_ports] {
    set y [dict get $lane_y $net]
    if {$net in $west_ports} {
        hbar metal3 0 1.0 $y 0.2
    } else {
        hbar metal3 [expr {$cell_width - 1.0}] $cell_width $y 0.2
    }
}

# rows
set vss_tracks {}
foreach row {south north} {
    set elements [set $row]
    set plan [set ${row}_plan]
    set body [expr {$row eq "south" ? "VSS" : "VIN"}]
    set jogs {}
    foreach element $elements entry $plan {
        lassign $entry centre west east
        lassign [element_size $element] half_width half_height
        set kind [lindex $element 0]
        # the bay side: south tops and north bottoms in line
        if {$row eq "south"} {
            set cy [expr {$south_top - $half_height}]
        } else {
            set cy [expr {$north_bottom + $half_height}]
        }
        set parts [list [list $element $centre $cy]]
        if {$kind eq "column"} { set parts [column_parts $element $body $centre $cy] }
        foreach part $parts { draw {*}$part }
        lassign [terminals $element $body $centre $cy] left right
        foreach terminal $left { lappend jogs [list {*}$terminal [dict get $west [lindex $terminal 0]]] }
        foreach terminal $right { lappend jogs [list {*}$terminal [dict get $east [lindex $terminal 0]]] }
    }

    # jogs to the tracks
    set spans {}
    set pads {}
    foreach jog $jogs {
        lassign $jog net y from kind track_x
        if {$kind eq "m1"} {
            dict lappend pads [list $net $track_x] $y
            hbar metal1 $from $track_x $y 0.115
            via1 $track_x $y
            if {$row eq "north"} {
                via2 $track_x $y
                via3 $track_x $y
            }
        } elseif {$kind eq "bottom"} {
            if {$row eq "south"} {
                hbar metal3 [expr {$from + 0.6}] $track_x $y 0.2
                via2 $track_x $y
            } else {
                hbar metal4 $from $track_x $y 0.25
            }
        } else {
            hbar metal4 $from $track_x $y 0.25
            if {$row eq "south"} {
                via3 $track_x $y
                via2 $track_x $y
            }
        }
        set key [list $net $track_x]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            dict set spans $key [list $y $y]
        }
    }

    # pads on one track closer than 1.2 um are joined
    dict for {key heights} $pads {
        set heights [lsort -real -unique $heights]
        foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
            if {$high - $low < 1.2} {
                set x [lindex $key 1]
                vbar metal2 $x $low $high 0.19
                if {$row eq "north"} {
                    vbar metal3 $x $low $high 0.25
                    vbar metal4 $x $low $high 0.25
                }
            }
        }
    }

    # tracks
    dict for {key span} $spans {
        lassign $key net x
        lassign $span low high
        set to_bay 0
        if {[dict exists $reach $net]} {
            foreach track [dict get $reach $net] {
                if {[lindex $track 0] eq $row && abs([lindex $track 2] - $x) < 0.001} { set to_bay 1 }
            }
        }
        if {$row eq "south"} {
            if {$net eq "VSS"} {
                lappend vss_tracks $x
                set low $south_rail
                via2 $x $south_rail
            }
            if {$to_bay} {
                set high [dict get $lane_y $net]
                via2 $x $high
            }
            vbar metal2 $x [expr {$low - 0.19}] [expr {$high + 0.19}] 0.15
        } else {
            if {$net eq "VIN"} {
                set high $north_rail
                via3 $x $north_rail
            }
            if {$to_bay} {
                set low [dict get $lane_y $net]
                via3 $x $low
            }
            vbar metal4 $x [expr {$low - 0.25}] [expr {$high + 0.25}] 0.15
        }
    }
}

# p-tap ring and rails
# The ring's contacts run 0.4 um inside the edge; VSS ties to it every 6 um.
set ring_sides [list 0.315 0.315 [expr {$cell_width - 0.315}] 0.485 \
        0.315 [expr {$cell_height - 0.485}] [expr {$cell_width - 0.315}] [expr {$cell_height - 0.315}] \
        0.315 0.315 0.485 [expr {$cell_height - 0.315}] \
        [expr {$cell_width - 0.485}] 0.315 [expr {$cell_width - 0.315}] [expr {$cell_height - 0.315}]]
foreach {left bottom right top} $ring_sides {
    paint_box psubdiff $left $bottom $right $top
    paint_box locali $left $bottom $right $top
    paint_box metal1 [expr {$left - 0.03}] [expr {$bottom - 0.03}] [expr {$right + 0.03}] [expr {$top + 0.03}]
}
foreach {left bottom right top} $ring_sides {
    # contacts stop 0.6 um short of the corners
    if {$right - $left > $top - $bottom} {
        set left [expr {$left + 0.6}]
        set right [expr {$right - 0.6}]
    } else {
        set bottom [expr {$bottom + 0.6}]
        set top [expr {$top - 0.6}]
    }
    paint_box psubdiffcont $left $bottom $right $top
    paint_box viali $left $bottom $right $top
}
paint_box metal3 0 0 $cell_width $rail
paint_box metal3 0 [expr {$cell_height - $rail}] $cell_width $cell_height
for {set x 3.0} {$x < $cell_width - 2.0} {set x [expr {$x + 6.0}]} {
    set clear 1
    foreach track_x $vss_tracks {
        if {abs($track_x - $x) < 0.8} { set clear 0 }
    }
    if {$clear} {
        via1 $x 0.4
        via2 $x 0.4
    }
}

# ports
proc port_label {net layer left bottom right top} {
    box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
    label $net center $layer
    port make
}
port_label VIN metal3 0 [expr {$cell_height - $rail}] $cell_width $cell_height
port_label VSS metal3 0 0 $cell_width $rail
foreach net $west_ports {
    set y [dict get $lane_y $net]
    port_label $net metal3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
}
foreach net $east_ports {
    set y [dict get $lane_y $net]
    port_label $net metal3 [expr {$cell_width - 1.0}] [expr {$y - 0.2}] $cell_width [expr {$y + 0.2}]
}

# port class and use, for the LEF
foreach {net class use} {
    VIN inout power  VSS inout ground  IBIAS input analog  EN_BIAS input signal
    BIAS_OK output signal  NB output analog  PB output analog
} {
    port $net class $class
    port $net use $use
}

# every cell, so that ldo_bias.mag reopens with its devices
select top cell
lassign [placed_box] left bottom right top
puts [format "ldo_bias: %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
writeall force
gds write ldo_bias.gds
lef write ldo_bias.lef -hide
quit -noprompt
