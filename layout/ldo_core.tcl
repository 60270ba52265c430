# ------------------------------------------------------------------------------
# ldo_core.tcl  the core cell from the kit's device generators
# ------------------------------------------------------------------------------
# Run in build/layout/ldo_core by make layout; saves every cell, and writes
# ldo_core.gds and ldo_core.lef.
# Devices stand in rows of one type, each in its own guard ring, and the rings
# of a row share a metal1 strap along their bottom edge. Every terminal rises
# on its own metal3 column to a metal2 track in the channel above its row.
# Nets that leave a row run on metal4 trunks in a bay right of the rows. The
# MIM capacitors stand right of the bay: no other metal3 may pass under them.
# The rows are ordered by function, and within a row the devices of the
# high-impedance nets stand nearest the bay (see the rows below). The bay and
# the capacitor column face east, towards the pass stage, where GP and GN
# leave on metal5. A p-tap ring runs round the capacitor column and round
# the cell.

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

# p-tap ring: diffusion, contacts, local interconnect and metal1, 0.6 wide
proc ptap_ring {left bottom right top} {
    foreach {l b r t} [list $left $bottom $right [expr {$bottom + 0.6}] \
                            $left [expr {$top - 0.6}] $right $top \
                            $left $bottom [expr {$left + 0.6}] $top \
                            [expr {$right - 0.6}] $bottom $right $top] {
        paint_box psubstratepdiff $l $b $r $t
        paint_box locali [expr {$l + 0.1}] [expr {$b + 0.1}] [expr {$r - 0.1}] [expr {$t - 0.1}]
        paint_box metal1 [expr {$l + 0.1}] [expr {$b + 0.1}] [expr {$r - 0.1}] [expr {$t - 0.1}]
    }
    foreach {l b r t} [list $left $bottom $right [expr {$bottom + 0.6}] \
                            $left [expr {$top - 0.6}] $right $top \
                            $left $bottom [expr {$left + 0.6}] $top \
                            [expr {$right - 0.6}] $bottom $right $top] {
        paint_box psubstratepcontact [expr {$l + 0.2}] [expr {$b + 0.2}] [expr {$r - 0.2}] [expr {$t - 0.2}]
        paint_box viali [expr {$l + 0.2}] [expr {$b + 0.2}] [expr {$r - 0.2}] [expr {$t - 0.2}]
    }
}

# devices
# A MOS is: name kind W L left-net gate-net right-net, its two diffusions left
# and right; a resistor: name r l top-net bottom-net. Nets of ldo_ea and
# ldo_classab that share a name are told apart by ea_ and ab_.
set generators {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
                p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
                r sky130_fd_pr__res_high_po_0p35}
set rows {}

# Rows from the bottom, each listed from its far end to the bay. The devices
# that carry the step (the floating pairs, the output devices and the four
# drain switches) stand in four adjacent rows at the bay's end, so that GP,
# GN and the switched drains run a few microns to their trunks; the mirrors,
# the degeneration resistors and the input pair stack above them. The
# replicas of MP and MN, each between two dummies of its size like a finger
# of its array, stand next to them; the bay and the capacitor column east of
# them face the pass stage. Bias and enables take the far ends.

# soft start
lappend rows {VSS {
    {ea_XRLN n 0.5 0.5 VSS RELEASE ea_RLB}
    {ea_XSSA n 1 0.5 VREF RELEASE ea_INR}
    {ea_XRSS1 r 20 ea_INR ea_RS1}
    {ea_XRSS2 r 20 ea_RS1 ea_RS2}
    {ea_XRSS3 r 20 ea_RS2 ea_RS3}
    {ea_XRSS4 r 20 ea_RS3 ea_RS4}
    {ea_XRSS5 r 20 ea_RS4 ea_RS5}
    {ea_XRSS6 r 20 ea_RS5 ea_RS6}
    {ea_XRSS7 r 20 ea_RS6 ea_RS7}
    {ea_XRSS8 r 20 ea_RS7 ea_RS8}
    {ea_XRSS9 r 20 ea_RS8 ea_RS9}
    {ea_XRSS10 r 20 ea_RS9 ea_INS}
    {ea_XSSD n 1 0.5 VSS ea_RLB ea_INS}
}}

