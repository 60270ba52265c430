# ------------------------------------------------------------------------------
# ldo_top.tcl  the regulator macro: the four leaves placed and wired
# ------------------------------------------------------------------------------
# Run in build/layout/ldo_top by make layout, after the leaves; reads their GDS
# from ../CELL/, saves every cell, and writes ldo_top.gds and ldo_top.lef.
# Every port position comes from the leaves' own labels.
# The core stands west, its east edge (replicas, bay, GP and GN on metal5)
# facing the pass stage's gate column across a channel; GP crosses straight,
# GN jogs up beside the pass stage. The power-good block lies under the
# channel, turned so that its input pins face up to the divider's taps, which
# drop straight onto them. The bias block stands over the pass stage, its
# outputs facing the channel. The core's other ports leave on its top edge
# into a channel along the north edge, from which their nets run down the
# channel on metal4, crossing under GP and GN.
# VIN enters on a strap north from the pass stage's VIN pin, VOUT leaves east
# beside the divider's top, VSS south from the pass stage's VSS pin through a
# strap and a sheet in the south-east corner. The core's and the bias block's
# ground reach that sheet on their own branch, power-good's on its own tie.
#
# Current density at 10 mA, the kit's limits at Tj = 90 C (the tech LEF of
# sky130_fd_sc_hd): metal3 and metal4 6.8 mA/um, metal5 10.2 mA/um; via3
# 0.48 mA and via4 2.49 mA a cut. The straps are 10 um of metal4 with metal5
# over it (1.5 um and 1 um needed), joined by via4 over their whole length;
# VSS leaves the pass stage on 10 um of metal3 into over 200 via3.

# units
set scale 200.0
proc on_grid {value} {
    return [format %.3f [expr {round($value * $::scale) / $::scale}]]
}
# every box the script paints, by layer, so that the select lines can be
# checked against them; nothing passes the macro's outline once it is set
array set painted {}
proc paint_box {layer left bottom right top} {
    set box [list [expr {min($left, $right)}] [expr {min($bottom, $top)}] \
                 [expr {max($left, $right)}] [expr {max($bottom, $top)}]]
    if {[info exists ::outline]} {
        lassign $box left bottom right top
        lassign $::outline x0 y0 x1 y1
        set box [list [expr {max($left, $x0)}] [expr {max($bottom, $y0)}] \
                     [expr {min($right, $x1)}] [expr {min($top, $y1)}]]
    }
    lappend ::painted($layer) $box
    box {*}[lmap value $box {format %sum [on_grid $value]}]
    paint $layer
}
proc placed_box {} {
    return [lmap value [box values] {expr {$value / $::scale}}]
}
proc hline {layer y from to width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($from, $to) - $half}] [expr {$y - $half}] \
        [expr {max($from, $to) + $half}] [expr {$y + $half}]
}
proc vline {layer x from to width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($from, $to) - $half}] \
        [expr {$x + $half}] [expr {max($from, $to) + $half}]
}

# vias, as in the leaves: a via area with the metal enclosures that the
# kit's rules add beyond the area that Magic cuts into an array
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
# a stack of vias; a metal it only passes through gets a pad of the kit's
# minimum area (0.24 um2 on metal3 and metal4)
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get $::via_half $level]
        via_area $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level > $from && $level in {3 4}} {
            paint_box metal$level [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
        }
    }
}
# metal3 joined to metal4 and metal4 to metal5 over a whole sheet
proc sheet {layers left bottom right top} {
    foreach layer $layers { paint_box $layer $left $bottom $right $top }
    foreach {lower level} {metal3 3 metal4 4} {
        set upper [expr {$level == 3 ? "metal4" : "metal5"}]
        if {$lower in $layers && $upper in $layers} {
            set inset [expr {$level == 3 ? 0.3 : 0.4}]
            via_area $level [expr {$left + $inset}] [expr {$bottom + $inset}] \
                [expr {$right - $inset}] [expr {$top - $inset}]
        }
    }
}

