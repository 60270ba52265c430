# ------------------------------------------------------------------------------
# ldo_core.tcl  the core cell, drawn from the kit's device generators
# ------------------------------------------------------------------------------
# Run in build/layout (make layout); writes ldo_core.mag and ldo_core.gds there.
# Devices stand in rows of one type, each in its own guard ring; the rings of a
# row share a metal1 strap along their bottom edge. Every terminal rises on its
# own metal3 column to a metal2 track in the channel above its row. Nets that
# leave a row run on metal4 trunks in a bay right of the rows; the MIM
# capacitors stand right of the bay, since no metal3 may pass under them.

# units
set scale 200.0
proc on_grid {v} { return [format %.3f [expr {round($v * $::scale) / $::scale}]] }
proc rect {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}
proc bbox_um {} {
    return [lmap v [box values] {expr {$v / $::scale}}]
}

# via stacks
proc stack13 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via23 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via34 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc stack24 {x y} {
    via23 $x $y
    via34 $x $y
}
proc stack14 {x y} {
    stack13 $x $y
    via34 $x $y
}

# the devices, row by row from the bottom
# MOS: name kind W L left-net gate-net right-net (left and right are the two
# diffusions); resistor: name r l top-net bottom-net. Nets of ldo_ea and
# ldo_classab that share a name are told apart by ea_ and ab_.
set kinds {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
           p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
           r sky130_fd_pr__res_high_po_0p35}
set rows {}

# recycling mirrors, interdigitated: XML at 2 4 6 8, XMR at 1 3 5 7 9, both
# centred on XMR0; dummies at the ends
lappend rows {VSS {
    {mirror_dummy_l n 1 2 VSS VSS VSS}
    {ea_XMR1 n 1 2 VSS ea_DR GN}
    {ea_XML2 n 1 2 VSS ea_DL ea_XL}
    {ea_XMR2 n 1 2 VSS ea_DR GN}
    {ea_XML0 n 1 2 VSS ea_DL ea_DL}
    {ea_XMR0 n 1 2 VSS ea_DR ea_DR}
    {ea_XML1 n 1 2 VSS ea_DL ea_DL}
    {ea_XMR3 n 1 2 VSS ea_DR GN}
    {ea_XML3 n 1 2 VSS ea_DL ea_XL}
    {ea_XMR4 n 1 2 VSS ea_DR GN}
    {mirror_dummy_r n 1 2 VSS VSS VSS}
    {ea_XMCD n 1 8 ea_VCS ea_VCN ea_VCN}
}}

# class-AB NMOS: XRFN amid the six floating-pair copies, XRN stack beside
lappend rows {VSS {
    {ab_XSP0 nl 4 2 VSS ab_SP ab_SP}
    {ab_XSP1 nl 4 2 VSS ab_SP ab_QP}
    {ab_XIEP n 1 4 VSS ab_NBA VBFP}
    {ab_XIDP n 1 8 VSS ab_NBA ab_VCP}
    {ab_XDN nl 1 0.5 VOUT ab_VCN ab_VCN}
    {ab_XIB n 1 4 VSS ab_NBA ab_BN}
    {ab_XRN n 3 0.15 VSS ab_BN ab_DN}
    {ab_XCN nl 2 0.5 ab_DN ab_VCN VBFN}
    {ab_XMFN1 nl 2 0.5 GN VBFN GP}
    {ab_XMFN2 nl 2 0.5 GN VBFN GP}
    {ab_XMFN3 nl 2 0.5 GN VBFN GP}
    {ab_XRFN nl 2 0.5 ab_BN VBFN VIN}
    {ab_XMFN4 nl 2 0.5 GN VBFN GP}
    {ab_XMFN5 nl 2 0.5 GN VBFN GP}
    {ab_XMFN6 nl 2 0.5 GN VBFN GP}
}}

# switches, cascode bias, degeneration and zero resistors; the four
# degeneration resistors in the order of the input pair above, dummies at the ends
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
    {ab_XORN n 0.5 0.15 VSS ab_RLB VBFN}
    {ea_XMCE nl 10 0.5 VSS ea_VCS ea_VCS}
    {ea_XMC nl 8 0.5 ea_XL ea_VCN ea_Y}
    {degeneration_dummy_l r 20 VSS VSS}
    {ea_XRPA r 20 ea_TAIL ea_SPA}
    {ea_XRNA r 20 ea_TAIL ea_SNA}
    {ea_XRNB r 20 ea_TAIL ea_SNB}
    {ea_XRPB r 20 ea_TAIL ea_SPB}
    {degeneration_dummy_r r 20 VSS VSS}
    {cc_XRZN r 1 VOUT cc_ZN}
    {cc_XRZP r 6 VOUT cc_ZP}
}}