# NMOS enables and the cascode bias
lappend rows {VSS {
    {ea_XIN n 0.5 0.15 VSS EN_AMP ea_ENB}
    {ea_XPBN n 1 0.15 ea_PBA EN_AMP PB}
    {ea_XOFC n 0.5 0.15 VSS ea_ENB ea_VCN}
    {ab_XIN n 0.5 0.15 VSS EN_AMP ab_ENB}
    {ab_XPBN n 1 0.15 ab_PBA EN_AMP PB}
    {ab_XNBN n 1 0.15 ab_NBA EN_AMP NB}
    {ab_XNBD n 1 0.15 VSS ab_ENB ab_NBA}
    {ab_XRLN n 0.5 0.5 VSS RELEASE ab_RLB}
    {ab_XOFN n 0.5 0.15 VSS ab_ENB VBFN}
    {ea_XMCD n 1 8 ea_VCS ea_VCN ea_VCN}
    {ea_XMCE nl 10 0.5 VSS ea_VCS ea_VCS}
}}

# the NMOS floating pair, XRFN's four units in pairs either side of its
# five copies, so that both groups share a centre and FND's track is short
lappend rows {VSS {
    {fn_dummy_left nl 2 0.5 VSS VSS VSS}
    {ab_XRFN1 nl 2 0.5 VIN VBFN ab_RFNA}
    {ab_XRFN2 nl 2 0.5 ab_BN VBFN ab_RFNA}
    {ab_XMFN1 nl 2 0.5 GN VBFN ab_FND}
    {ab_XMFN2 nl 2 0.5 GN VBFN ab_FND}
    {ab_XMFN3 nl 2 0.5 GN VBFN ab_FND}
    {ab_XMFN4 nl 2 0.5 GN VBFN ab_FND}
    {ab_XMFN5 nl 2 0.5 GN VBFN ab_FND}
    {ab_XRFN3 nl 2 0.5 VIN VBFN ab_RFNB}
    {ab_XRFN4 nl 2 0.5 ab_BN VBFN ab_RFNB}
    {fn_dummy_right nl 2 0.5 VSS VSS VSS}
}}

# NMOS drain switches and zero resistors at the bay, MRN beside them
lappend rows {VSS {
    {ab_XIEP n 1 4 VSS ab_NBA VBFP}
    {ab_XIDP n 1 8 VSS ab_NBA ab_VCP}
    {ab_XSP0 nl 4 2 VSS ab_SP ab_SP}
    {ab_XSP1 nl 4 2 VSS ab_SP ab_QP}
    {ab_XIB n 1 4 VSS ab_NBA ab_BN}
    {ab_XDN nl 1 0.5 VOUT ab_VCN ab_VCN}
    {ab_XCN nl 2 0.5 ab_DN ab_VCN VBFN}
    {rn_dummy_left n 3 0.15 VSS VSS VSS}
    {ab_XRN n 3 0.15 VSS ab_BN ab_DN}
    {rn_dummy_right n 3 0.15 VSS VSS VSS}
    {cc_XRZN r 0.6 VOUT cc_ZN}
    {cc_XRZP r 6 VOUT cc_ZP}
    {ab_XSPN nl 4 0.15 ab_FPD RELEASE GN}
    {ab_XSNN nl 4 0.15 ab_FND RELEASE GP}
}}