# p-tap ring, as round the core: diffusion, contacts, local interconnect and
# metal1, 0.6 wide
proc ptap_ring {left bottom right top} {
    set sides [list $left $bottom $right [expr {$bottom + 0.6}] \
                    $left [expr {$top - 0.6}] $right $top \
                    $left $bottom [expr {$left + 0.6}] $top \
                    [expr {$right - 0.6}] $bottom $right $top]
    foreach {l b r t} $sides {
        paint_box psubstratepdiff $l $b $r $t
        paint_box locali [expr {$l + 0.1}] [expr {$b + 0.1}] [expr {$r - 0.1}] [expr {$t - 0.1}]
        paint_box metal1 [expr {$l + 0.1}] [expr {$b + 0.1}] [expr {$r - 0.1}] [expr {$t - 0.1}]
    }
    foreach {l b r t} $sides {
        paint_box psubstratepcontact [expr {$l + 0.2}] [expr {$b + 0.2}] [expr {$r - 0.2}] [expr {$t - 0.2}]
        paint_box viali [expr {$l + 0.2}] [expr {$b + 0.2}] [expr {$r - 0.2}] [expr {$t - 0.2}]
    }
}

# ------------------------------------------------------------------------------
# leaves
# ------------------------------------------------------------------------------
# Each leaf's bounding box and its ports: name, rectangle and layer, read
# from its labels.
set leaves {ldo_core ldo_pass ldo_bias ldo_pg}
gds noduplicates true
foreach leaf $leaves {
    gds read ../$leaf/$leaf.gds
    load $leaf
    select top cell
    dict set bounds $leaf [placed_box]
    box 0 0 0 0
    set ports {}
    for {set index [port first]} {$index > 0} {set index [port $index next]} {
        set net [port $index name]
        findlabel $net
        set rect [placed_box]
        select area
        dict set ports $net [list {*}$rect [lindex [setlabel layer] 0]]
        select clear
    }
    dict set leaf_ports $leaf $ports
}

# turn: anticlockwise, in degrees; x y: the lower left of the turned box
proc to_macro {leaf x y} {
    lassign [dict get $::placed $leaf] turn px py
    lassign [dict get $::bounds $leaf] x0 y0 x1 y1
    switch $turn {
        0   { return [list [expr {$px + $x - $x0}] [expr {$py + $y - $y0}]] }
        90  { return [list [expr {$px + $y1 - $y}] [expr {$py + $x - $x0}]] }
        180 { return [list [expr {$px + $x1 - $x}] [expr {$py + $y1 - $y}]] }
    }
}
proc size_of {leaf turn} {
    lassign [dict get $::bounds $leaf] x0 y0 x1 y1
    if {$turn == 90} { return [list [expr {$y1 - $y0}] [expr {$x1 - $x0}]] }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
# a port in the macro's frame: left bottom right top layer
proc pin {leaf net} {
    lassign [dict get $::leaf_ports $leaf $net] left bottom right top layer
    lassign [to_macro $leaf $left $bottom] xa ya
    lassign [to_macro $leaf $right $top] xb yb
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}] $layer]
}
proc pin_x {leaf net} {
    lassign [pin $leaf $net] left bottom right top
    return [expr {($left + $right) / 2.0}]
}
proc pin_y {leaf net} {
    lassign [pin $leaf $net] left bottom right top
    return [expr {($bottom + $top) / 2.0}]
}
proc place {leaf turn x y} {
    dict set ::placed $leaf [list $turn $x $y]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    if {$turn == 0} {
        getcell $leaf
    } else {
        # Magic turns clockwise
        getcell $leaf [expr {360 - $turn}]
    }
    lassign [placed_box] left bottom right top
    lassign [size_of $leaf $turn] width height
    if {abs($left - $x) > 0.01 || abs($bottom - $y) > 0.01 ||
        abs($right - $left - $width) > 0.01 || abs($top - $bottom - $height) > 0.01} {
        error "$leaf stands at $left $bottom $right $top"
    }
    dict set ::frames $leaf [list $left $bottom $right $top]
}

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
set margin 2.5        ;# leaf to the macro's edge: the tap ring and its spacing
set pg_gap 4.8        ;# power-good's pin edge to the core: the VIN branch to it
set channel 20.0      ;# the core's east edge to the pass stage
set strap 10.0        ;# VIN and VSS straps, VOUT's height

load ldo_top -force
cellname delete (UNNAMED)