# input pair in common centroid, INP halves outside, with dummies; output
# mirror with its diode in the middle; the PMOS replica stack
lappend rows {VIN {
    {ab_XIA p 2 4 VIN ab_PBA ab_AP}
    {ab_XRP p 12 0.18 VIN ab_AP ab_DP}
    {ab_XCP pl 5 0.5 ab_DP ab_VCP ab_SP}
    {ab_XDP pl 2.5 0.5 VOUT ab_VCP ab_VCP}
    {pair_dummy_l pl 8 2 VIN VIN VIN}
    {ea_XM1A pl 8 2 ea_SPA FB ea_XL}
    {ea_XM2A pl 8 2 ea_SNA VREF ea_DL}
    {ea_XM2B pl 8 2 ea_SNB VREF ea_DL}
    {ea_XM1B pl 8 2 ea_SPB FB ea_DR}
    {pair_dummy_r pl 8 2 VIN VIN VIN}
    {ea_XMP7 pl 2 1 VIN ea_Y GP}
    {ea_XMP8 pl 2 1 VIN ea_Y GP}
    {ea_XMP6 pl 2 1 VIN ea_Y ea_Y}
    {ea_XMP9 pl 2 1 VIN ea_Y GP}
    {ea_XMP10 pl 2 1 VIN ea_Y GP}
}}

# tail: ten bias units
set tail {}
for {set i 0} {$i < 10} {incr i} {
    lappend tail [list ea_XMT$i p 2 4 VIN ea_PBA ea_TAIL]
}
lappend rows [list VIN $tail]

# class-AB PMOS: XRFP amid the six floating-pair copies
lappend rows {VIN {
    {ea_XMCB p 2 8 VIN ea_PBA ea_VCN}
    {ab_XIDN p 2 8 VIN ab_PBA ab_VCN}
    {ab_XIEN p 2 4 VIN ab_PBA VBFN}
    {ab_XQP0 p 2 4 VIN ab_QP ab_QP}
    {ab_XQP1 p 2 4 VIN ab_QP VBFP}
    {ab_XMFP1 pl 2 0.5 GP VBFP GN}
    {ab_XMFP2 pl 2 0.5 GP VBFP GN}
    {ab_XMFP3 pl 2 0.5 GP VBFP GN}
    {ab_XRFP pl 2 0.5 ab_AP VBFP VSS}
    {ab_XMFP4 pl 2 0.5 GP VBFP GN}
    {ab_XMFP5 pl 2 0.5 GP VBFP GN}
    {ab_XMFP6 pl 2 0.5 GP VBFP GN}
}}

# PMOS switches
lappend rows {VIN {
    {ea_XIP p 1 0.15 VIN EN_AMP ea_ENB}
    {ea_XPBP p 1 0.15 ea_PBA ea_ENB PB}
    {ea_XPBU p 1 0.15 VIN EN_AMP ea_PBA}
    {ea_XOFY p 0.5 0.15 VIN EN_AMP ea_Y}
    {ab_XIP p 1 0.15 VIN EN_AMP ab_ENB}
    {ab_XPBP p 1 0.15 ab_PBA ab_ENB PB}
    {ab_XPBU p 1 0.15 VIN EN_AMP ab_PBA}
    {ab_XNBP p 1 0.15 ab_NBA ab_ENB NB}
    {ab_XRLP p 1 0.5 VIN RELEASE ab_RLB}
    {ab_XOFP p 0.5 0.15 VIN EN_AMP VBFP}
    {ab_XORP p 0.5 0.15 VIN RELEASE VBFP}
}}

# MIM capacitors, bottom to top: name side top-net bottom-net
set mims {
    {cc_XCCN 41.7 cc_ZN GN}
    {cc_XCCP 31.5 cc_ZP GP}
    {ab_XCFP 15 VBFP VIN}
    {ab_XCFN 15 VBFN VSS}
}
set ports {VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB}

# spacing
set gap 1.9          ;# between rings: two columns, pads 0.35 apart
set column 0.585     ;# a diffusion's column beyond the ring's centre line
set pitch 0.56       ;# metal2 tracks
set trunk_pitch 0.8  ;# metal4 trunks, metal3 pads of 0.5 on adjacent tracks

proc device_width {dev} {
    lassign $dev name kind
    if {$kind eq "r"} { return 1.48 }
    return [expr {[lindex $dev 3] + 1.43}]
}