# output mirror with its diode XMP6 in the middle, PMOS drain switches at the
# bay, MRP beside them
lappend rows {VIN {
    {ab_XIDN p 2 8 VIN ab_PBA ab_VCN}
    {ab_XIEN p 2 4 VIN ab_PBA VBFN}
    {ab_XQP0 p 2 4 VIN ab_QP ab_QP}
    {ab_XQP1 p 2 4 VIN ab_QP VBFP}
    {ab_XIA p 2 4 VIN ab_PBA ab_AP}
    {ab_XDP pl 2.5 0.5 VOUT ab_VCP ab_VCP}
    {ab_XCP pl 5 0.5 ab_DP ab_VCP ab_SP}
    {rp_dummy_left p 10 0.18 VIN VIN VIN}
    {ab_XRP p 10 0.18 VIN ab_AP ab_DP}
    {rp_dummy_right p 10 0.18 VIN VIN VIN}
    {ea_XOFY p 0.5 0.15 VIN EN_AMP ea_Y}
    {output_dummy_left pl 2 1 VIN VIN VIN}
    {ea_XMP7 pl 2 1 VIN ea_Y GP}
    {ea_XMP8 pl 2 1 VIN ea_Y GP}
    {ea_XMP6 pl 2 1 VIN ea_Y ea_Y}
    {ea_XMP9 pl 2 1 VIN ea_Y GP}
    {ea_XMP10 pl 2 1 VIN ea_Y GP}
    {output_dummy_right pl 2 1 VIN VIN VIN}
    {ab_XSPP p 8 0.15 ab_FPD ab_RLB GN}
    {ab_XSNP p 8 0.15 ab_FND ab_RLB GP}
}}

# the PMOS floating pair, XRFP amid its six copies
lappend rows {VIN {
    {fp_dummy_left pl 2 0.5 VIN VIN VIN}
    {ab_XMFP1 pl 2 0.5 GP VBFP ab_FPD}
    {ab_XMFP2 pl 2 0.5 GP VBFP ab_FPD}
    {ab_XMFP3 pl 2 0.5 GP VBFP ab_FPD}
    {ab_XRFP pl 2 0.5 ab_AP VBFP VSS}
    {ab_XMFP4 pl 2 0.5 GP VBFP ab_FPD}
    {ab_XMFP5 pl 2 0.5 GP VBFP ab_FPD}
    {ab_XMFP6 pl 2 0.5 GP VBFP ab_FPD}
    {fp_dummy_right pl 2 0.5 VIN VIN VIN}
}}

# recycling mirrors, interdigitated, under the degeneration resistors
# Within the nine units XML sit at 2 4 6 8 and XMR at 1 3 5 7 9, both centred
# on the diode XMR0; the cascode XMC at the bay.
lappend rows {VSS {
    {mirror_dummy_left n 1 2 VSS VSS VSS}
    {ea_XMR1 n 1 2 VSS ea_DR GN}
    {ea_XML2 n 1 2 VSS ea_DL ea_XL}
    {ea_XMR2 n 1 2 VSS ea_DR GN}
    {ea_XML0 n 1 2 VSS ea_DL ea_DL}
    {ea_XMR0 n 1 2 VSS ea_DR ea_DR}
    {ea_XML1 n 1 2 VSS ea_DL ea_DL}
    {ea_XMR3 n 1 2 VSS ea_DR GN}
    {ea_XML3 n 1 2 VSS ea_DL ea_XL}
    {ea_XMR4 n 1 2 VSS ea_DR GN}
    {mirror_dummy_right n 1 2 VSS VSS VSS}
    {ea_XMC nl 8 0.5 ea_XL ea_VCN ea_Y}
}}

# degeneration resistors under the pair, in the pair's order
lappend rows {VSS {
    {degeneration_dummy_left r 10 VSS VSS}
    {ea_XRPA r 10 ea_TAIL ea_SPA}
    {ea_XRNA r 10 ea_TAIL ea_SNA}
    {ea_XRNB r 10 ea_TAIL ea_SNB}
    {ea_XRPB r 10 ea_TAIL ea_SPB}
    {degeneration_dummy_right r 10 VSS VSS}
}}

# the input pair in common centroid, INP halves outside, dummies at the ends
lappend rows {VIN {
    {pair_dummy_left pl 8 2 VIN VIN VIN}
    {ea_XM1A pl 8 2 ea_SPA FB ea_XL}
    {ea_XM2A pl 8 2 ea_SNA ea_INS ea_DL}
    {ea_XM2B pl 8 2 ea_SNB ea_INS ea_DL}
    {ea_XM1B pl 8 2 ea_SPB FB ea_DR}
    {pair_dummy_right pl 8 2 VIN VIN VIN}
}}