# power-good along the south edge, pins up, its NB pin under the channel
lassign [size_of ldo_pg 90] pg_width pg_height
set pg_top [expr {$margin + $pg_height}]
set core_y [expr {$pg_top + $pg_gap}]
lassign [size_of ldo_core 0] core_width core_height
set core_east [expr {$margin + $core_width}]
set core_top [expr {$core_y + $core_height}]
proc channel_x {offset} { return [expr {$::core_east + $offset}] }

place ldo_core 0 $margin $core_y
# the pass stage's GP on the core's GP, so that GP crosses straight
set pass_x [channel_x $channel]
dict set placed ldo_pass {0 0 0}
set pass_y [expr {[pin_y ldo_core GP] - [pin_y ldo_pass GP]}]
place ldo_pass 0 $pass_x $pass_y
lassign [size_of ldo_pass 0] pass_width pass_height
set pass_east [expr {$pass_x + $pass_width}]
set pass_top [expr {$pass_y + $pass_height}]
dict set placed ldo_pg {90 0 0}
set pg_x [expr {[channel_x 10.0] - [pin_x ldo_pg NB]}]
place ldo_pg 90 $pg_x $margin
set pg_east [expr {$pg_x + $pg_width}]

# VIN strap north from the pass stage's VIN pin; bias east of it, its top
# level with the core's
set vin_x [pin_x ldo_pass VIN]
set vin_west [expr {$vin_x - $strap / 2.0}]
set vin_east [expr {$vin_x + $strap / 2.0}]
lassign [size_of ldo_bias 180] bias_width bias_height
set bias_x [expr {$vin_east + 3.0}]
set bias_y [expr {$core_top - $bias_height}]
place ldo_bias 180 $bias_x $bias_y

# channel along the north edge: one metal3 level a net, from the core's top;
# FB between the core's ground and VREF, with more room either side
set levels {PB 1.0 NB 2.0 RELEASE 3.0 EN_AMP 4.0 VSS 5.0 FB 6.5 VREF 8.0 VIN 9.0 VOUT 10.0}
proc level {net} { return [expr {$::core_top + [dict get $::levels $net]}] }
# the outline on a 0.1 um grid
set width [expr {ceil(($pass_east + $margin) * 10.0) / 10.0}]
set height [expr {ceil(([level VOUT] + 1.0 + $margin) * 10.0) / 10.0}]
set outline [list 0 0 $width $height]
if {$pg_east > $width - $margin} { error "power-good reaches past the east edge" }

# metal4 tracks down the channel: from the core's east edge, or, for the nets
# that drop onto power-good, its pins
set tracks [dict create VIN 1.5 EN_AMP 2.7 BIAS_OK 3.9 VSS 11.3 FB 12.6 RELEASE 14.3 EN_PASS 15.6]
dict for {net offset} $tracks { dict set track_x $net [channel_x $offset] }
foreach net {PB VREF NB} { dict set track_x $net [pin_x ldo_pg $net] }
set stack_x [expr {$pass_x - 2.0}]   ;# GP's and GN's drops to metal2
set xs [lsort -real [concat [dict values $track_x] [pin_x ldo_pg UV] [pin_x ldo_pg OV]]]
foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
    if {$b - $a < 0.99} { error "channel tracks at $a and $b" }
}
if {[lindex $xs 0] < $core_east + 1.0 || [lindex $xs end] > $stack_x - 1.5} {
    error "channel tracks from [lindex $xs 0] to [lindex $xs end] leave the channel"
}

# metal2 lines in the gap over power-good, from its pin edge
set gap_lines {EN_AMP 1.2 BIAS_OK 2.0 VIN 2.0 VSS 2.8 RELEASE 3.6 PG 4.4}
proc gap_y {net} { return [expr {$::pg_top + [dict get $::gap_lines $net]}] }

# ------------------------------------------------------------------------------
# wiring
# ------------------------------------------------------------------------------
set signal 0.4        ;# metal3 and metal4 signal width
set thin 0.3          ;# metal2