# nets: the rows each one meets; trunks for those in more than one row, the
# ports and the capacitors' nets
set field_width 0
set row_index 0
foreach row $rows {
    lassign $row body devices
    set width 0
    foreach dev $devices {
        set width [expr {$width + [device_width $dev] + $gap}]
        foreach net [lrange $dev [expr {[lindex $dev 1] eq "r" ? 3 : 4}] end] {
            dict lappend net_rows $net $row_index
        }
    }
    dict lappend net_rows $body $row_index
    set field_width [expr {max($field_width, $width)}]
    incr row_index
}
set trunk_nets $ports
dict for {net used} $net_rows {
    if {[llength [lsort -unique $used]] > 1 && [lsearch $trunk_nets $net] < 0} {
        lappend trunk_nets $net
    }
}
foreach mim $mims {
    foreach net [lrange $mim 2 3] {
        if {[lsearch $trunk_nets $net] < 0} { lappend trunk_nets $net }
    }
}
set bay_x [expr {$field_width + 1.0}]
set trunk_x {}
set i 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$bay_x + 0.4 + $i * $trunk_pitch}]
    dict set trunk_y $net {}
    incr i
}
set bay_end [expr {$bay_x + $i * $trunk_pitch}]

load ldo_core -force
set stack_y {}       ;# heights of metal3 pads in the bay

# rows
set y0 2.0
set row_index 0
foreach row $rows {
    lassign $row body devices
    set x [expr {$gap / 2.0}]
    set columns {}
    set top 0
    foreach dev $devices {
        lassign $dev name kind
        box [on_grid $x]um [on_grid $y0]um [on_grid $x]um [on_grid $y0]um
        if {$kind eq "r"} {
            lassign $dev name kind l top_net bottom_net
            magic::gencell sky130::[dict get $kinds r] $name l $l nx 1 viagb 100
        } else {
            lassign $dev name kind w l left gate right
            magic::gencell sky130::[dict get $kinds $kind] $name w $w l $l nf 1 m 1 \
                guard 1 viagb 100 topc 1 botc 0
        }
        # the ring's centre line is the device's boundary, a fixed margin
        # inside the generated cell's bounding box
        lassign [bbox_um] bx0 by0 bx1 by1
        set margin [expr {$x - $bx0}]
        set x0 $x
        set x1 [expr {$bx1 - $margin}]
        set y1 [expr {$by1 - $margin}]
        if {abs(($x1 - $x0) - [device_width $dev]) > 0.01} {
            error "$name is [expr {$x1 - $x0}] um wide, not [device_width $dev]"
        }
        set cx [expr {($x0 + $x1) / 2.0}]
        set left_x [expr {$x0 - $column}]
        set right_x [expr {$x1 + $column}]
        if {$kind eq "r"} {
            set cy [expr {($y0 + $y1) / 2.0}]
            set top_y [expr {$cy + $l / 2.0 + 1.5}]
            set bottom_y [expr {$cy - $l / 2.0 - 1.5}]
            stack13 $cx $top_y
            lappend columns [list $top_net $cx $top_y]
            rect m1 $cx [expr {$bottom_y - 0.115}] $right_x [expr {$bottom_y + 0.115}]
            stack13 $right_x $bottom_y
            lappend columns [list $bottom_net $right_x $bottom_y]
            set top [expr {max($top, $top_y + 0.19)}]
        } else {
            set offset [expr {$l / 2.0 + 0.145}]
            set jog_y [expr {$y0 + 0.475 + $w / 2.0}]
            rect m1 $left_x [expr {$jog_y - 0.115}] [expr {$cx - $offset}] [expr {$jog_y + 0.115}]
            rect m1 [expr {$cx + $offset}] [expr {$jog_y - 0.115}] $right_x [expr {$jog_y + 0.115}]
            stack13 $left_x $jog_y
            stack13 $right_x $jog_y
            set gate_y [expr {$y1 + 0.45}]
            rect m1 [expr {$cx - 0.115}] [expr {$y1 - 0.55}] [expr {$cx + 0.115}] $gate_y
            stack13 $cx $gate_y
            lappend columns [list $left $left_x $jog_y] [list $gate $cx $gate_y] \
                [list $right $right_x $jog_y]
            set top [expr {max($top, $gate_y + 0.19)}]
        }
        set x [expr {$x1 + $gap}]
    }

    # strap of the rings to the body's trunk
    set strap_x [dict get $trunk_x $body]
    rect m1 0.5 [expr {$y0 - 0.115}] [expr {$strap_x + 0.16}] [expr {$y0 + 0.115}]
    stack14 $strap_x $y0
    dict lappend trunk_y $body $y0
    lappend stack_y $y0

    # tracks: each net one, taken first-fit from the left; trunk nets run on
    # to the bay
    set spans {}
    foreach c $columns {
        lassign $c net cx
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $cx)}] [expr {max($b, $cx)}]]
        } else {
            dict set spans $net [list $cx $cx]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span a b
        if {[dict exists $trunk_x $net]} { set b [dict get $trunk_x $net] }
        lappend order [list $net $a $b]
    }
    set track_end {}
    set track_of {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net a b
        set k 0
        while {$k < [llength $track_end] && [lindex $track_end $k] > $a - 0.9} { incr k }
        if {$k == [llength $track_end]} { lappend track_end $b } else { lset track_end $k $b }
        dict set track_of $net [list $k $a $b]
    }
    set channel_y [expr {$top + 0.6}]
    dict for {net t} $track_of {
        lassign $t k a b
        set ty [expr {$channel_y + 0.19 + $k * $pitch}]
        dict set track_of $net [list $k $a $b $ty]
        rect m2 [expr {$a - 0.19}] [expr {$ty - 0.19}] [expr {$b + 0.19}] [expr {$ty + 0.19}]
        if {[dict exists $trunk_x $net]} {
            stack24 $b $ty
            dict lappend trunk_y $net $ty
            lappend stack_y $ty
        }
    }
    foreach c $columns {
        lassign $c net cx cy
        set ty [lindex [dict get $track_of $net] 3]
        rect m3 [expr {$cx - 0.15}] $cy [expr {$cx + 0.15}] $ty
        via23 $cx $ty
    }
    set y0 [expr {$channel_y + [llength $track_end] * $pitch + 1.2}]
    incr row_index
}
set field_top [expr {$y0 - 1.0}]