# tail units, dummies at the ends
set tail {{tail_dummy_left p 2 4 VIN VIN VIN}}
for {set unit 0} {$unit < 10} {incr unit} {
    lappend tail [list ea_XMT$unit p 2 4 VIN ea_PBA ea_TAIL]
}
lappend tail {tail_dummy_right p 2 4 VIN VIN VIN}
lappend rows [list VIN $tail]

# PMOS enables and bias
lappend rows {VIN {
    {ea_XIP p 1 0.15 VIN EN_AMP ea_ENB}
    {ea_XPBP p 1 0.15 ea_PBA ea_ENB PB}
    {ea_XPBU p 1 0.15 VIN EN_AMP ea_PBA}
    {ab_XIP p 1 0.15 VIN EN_AMP ab_ENB}
    {ab_XPBP p 1 0.15 ab_PBA ab_ENB PB}
    {ab_XPBU p 1 0.15 VIN EN_AMP ab_PBA}
    {ab_XNBP p 1 0.15 ab_NBA ab_ENB NB}
    {ab_XRLP p 1 0.5 VIN RELEASE ab_RLB}
    {ab_XOFP p 0.5 0.15 VIN EN_AMP VBFP}
    {ab_XOFA p 0.5 0.5 VIN EN_AMP ab_AP}
    {ea_XRLP p 1 0.5 VIN RELEASE ea_RLB}
    {ea_XMCB p 2 8 VIN ea_PBA ea_VCN}
}}
# MIM capacitors
# Bottom to top: name side top-net bottom-net. The generator stops at 30 um
# unless its limits are raised; the kit's rules set none.
set capacitors {
    {cc_XCCN 44.7 GN cc_ZN}
    {cc_XCCP 36 GP cc_ZP}
    {ea_XCSS 31.6 ea_INS VSS}
    {ab_XCFP 15 VBFP VIN}
    {ab_XCFN 15 VBFN VSS}
    {ab_XCDN 10 ab_DN VSS}
}
set ports {VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB}

# spacing
set gap 1.9            ;# ring to ring: two columns whose pads stand 0.35 apart
set column 0.585       ;# a diffusion's column beyond the ring's centre line
set track_pitch 0.56   ;# metal2
set trunk_pitch 0.8    ;# metal4, so that metal3 pads on adjacent tracks clear

proc device_width {device} {
    if {[lindex $device 1] eq "r"} { return 1.48 }
    return [expr {[lindex $device 3] + 1.43}]
}

# trunks
# One for each net in more than one row, for each port and for each of the
# capacitors' nets; the gates and the amplifier's high-impedance nets nearest
# the rows, the supplies and enables farthest.
set field_width 0
set row_index 0
foreach row $rows {
    lassign $row body devices
    set width 0
    foreach device $devices {
        set width [expr {$width + [device_width $device] + $gap}]
        set first [expr {[lindex $device 1] eq "r" ? 3 : 4}]
        foreach net [lrange $device $first end] {
            dict lappend net_rows $net $row_index
        }
    }
    dict lappend net_rows $body $row_index
    set field_width [expr {max($field_width, $width)}]
    incr row_index
}
# The nets on which the load step depends most take the lowest tracks of
# their channel, each with an empty track above it, and an empty place beside
# their trunk.
set quiet_nets {GP ab_FND ea_Y ea_XL GN ab_FPD ea_DR ea_DL}
set trunk_nets {GP GN ea_Y ea_XL ea_DL ea_DR ab_FPD ab_FND FB VREF ea_INS ea_TAIL ea_SPA ea_SNA ea_SNB ea_SPB
                VBFP VBFN VOUT}
foreach net $ports {
    if {$net ni $trunk_nets} { lappend trunk_nets $net }
}
dict for {net used} $net_rows {
    if {[llength [lsort -unique $used]] > 1 && $net ni $trunk_nets} { lappend trunk_nets $net }
}
foreach capacitor $capacitors {
    foreach net [lrange $capacitor 2 3] {
        if {$net ni $trunk_nets} { lappend trunk_nets $net }
    }
}
set bay [expr {$field_width + 1.0}]
set position 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$bay + 0.4 + $position * $trunk_pitch}]
    dict set trunk_ends $net {}
    incr position [expr {$net in $quiet_nets ? 2 : 1}]
}
set bay_end [expr {$bay + $position * $trunk_pitch}]