# a core port up its metal4 stub to a level, and that level's metal3 east
proc core_to_level {net level_y east} {
    lassign [pin ldo_core $net] left bottom right top
    set x [expr {($left + $right) / 2.0}]
    vline metal4 $x $bottom $level_y $::signal
    stack $x $level_y 3 4
    hline metal3 $level_y $x $east $::signal
    if {$east != $x} { stack $east $level_y 3 4 }
}
# a pass-stage pin on the west edge, west on metal2 to a metal4 track
proc pass_to_track {net x} {
    set y [pin_y ldo_pass $net]
    hline metal2 $y $x [lindex [pin ldo_pass $net] 2] $::thin
    stack $x $y 2 4
    return $y
}
# a metal3 landing on a power-good pin from a height over its edge
proc pg_landing {net y} {
    lassign [pin ldo_pg $net] left bottom right top
    vline metal3 [expr {($left + $right) / 2.0}] $bottom $y $::signal
}
# a net label, no port, on a wire for the benches' probes
proc name_net {net layer x y} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net center $layer
}

# GP straight across on metal5, down to metal2 at the pass stage
set gp_y [pin_y ldo_core GP]
hline metal5 $gp_y [pin_x ldo_core GP] $stack_x 1.6
stack $stack_x $gp_y 2 5
hline metal2 $gp_y $stack_x [lindex [pin ldo_pass GP] 2] $thin
name_net GP metal5 [channel_x 5.0] $gp_y

# GN east on metal5, up beside the pass stage, down to metal2
set gn_core_y [pin_y ldo_core GN]
set gn_pass_y [pin_y ldo_pass GN]
hline metal5 $gn_core_y [pin_x ldo_core GN] $stack_x 1.6
vline metal5 $stack_x $gn_core_y $gn_pass_y 1.6
stack $stack_x $gn_pass_y 2 5
hline metal2 $gn_pass_y $stack_x [lindex [pin ldo_pass GN] 2] $thin
name_net GN metal5 [channel_x 5.0] $gn_core_y

# the divider's taps: UV and OV drop onto power-good, each tap onto the pin
# that follows it below; FB runs up the channel to the core
foreach {net onto} {UV UV OV OV} {
    set y [pin_y ldo_pass $net]
    set x [pin_x ldo_pg $onto]
    hline metal2 $y $x [lindex [pin ldo_pass $net] 2] $thin
    stack $x $y 2 3
    pg_landing $onto $y
    name_net $net metal3 $x [expr {$pg_top + 6.0}]
}
set x [dict get $track_x FB]
set y [pass_to_track FB $x]
vline metal4 $x $y [level FB] $signal
core_to_level FB [level FB] $x
name_net FB metal4 $x [expr {$y + 20.0}]

# the release gate's output up to the core
# and down into the gap to power-good's start-up blanking
set x [dict get $track_x RELEASE]
set y [pass_to_track RELEASE $x]
vline metal4 $x [gap_y RELEASE] [level RELEASE] $signal
core_to_level RELEASE [level RELEASE] $x
name_net RELEASE metal4 $x [expr {$y + 5.0}]
stack $x [gap_y RELEASE] 2 4
set onto [pin_x ldo_pg RELEASE]
hline metal2 [gap_y RELEASE] $x $onto $thin
stack $onto [gap_y RELEASE] 2 3
pg_landing RELEASE [gap_y RELEASE]

# bias outputs: west from the bias block to their tracks; NB and PB up to
# the core and down onto power-good, BIAS_OK to the pass stage and power-good
foreach net {NB PB} {
    set x [dict get $track_x $net]
    set bias_y [pin_y ldo_bias $net]
    hline metal3 $bias_y $x [lindex [pin ldo_bias $net] 2] $signal
    stack $x $bias_y 3 4
    set land [expr {$pg_top + 0.6}]
    vline metal4 $x $land [level $net] $signal
    stack $x $land 3 4
    pg_landing $net $land
    core_to_level $net [level $net] $x
    name_net $net metal4 $x [expr {$pass_top + 5.0}]
}
set x [dict get $track_x BIAS_OK]
set bias_y [pin_y ldo_bias BIAS_OK]
hline metal3 $bias_y $x [lindex [pin ldo_bias BIAS_OK] 2] $signal
stack $x $bias_y 3 4
pass_to_track BIAS_OK $x
vline metal4 $x [gap_y BIAS_OK] $bias_y $signal
stack $x [gap_y BIAS_OK] 2 4
set onto [pin_x ldo_pg BIAS_OK]
hline metal2 [gap_y BIAS_OK] $x $onto $thin
stack $onto [gap_y BIAS_OK] 2 3
pg_landing BIAS_OK [gap_y BIAS_OK]
name_net BIAS_OK metal4 $x [expr {$pass_top + 5.0}]