# capacitors beside the bay, each tied by a metal3 hop at a height clear of
# the bay's pads
proc clear_y {y low high} {
    while {$y < $high} {
        set free 1
        foreach s $::stack_y {
            if {abs($s - $y) < 0.8} { set free 0; break }
        }
        if {$free} { lappend ::stack_y $y; return $y }
        set y [expr {$y + 0.1}]
    }
    error "no height free for a capacitor's hop between $low and $high"
}
set capm_x [expr {$bay_end + 4.0}]
set y 2.0
foreach mim $mims {
    lassign $mim name side top_net bottom_net
    box [on_grid [expr {$capm_x - 0.2}]]um [on_grid $y]um [on_grid [expr {$capm_x - 0.2}]]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1 \
        wmax 45 lmax 45
    set capm_y [expr {$y + 0.2}]
    # bottom plate: its metal3 runs out to the trunk
    set hop [clear_y [expr {$capm_y + 1.0}] $capm_y [expr {$capm_y + $side - 1.0}]]
    set tx [dict get $trunk_x $bottom_net]
    rect m3 [expr {$tx - 0.25}] [expr {$hop - 0.2}] [expr {$capm_x + 0.5}] [expr {$hop + 0.2}]
    via34 $tx $hop
    dict lappend trunk_y $bottom_net $hop
    # top plate: metal4 out past the plate's reach, down to metal3
    set hop [clear_y [expr {$capm_y + $side / 2.0}] $capm_y [expr {$capm_y + $side - 1.0}]]
    set tx [dict get $trunk_x $top_net]
    rect m4 [expr {$capm_x - 2.45}] [expr {$hop - 0.25}] [expr {$capm_x + 1.0}] [expr {$hop + 0.25}]
    via34 [expr {$capm_x - 2.2}] $hop
    rect m3 [expr {$tx - 0.25}] [expr {$hop - 0.2}] [expr {$capm_x - 2.2}] [expr {$hop + 0.2}]
    via34 $tx $hop
    dict lappend trunk_y $top_net $hop
    set y [expr {$y + $side + 2.5}]
}
set top [expr {max($field_top, $y)}]

# trunks; the ports run up to the top edge and are labelled there
foreach net $trunk_nets {
    set tx [dict get $trunk_x $net]
    set ys [dict get $trunk_y $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {[lsearch $ports $net] >= 0} { set high $top }
    rect m4 [expr {$tx - 0.2}] [expr {$low - 0.25}] [expr {$tx + 0.2}] [expr {$high + 0.25}]
}
foreach net $ports {
    set tx [dict get $trunk_x $net]
    box [on_grid [expr {$tx - 0.2}]]um [on_grid [expr {$top - 0.5}]]um [on_grid [expr {$tx + 0.2}]]um [on_grid [expr {$top + 0.25}]]um
    label $net center metal4
    port make
}

select top cell
puts "ldo_core: [bbox_um]"
save ldo_core
gds write ldo_core.gds
quit -noprompt