load ldo_core -force
set pad_heights {}   ;# metal3 pads in the bay, which a capacitor's wire must clear

# rows
set row_bottom 2.0
foreach row $rows {
    lassign $row body devices
    set width 0
    foreach device $devices {
        set width [expr {$width + [device_width $device] + $gap}]
    }
    set x [expr {$gap / 2.0 + $field_width - $width}]
    set columns {}
    set row_top 0

    # devices and their columns
    foreach device $devices {
        set name [lindex $device 0]
        set kind [lindex $device 1]
        box [on_grid $x]um [on_grid $row_bottom]um [on_grid $x]um [on_grid $row_bottom]um
        if {$kind eq "r"} {
            lassign $device name kind length top_net bottom_net
            magic::gencell sky130::[dict get $generators r] $name l $length nx 1 viagb 100
        } else {
            lassign $device name kind width length left_net gate_net right_net
            magic::gencell sky130::[dict get $generators $kind] $name w $width l $length \
                nf 1 m 1 guard 1 viagb 100 topc 1 botc 0
        }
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
        set left_column [expr {$left - $column}]
        set right_column [expr {$right + $column}]
        if {$kind eq "r"} {
            set middle [expr {($row_bottom + $top) / 2.0}]
            set top_contact [expr {$middle + $length / 2.0 + 1.5}]
            set bottom_contact [expr {$middle - $length / 2.0 - 1.5}]
            via_metal1_metal3 $centre $top_contact
            paint_box metal1 $centre [expr {$bottom_contact - 0.115}] $right_column [expr {$bottom_contact + 0.115}]
            via_metal1_metal3 $right_column $bottom_contact
            lappend columns [list $top_net $centre $top_contact] \
                [list $bottom_net $right_column $bottom_contact]
            set row_top [expr {max($row_top, $top_contact + 0.19)}]
        } else {
            set stripe [expr {$length / 2.0 + 0.145}]
            set jog [expr {$row_bottom + 0.475 + $width / 2.0}]
            paint_box metal1 $left_column [expr {$jog - 0.115}] [expr {$centre - $stripe}] [expr {$jog + 0.115}]
            paint_box metal1 [expr {$centre + $stripe}] [expr {$jog - 0.115}] $right_column [expr {$jog + 0.115}]
            via_metal1_metal3 $left_column $jog
            via_metal1_metal3 $right_column $jog
            set gate [expr {$top + 0.45}]
            paint_box metal1 [expr {$centre - 0.115}] [expr {$top - 0.55}] [expr {$centre + 0.115}] $gate
            via_metal1_metal3 $centre $gate
            lappend columns [list $left_net $left_column $jog] [list $gate_net $centre $gate] \
                [list $right_net $right_column $jog]
            set row_top [expr {max($row_top, $gate + 0.19)}]
        }
        set x [expr {$right + $gap}]
    }

    # strap
    set trunk [dict get $trunk_x $body]
    paint_box metal1 0.5 [expr {$row_bottom - 0.115}] [expr {$trunk + 0.16}] [expr {$row_bottom + 0.115}]
    via_metal1_metal3 $trunk $row_bottom
    via_metal3_metal4 $trunk $row_bottom
    dict lappend trunk_ends $body $row_bottom
    lappend pad_heights $row_bottom

    # tracks
    # Each net takes the lowest track free over its span, taken from the left;
    # a trunk's net runs on to the bay.
    set spans {}
    foreach column_entry $columns {
        lassign $column_entry net column_x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] from to
            dict set spans $net [list [expr {min($from, $column_x)}] [expr {max($to, $column_x)}]]
        } else {
            dict set spans $net [list $column_x $column_x]
        }
    }
    set wanted {}
    dict for {net span} $spans {
        lassign $span from to
        if {[dict exists $trunk_x $net]} { set to [dict get $trunk_x $net] }
        lappend wanted [list $net $from $to]
    }
    set track_ends {}
    set tracks {}
    set channel [expr {$row_top + 0.6}]
    set quiet_spans {}
    set other_spans {}
    foreach span [lsort -real -index 1 $wanted] {
        if {[lindex $span 0] in $quiet_nets} { lappend quiet_spans $span } else { lappend other_spans $span }
    }
    foreach span [concat $quiet_spans $other_spans] {
        lassign $span net from to
        set index 0
        while {$index < [llength $track_ends] && [lindex $track_ends $index] > $from - 0.9} {
            incr index
        }
        if {$index == [llength $track_ends]} {
            lappend track_ends $to
        } else {
            lset track_ends $index $to
        }
        if {$net in $quiet_nets} {
            # an empty track above it over its span
            if {$index + 1 == [llength $track_ends]} {
                lappend track_ends $to
            } else {
                lset track_ends [expr {$index + 1}] [expr {max([lindex $track_ends [expr {$index + 1}]], $to)}]
            }
        }
        set track_y [expr {$channel + 0.19 + $index * $track_pitch}]
        dict set tracks $net $track_y
        paint_box metal2 [expr {$from - 0.19}] [expr {$track_y - 0.19}] [expr {$to + 0.19}] [expr {$track_y + 0.19}]
        if {[dict exists $trunk_x $net]} {
            via_metal2_metal3 $to $track_y
            via_metal3_metal4 $to $track_y
            dict lappend trunk_ends $net $track_y
            lappend pad_heights $track_y
        }
    }
    foreach column_entry $columns {
        lassign $column_entry net column_x start
        set track_y [dict get $tracks $net]
        paint_box metal3 [expr {$column_x - 0.15}] $start [expr {$column_x + 0.15}] $track_y
        via_metal2_metal3 $column_x $track_y
    }
    set row_bottom [expr {$channel + [llength $track_ends] * $track_pitch + 1.2}]
}
set field_top [expr {$row_bottom - 1.0}]