# VREF: from its pin on the north edge down to the core, and on down the
# channel onto power-good
set x [dict get $track_x VREF]
set land [expr {$pg_top + 0.6}]
vline metal4 $x $land [level VREF] $signal
stack $x $land 3 4
pg_landing VREF $land
core_to_level VREF [level VREF] $x
lassign [pin ldo_core VREF] left bottom right top
set vref_pin_x [expr {($left + $right) / 2.0}]
vline metal4 $vref_pin_x $top $height $signal

# EN_AMP: likewise, to power-good's enable in the gap
set x [dict get $track_x EN_AMP]
vline metal4 $x [gap_y EN_AMP] [level EN_AMP] $signal
stack $x [gap_y EN_AMP] 2 4
set onto [pin_x ldo_pg EN_AMP]
hline metal2 [gap_y EN_AMP] $x $onto $thin
stack $onto [gap_y EN_AMP] 2 3
pg_landing EN_AMP [gap_y EN_AMP]
core_to_level EN_AMP [level EN_AMP] $x
lassign [pin ldo_core EN_AMP] left bottom right top
set en_amp_pin_x [expr {($left + $right) / 2.0}]
vline metal4 $en_amp_pin_x $top $height $signal

# EN_PASS: from the pass stage up the channel to its pin on the north edge
set x [dict get $track_x EN_PASS]
set y [pass_to_track EN_PASS $x]
vline metal4 $x $y $height $signal
set en_pass_pin_x $x

# PG: east in the gap to its pin on the east edge
set x [pin_x ldo_pg PG]
stack $x [gap_y PG] 2 3
pg_landing PG [gap_y PG]
hline metal2 [gap_y PG] $x $width $thin

# IBIAS and EN_BIAS: east from the bias block to their pins
foreach net {IBIAS EN_BIAS} {
    lassign [pin ldo_bias $net] left bottom right top
    hline metal3 [expr {($bottom + $top) / 2.0}] $left $width $signal
}

# ------------------------------------------------------------------------------
# supplies
# ------------------------------------------------------------------------------
# VIN: the strap from the pass stage's VIN pin to the north edge; the
# core's VIN along its level into it, and down the channel to power-good;
# the bias block's VIN strap joined on metal3 at its foot
set pin_band 1.5      ;# plain metal4 at the edge, where a strap's pin lies
paint_box metal4 $vin_west [expr {$pass_top - 0.3}] $vin_east $height
sheet {metal4 metal5} $vin_west [expr {$pass_top + 0.5}] $vin_east [expr {$height - $pin_band}]
core_to_level VIN [level VIN] [expr {$vin_west + 1.0}]
set x [dict get $track_x VIN]
stack $x [level VIN] 3 4
vline metal4 $x [gap_y VIN] [level VIN] $signal
stack $x [gap_y VIN] 2 4
lassign [pin ldo_pg VIN] left bottom right top
set onto [expr {($left + $right) / 2.0}]
hline metal2 [gap_y VIN] $onto $x $thin
stack $onto [gap_y VIN] 2 3
vline metal3 $onto [expr {$top - 1.0}] [gap_y VIN] $signal
lassign [pin ldo_bias VIN] left bottom right top
paint_box metal3 [expr {$vin_east - 4.0}] [expr {$bottom + 0.1}] [expr {$left + 1.0}] [expr {$top - 0.1}]
via_area 3 [expr {$vin_east - 3.7}] [expr {$bottom + 0.4}] [expr {$vin_east - 0.5}] [expr {$top - 0.4}]

# VOUT: from the pass stage's VOUT pin to the east edge; the core's VOUT
# along its level and down the east margin onto it
set vout_y [pin_y ldo_pass VOUT]
set vout_bottom [expr {$vout_y - $strap / 2.0}]
set vout_top [expr {$vout_y + $strap / 2.0}]
paint_box metal4 [expr {$pass_east - 0.3}] $vout_bottom $width $vout_top
set x [expr {$pass_east + 1.2}]
core_to_level VOUT [level VOUT] $x
vline metal4 $x $vout_top [level VOUT] $signal