# capacitors
# Each plate reaches its trunk on a metal3 wire at a height clear of the
# bay's pads; the top plate first runs out on metal4 beyond the reach of the
# bottom plate's spacing rules.
proc clear_height {start lowest highest} {
    # upwards from the start, then downwards from it
    for {set step 0} {$step < 2 * ($highest - $lowest) / 0.1} {incr step} {
        set height [expr {$start + ($step % 2 ? -1 : 1) * ($step + 1) / 2 * 0.1}]
        if {$height < $lowest + 0.8 || $height > $highest} { continue }
        set free 1
        foreach pad $::pad_heights {
            if {abs($pad - $height) < 0.8} { set free 0; break }
        }
        if {$free} {
            lappend ::pad_heights $height
            return $height
        }
    }
    error "no height between $lowest and $highest clears the bay's pads"
}
# A plate's wire starts its search at the lowest point its trunk already
# reaches, if that lies over the plate, so that the trunk grows no longer.
proc near_trunk {net lowest highest} {
    set heights [dict get $::trunk_ends $net]
    if {[llength $heights] == 0} { return $lowest }
    set low [tcl::mathfunc::min {*}$heights]
    if {$low > $lowest && $low < $highest - 1.0} { return $low }
    return $lowest
}
set plate_left [expr {$bay_end + 4.0}]
set y 2.0
set cell_right $plate_left
foreach capacitor $capacitors {
    lassign $capacitor name side top_net bottom_net
    set cell_right [expr {max($cell_right, $plate_left + $side + 1.0)}]
    box [on_grid [expr {$plate_left - 0.2}]]um [on_grid $y]um [on_grid [expr {$plate_left - 0.2}]]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1 \
        wmax 45 lmax 45
    set plate_bottom [expr {$y + 0.2}]
    set plate_top [expr {$plate_bottom + $side - 1.0}]
    set height [clear_height [near_trunk $bottom_net [expr {$plate_bottom + 1.0}] $plate_top] $plate_bottom $plate_top]
    set trunk [dict get $trunk_x $bottom_net]
    paint_box metal3 [expr {$trunk - 0.25}] [expr {$height - 0.2}] [expr {$plate_left + 0.5}] [expr {$height + 0.2}]
    via_metal3_metal4 $trunk $height
    dict lappend trunk_ends $bottom_net $height
    set height [clear_height [near_trunk $top_net [expr {$plate_bottom + 3.0}] $plate_top] $plate_bottom $plate_top]
    set trunk [dict get $trunk_x $top_net]
    paint_box metal4 [expr {$plate_left - 2.45}] [expr {$height - 0.25}] [expr {$plate_left + 1.0}] [expr {$height + 0.25}]
    via_metal3_metal4 [expr {$plate_left - 2.2}] $height
    paint_box metal3 [expr {$trunk - 0.25}] [expr {$height - 0.2}] [expr {$plate_left - 2.2}] [expr {$height + 0.2}]
    via_metal3_metal4 $trunk $height
    dict lappend trunk_ends $top_net $height
    dict set plate_of $top_net $height
    set y [expr {$y + $side + 2.5}]
}
set cell_top [expr {max($field_top, $y)}]

# substrate taps
# A p-tap ring round the capacitor column and one round the whole cell, both
# on the soft-start row's VSS strap, which runs on from the bay to them.
ptap_ring [expr {$plate_left - 1.8}] 0.5 [expr {$cell_right + 0.6}] [expr {$y - 1.0}]
ptap_ring -1.2 -0.6 [expr {$cell_right + 1.8}] [expr {$cell_top + 1.2}]
paint_box metal1 -0.9 1.885 [expr {$plate_left - 1.5}] 2.115
set cell_top [expr {$cell_top + 1.6}]
set cell_right [expr {$cell_right + 2.2}]

# trunks and ports
# GP and GN leave on the east edge, on metal5 over their Miller capacitors
# from the wires that reach the top plates, towards the pass stage, so that
# their trunks end at their last row; the other ports run up to the top edge
# and are labelled there.
set east_ports {GP GN}
foreach net $trunk_nets {
    set trunk [dict get $trunk_x $net]
    set heights [dict get $trunk_ends $net]
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    if {$net in $ports && $net ni $east_ports} { set high $cell_top }
    paint_box metal4 [expr {$trunk - 0.2}] [expr {$low - 0.25}] [expr {$trunk + 0.2}] [expr {$high + 0.25}]
}
foreach net $east_ports {
    set height [dict get $plate_of $net]
    set via_x [expr {$plate_left - 1.0}]
    paint_box metal4 [expr {$via_x - 0.6}] [expr {$height - 0.6}] [expr {$via_x + 0.6}] [expr {$height + 0.6}]
    square via4 $via_x $height 0.59
    paint_box metal5 [expr {$via_x - 0.8}] [expr {$height - 0.8}] $cell_right [expr {$height + 0.8}]
    box [on_grid [expr {$cell_right - 0.8}]]um [on_grid [expr {$height - 0.8}]]um [on_grid $cell_right]um [on_grid [expr {$height + 0.8}]]um
    label $net center metal5
    port make
}
foreach net [lmap net $ports {expr {$net in $east_ports ? [continue] : $net}}] {
    set trunk [dict get $trunk_x $net]
    paint_box metal4 [expr {$trunk - 0.2}] [expr {$cell_top - 0.5}] [expr {$trunk + 0.2}] [expr {$cell_top + 0.25}]
    label $net center metal4
    port make
}

# port class and use, for the LEF
foreach {net class use} {
    VIN inout power  VSS inout ground  VOUT input analog  FB input analog
    VREF input analog  GP output analog  GN output analog  EN_AMP input signal
    RELEASE input signal  NB input analog  PB input analog
} {
    port $net class $class
    port $net use $use
}

# every cell, so that ldo_core.mag reopens with its devices
select top cell
lassign [placed_box] left bottom right top
puts "ldo_core: [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um"
writeall force
gds write ldo_core.gds
lef write ldo_core.lef -hide
quit -noprompt