# VSS: metal3 south from the pass stage's VSS pin into a strap over the gap,
# east into a sheet in the south-east corner, which the VSS pin spans. The
# core's ground (with the bias block's) comes down its own track and along
# the gap on metal2 into the sheet; power-good's ties on at its east end.
set vss_x [pin_x ldo_pass VSS]
set vss_west [expr {$vss_x - $strap / 2.0}]
set vss_east [expr {$vss_x + $strap / 2.0}]
set sheet_west [expr {$pg_east + 1.5}]
set gap_bottom [expr {$pg_top + 0.8}]
set gap_top [expr {$pass_y - 0.5}]
paint_box metal3 $vss_west $gap_bottom $vss_east [expr {$pass_y + 0.3}]
sheet {metal3 metal4} $vss_west $gap_bottom $vss_east $gap_top
sheet {metal4 metal5} $vss_west $gap_bottom $sheet_west $gap_top
sheet {metal3 metal4 metal5} $vss_west [expr {[gap_y PG] + 0.9}] $sheet_west $gap_top
paint_box metal4 $sheet_west 0 $width $pin_band
sheet {metal3 metal4 metal5} $sheet_west $pin_band $width $gap_top
lassign [pin ldo_pg VSS] left bottom right top
paint_box metal3 $left [expr {$bottom + 1.0}] [expr {$sheet_west + 1.0}] [expr {$bottom + 5.0}]
set x [dict get $track_x VSS]
vline metal4 $x [gap_y VSS] [level VSS] $signal
stack $x [gap_y VSS] 2 4
hline metal2 [gap_y VSS] $x [expr {$sheet_west + 1.0}] $thin
stack [expr {$sheet_west + 1.0}] [gap_y VSS] 2 3
lassign [pin ldo_bias VSS] left bottom right top
set tie [expr {$left + 2.0}]
core_to_level VSS [level VSS] $tie
vline metal4 $tie [expr {($bottom + $top) / 2.0}] [level VSS] $signal
stack $tie [expr {($bottom + $top) / 2.0}] 3 4
stack $x [level VSS] 3 4

# tap ring round the macro, tied to the VSS sheet
ptap_ring 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}]
for {set x [expr {$sheet_west + 2.0}]} {$x < $width - 2.0} {set x [expr {$x + 8.0}]} {
    stack $x 0.6 1 2
    via_area 2 [expr {$x - 0.14}] 0.46 [expr {$x + 0.14}] [expr {$pin_band + 0.5}]
}

# ------------------------------------------------------------------------------
# select lines of the pass stage
# ------------------------------------------------------------------------------
# The trim's 32 static select lines SVF0..7, SVC0..7, SUV0..7 and SOV0..7
# are pins of the macro, in that order after the nine, as the pass stage
# labels them. Each runs straight out of the pass stage on its label's layer
# and width to the macro's edge that its own edge faces; a line that would
# cross another leaf or the macro's own metal on that layer stops the script.
set select_pins {}
foreach group {SVF SVC SUV SOV} {
    set found [lsearch -all -inline -regexp [dict keys [dict get $leaf_ports ldo_pass]] "^${group}\[0-9\]+\$"]
    lappend select_pins {*}[lsort -dictionary $found]
}
proc overlaps {a b} {
    lassign $a l1 b1 r1 t1
    lassign $b l2 b2 r2 t2
    return [expr {$l1 < $r2 && $l2 < $r1 && $b1 < $t2 && $b2 < $t1}]
}
foreach net $select_pins {
    lassign [pin ldo_pass $net] left bottom right top layer
    if {abs($left - $pass_x) < 0.01} {
        set path [list 0 $bottom $left $top]
    } elseif {abs($right - $pass_east) < 0.01} {
        set path [list $right $bottom $width $top]
    } elseif {abs($bottom - $pass_y) < 0.01} {
        set path [list $left 0 $right $bottom]
    } else {
        set path [list $left $top $right $height]
    }
    foreach leaf $leaves {
        if {$leaf ne "ldo_pass" && [overlaps $path [dict get $frames $leaf]]} {
            error "select line $net would cross $leaf"
        }
    }
    if {[info exists painted($layer)]} {
        foreach rect $painted($layer) {
            if {[overlaps $path $rect]} { error "select line $net would cross the macro's $layer" }
        }
    }
    paint_box $layer {*}$path
    dict set select_path $net [list {*}$path $layer]
}

# ------------------------------------------------------------------------------
# pins
# ------------------------------------------------------------------------------
# in the order of the subcircuit's ports, each on its strap or line at the
# macro's edge
proc pin_label {net layer left bottom right top} {
    box [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
    label $net center $layer
    port make
    # the edge that the pin lies on, and its place along that edge
    if {$top >= $::height} {
        dict lappend ::pin_edges north [format "%s %.2f" $net [expr {($left + $right) / 2.0}]]
    } elseif {$bottom <= 0} {
        dict lappend ::pin_edges south [format "%s %.2f" $net [expr {($left + $right) / 2.0}]]
    } elseif {$right >= $::width} {
        dict lappend ::pin_edges east [format "%s %.2f" $net [expr {($bottom + $top) / 2.0}]]
    } else {
        dict lappend ::pin_edges west [format "%s %.2f" $net [expr {($bottom + $top) / 2.0}]]
    }
}
set pin_edges [dict create]
pin_label VIN metal4 $vin_west [expr {$height - 1.0}] $vin_east $height
pin_label VSS metal4 $sheet_west 0 $width 1.0
pin_label VOUT metal4 [expr {$width - 1.0}] $vout_bottom $width $vout_top
pin_label VREF metal4 [expr {$vref_pin_x - 0.2}] [expr {$height - 0.5}] [expr {$vref_pin_x + 0.2}] $height
foreach net {IBIAS EN_BIAS} {
    set y [pin_y ldo_bias $net]
    pin_label $net metal3 [expr {$width - 0.5}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}
pin_label EN_AMP metal4 [expr {$en_amp_pin_x - 0.2}] [expr {$height - 0.5}] [expr {$en_amp_pin_x + 0.2}] $height
pin_label EN_PASS metal4 [expr {$en_pass_pin_x - 0.2}] [expr {$height - 0.5}] [expr {$en_pass_pin_x + 0.2}] $height
pin_label PG metal2 [expr {$width - 0.5}] [expr {[gap_y PG] - 0.15}] $width [expr {[gap_y PG] + 0.15}]
foreach net $select_pins {
    lassign [dict get $select_path $net] left bottom right top layer
    if {$left == 0} { set right 0.5 } elseif {$right == $width} { set left [expr {$width - 0.5}] }
    if {$bottom == 0} { set top 0.5 } elseif {$top == $height} { set bottom [expr {$height - 0.5}] }
    pin_label $net $layer $left $bottom $right $top
}
foreach {net class use} {
    VIN inout power  VSS inout ground  VOUT output power  VREF input analog
    IBIAS input analog  EN_BIAS input signal  EN_AMP input signal
    EN_PASS input signal  PG output signal
} {
    port $net class $class
    port $net use $use
}
foreach net $select_pins {
    port $net class input
    port $net use signal
}

# the macro's outline for the LEF, and every cell, so that ldo_top.mag
# reopens with the leaves beside it
# (the property is in lambda, box values in internal units)
box 0 0 1 1
set internal_per_lambda [lindex [box values] 2]
box 0 0 [on_grid $width]um [on_grid $height]um
property FIXED_BBOX [lmap value [box values] {expr {$value / $internal_per_lambda}}]
puts [format "ldo_top: %.2f x %.2f um" $width $height]
# the pins by edge, x along north and south, y along east and west, in um
dict for {edge found} $pin_edges { puts "ldo_top pins $edge: [join $found {, }]" }
writeall force
gds write ldo_top.gds
# -hide: the macro an obstruction on every layer but at its pins; -pinonly:
# each pin is its label's box at the edge, and the rest of its net is part of
# the obstruction, so that a router reaches a pin at the edge only
lef write ldo_top.lef -hide -pinonly
quit -noprompt
