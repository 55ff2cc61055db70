# ----------------------------------------------------------------------
# ring.tcl  Magic drawing of the ring cell
# ----------------------------------------------------------------------
# Run in the output folder with the kit's magicrc. Any parameter below
# can be set before this file is sourced.

foreach {name value} {
    stage_width_p  6.4
    stage_width_n  3.2
} {
    if {![info exists $name]} { set $name $value }
}

# ----------------------------------------------------------------------
# Band bank
# ----------------------------------------------------------------------

# Plate side by bit, in um, as netlisted
set band_plates {1.37 1.96 2.79 3.97 5.635 7.995 11.325}

# MIM rules
set rim        0.6
set m5_space   0.24
set tm1_width  1.64

# Column D stacking gap
set stack_gap  0.6

# Contact inset of the plates on the bank's upper edge
set plate_inset 1.5

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc put_label {text layer x y port} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
               [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# One cap_cmim with its lower-left bottom-plate corner at x, y.
# The PCell centres its plate on the cell origin, so a side that is an odd
# multiple of 5 nm comes out 5 nm wide. Those plates (bits 4 to 6) are
# painted from layers instead, with the PCell's 0.2 um contact inset.
# Bit 0's contact is inset 0.1 um, because at 0.2 um the 0.36 um border of
# the via leaves no room for a 0.42 um cut in a 1.37 um plate.
proc band_plate {name side x y {inset_bottom 0.2} {inset_top 0.2}} {
    global rim

    if {round($side * 1000) % 10 == 0} {
        set params [list w $side l $side wmin 1.14 lmin 1.14]
        if {$side < 1.5} { lappend params cap_surround 0.1 }
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        magic::gencell sg13g2::cap_cmim $name {*}$params
        return
    }

    set outer [expr {$side + 2 * $rim}]
    paint_box metal5 $x $y [expr {$x + $outer}] [expr {$y + $outer}]
    set x0 [expr {$x + $rim}]
    set y0 [expr {$y + $rim}]
    paint_box mimcap $x0 $y0 [expr {$x0 + $side}] [expr {$y0 + $side}]
    paint_box mimcc [expr {$x0 + 0.2}] [expr {$y0 + $inset_bottom}] \
        [expr {$x0 + $side - 0.2}] [expr {$y0 + $side - $inset_top}]
}

# One bank of seven plates in four columns with its lower-left corner at
# x, y: bit 6, bit 5, bits 4 and 3, bits 2 to 0. The node is strapped on
# TopMetal1 and each bottom plate is labelled on its own Metal5 rim.
# Returns the bank's outline.
proc band_bank {x y tag node banks {ports 0}} {
    global band_plates rim m5_space tm1_width stack_gap

    foreach bit {0 1 2 3 4 5 6} {
        set side($bit)  [lindex $band_plates $bit]
        set plate($bit) [expr {$side($bit) + 2 * $rim}]
    }
    set height $plate(6)

    # Column origins
    set col_a $x
    set col_b [expr {$col_a + $plate(6) + $m5_space}]
    set col_c [expr {$col_b + $plate(5) + $m5_space}]
    set col_d [expr {$col_c + $plate(4) + $m5_space}]
    set right [expr {$col_d + $plate(2)}]

    # Bottom-plate corners
    set at(6) [list $col_a $y]
    set at(5) [list $col_b $y]
    set at(3) [list $col_c $y]
    set at(4) [list $col_c [expr {$y + $height - $plate(4)}]]
    set at(0) [list [expr {$col_d + ($plate(2) - $plate(0)) / 2}] $y]
    set at(1) [list [expr {$col_d + ($plate(2) - $plate(1)) / 2}] \
                    [expr {$y + $plate(0) + $stack_gap}]]
    set at(2) [list $col_d [expr {$y + $height - $plate(2)}]]

    # Node strap
    # The run across the columns keeps 1.7 um below bit 4's contact, as
    # TopMetal1's notch rule (TM1.b, 1.64 um) applies to the node's own
    # straps and plates too.
    set strap_y1 [expr {[lindex $at(4) 1] + $rim + 0.2 - 1.7}]
    set strap_y0 [expr {$strap_y1 - $tm1_width}]

    # Plates. The contacts of the plates on the bank's upper and lower
    # edges (bits 6, 5 and 4) stop short of those edges, which keeps their
    # TopMetal1 away from the banks of the slices above and below: the
    # lower ones end level with the strap, the upper ones plate_inset
    # below the top.
    global plate_inset
    foreach bit {0 1 2 3 4 5 6} {
        lassign $at($bit) px py
        set low 0.2
        set high 0.2
        if {$bit == 6 || $bit == 5} { set low [expr {$strap_y0 - $py - $rim}] }
        if {$bit == 6 || $bit == 4} { set high $plate_inset }
        band_plate CB${bit}_$tag $side($bit) $px $py $low $high
    }
    paint_box metal6 [expr {$col_a + 1.0}] $strap_y0 \
        [expr {$col_d + ($plate(2) + $tm1_width) / 2}] $strap_y1

    set mid_c [expr {$col_c + $plate(4) / 2}]
    paint_box metal6 [expr {$mid_c - $tm1_width / 2}] [expr {$y + $plate(3) / 2}] \
        [expr {$mid_c + $tm1_width / 2}] [expr {[lindex $at(4) 1] + $plate(4) / 2}]

    set mid_d [expr {$col_d + $plate(2) / 2}]
    paint_box metal6 [expr {$mid_d - $tm1_width / 2}] [expr {$y + $plate(0) / 2}] \
        [expr {$mid_d + $tm1_width / 2}] [expr {[lindex $at(2) 1] + $plate(2) / 2}]

    # Labels
    put_label $node metal6 [expr {$col_a + $plate(6) / 2}] \
        [expr {($strap_y0 + $strap_y1) / 2}] $ports
    foreach bit {0 1 2 3 4 5 6} {
        lassign $at($bit) px py
        paint_box metal5 [expr {$px + 0.1}] [expr {$py + 0.1}] \
            [expr {$px + 0.5}] [expr {$py + 0.5}]
        put_label [lindex $banks $bit] metal5 [expr {$px + 0.3}] \
            [expr {$py + 0.3}] $ports
    }

    return [list $x $y $right [expr {$y + $height}]]
}


# ----------------------------------------------------------------------
# Bank switches
# ----------------------------------------------------------------------

# Switch by bit, as netlisted: total width (um) and finger count
set band_switches {{0.15 1} {0.3 1} {0.6 2} {1.2 2} {2.4 2} {4.8 4} {9.6 8}}

# Strip under the bank, from the rail up to the gate ports
set strip_top   3.0
set rail_top    0.46
set channel_y0  0.80

# Plate rim row for the Via4 cuts, below every MIM of the lower edge
set rim_via_y   0.30

# Contact coverage (%) of fingers 1 um wide or more. Half coverage still
# leaves two contacts a strip and takes about 1.6 fF of Metal1 coupling
# off the node at band 0, where every bank net loads it through its MIM.
set switch_cover 50

# Bottom plates {x0 y0 x1 y1} by bit, as band_bank places them with the
# bank's corner at the origin
proc band_plate_boxes {} {
    global band_plates rim m5_space stack_gap

    foreach bit {0 1 2 3 4 5 6} {
        set plate($bit) [expr {[lindex $band_plates $bit] + 2 * $rim}]
    }
    set height $plate(6)
    set col_b [expr {$plate(6) + $m5_space}]
    set col_c [expr {$col_b + $plate(5) + $m5_space}]
    set col_d [expr {$col_c + $plate(4) + $m5_space}]

    set at(6) [list 0 0]
    set at(5) [list $col_b 0]
    set at(3) [list $col_c 0]
    set at(4) [list $col_c [expr {$height - $plate(4)}]]
    set at(0) [list [expr {$col_d + ($plate(2) - $plate(0)) / 2}] 0]
    set at(1) [list [expr {$col_d + ($plate(2) - $plate(1)) / 2}] \
                    [expr {$plate(0) + $stack_gap}]]
    set at(2) [list $col_d [expr {$height - $plate(2)}]]

    set boxes {}
    foreach bit {0 1 2 3 4 5 6} {
        lassign $at($bit) px py
        lappend boxes [list $px $py [expr {$px + $plate($bit)}] [expr {$py + $plate($bit)}]]
    }
    return $boxes
}

# Via tiles of the given layers over one box. Magic cuts each tile with
# 0.19 um squares 5 nm inside it.
proc paint_vias {layers x0 y0 x1 y1} {
    foreach layer $layers { paint_box $layer $x0 $y0 $x1 $y1 }
}

# Finger width, contact pitch and device width of the kit's nmos PCell.
# Diffusion contacts of a finger under 0.3 um are pushed out 0.03 um.
proc switch_geometry {width fingers} {
    set w [expr {$width / $fingers}]
    set pitch [expr {$w < 0.3 ? 0.57 : 0.51}]
    return [list $w $pitch [expr {$fingers * $pitch + 0.3}]]
}

# One switch with the lower-left corner of its device at x, y. The PCell
# puts its drain on the outer diffusions, so its odd strips are used as
# the bank side and the even ones as vss: the bank diffusion is the
# shared inner one whenever nf is even. Returns {drains gate_x gate_y},
# each drain as {x pad_y0 pad_y1 pad_half_width} of its Metal2 to Metal4
# pad.
proc bank_switch {name width fingers x y} {
    global strip_top rail_top switch_cover

    lassign [switch_geometry $width $fingers] w pitch device_w
    set cover [expr {$w >= 1.0 ? $switch_cover : 100}]
    # The gate contact of a finger under 0.3 um also moves out
    set poly_reach [expr {$w < 0.3 ? 0.22 + (0.3 - $w) / 2 : 0.22}]
    set device_h [expr {0.18 + $w + $poly_reach + 0.15}]

    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf $fingers \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0 \
        diffcov $cover

    set yc [expr {$y + 0.18 + $w / 2}]
    set gate_bar [expr {$y + $device_h - 0.15}]
    set drains {}

    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + 0.15 + $k * $pitch}]

        # Sources down to the rail
        if {$k % 2 == 0} {
            paint_box metal1 [expr {$xs - 0.13}] [expr {$rail_top - 0.1}] \
                [expr {$xs + 0.13}] $yc
            continue
        }

        # Drain: Via1 to Via3 on the strip, pads on Metal2 and Metal3
        if {$w >= 0.6} {
            set m1_half [expr {($w - 0.14) * $cover / 200.0}]
            set v0 [expr {$yc - $m1_half + 0.05}]
            set v1 [expr {$yc + $m1_half - 0.05}]
            set p0 [expr {$v0 - 0.05}]
        } else {
            # Strip too short for a cut: Metal1 grows downward and
            # sideways only, to keep its 0.18 um from the gate contact
            set v1 [expr {$yc + 0.035}]
            set v0 [expr {$v1 - 0.2}]
            paint_box metal1 [expr {$xs - 0.16}] [expr {$v0 - 0.045}] \
                [expr {$xs + 0.16}] [expr {$yc + 0.08}]
            set p0 [expr {$v1 + 0.05 - 0.4}]
        }
        # Pads as narrow as their least area allows, as every fringe to
        # the source strips loads the node through the MIM while off
        set p1 [expr {$v1 + 0.05}]
        set half [expr {max(0.1, ceil(0.145 / ($p1 - $p0) / 0.01) * 0.005)}]
        foreach layer {metal2 metal3 metal4} {
            paint_box $layer [expr {$xs - $half}] $p0 [expr {$xs + $half}] $p1
        }
        paint_vias {via1 via2 via3} [expr {$xs - 0.1}] $v0 [expr {$xs + 0.1}] $v1
        lappend drains [list $xs $p0 $p1 $half]
    }

    # Gate: Metal1 up from the contact bar to a Via1 0.21 um above the
    # drain pads, then Metal2 to the top of the strip
    set pad_top [lindex $drains 0 2]
    set gate_x [expr {$x + $device_w / 2}]
    set gate_y [grid [expr {max($gate_bar + 0.065, $pad_top + 0.21 + 0.145)}]]
    paint_box metal1 [expr {$gate_x - 0.145}] $gate_bar \
        [expr {$gate_x + 0.145}] [expr {$gate_y + 0.145}]
    paint_box metal2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.145}] \
        [expr {$gate_x + 0.1}] $strip_top
    paint_vias via1 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] \
        [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]

    return [list $drains $gate_x $gate_y]
}

# ----------------------------------------------------------------------
# Bank slice
# ----------------------------------------------------------------------

# The band bank with its seven switches in a strip along its lower edge,
# y 0 to 3 um. Bits 6, 5, 3 and 0 sit under their own plates and drop
# Metal4 to a Via4 row on the plate's lower rim, outside the MIM. Bits 4,
# 1 and 2, whose plates stand higher, climb on Metal4 to their plate's
# rim. The rest of the area under the plates is left free up to Metal3.
# Returns the outline.
proc ring_bankslice {cell} {
    global band_switches strip_top rail_top channel_y0 rim_via_y

    cellname create $cell
    load $cell
    box values 0 0 0 0

    set banks {}
    foreach bit {0 1 2 3 4 5 6} { lappend banks "bank\[$bit\]" }
    set outline [band_bank 0 0 0 node $banks 0]
    lassign $outline - - right top
    set plates [band_plate_boxes]

    # Switch centres. Bit 4 stands in the gap right of bit 3's plate, and
    # bits 2, 0 and 1 share column D from left to right.
    lassign [lindex $plates 3] bit3_x0 - bit3_x1
    lassign [lindex $plates 4] - bit4_y0
    lassign [lindex $plates 0] bit0_x0 - bit0_x1
    lassign [lindex $plates 1] - bit1_y0 bit1_x1
    lassign [lindex $plates 2] bit2_x0 bit2_y0
    foreach bit {6 5} {
        lassign [lindex $plates $bit] x0 - x1
        set centre($bit) [expr {($x0 + $x1) / 2}]
    }
    set centre(3) [expr {$bit3_x0 + 1.6}]
    set centre(4) [expr {$bit3_x1 + 0.53}]
    set centre(2) [expr {$bit2_x0 + 0.71}]
    set centre(0) [expr {($bit0_x0 + $bit0_x1) / 2 + 0.08}]
    set centre(1) [expr {$bit1_x1 - 0.4}]

    # Switches
    foreach bit {0 1 2 3 4 5 6} {
        lassign [lindex $band_switches $bit] width fingers
        set device_w [lindex [switch_geometry $width $fingers] 2]
        set x0 [grid [expr {$centre($bit) - $device_w / 2}]]
        set placed($bit) [bank_switch MB$bit $width $fingers $x0 \
            [expr {$channel_y0 - 0.18}]]
    }

    # Plates on the lower edge: Metal4 down to the rim, one Via4 a drain
    foreach bit {0 3 5 6} {
        foreach drain [lindex $placed($bit) 0] {
            lassign $drain xs p0 - half
            paint_box metal4 [expr {$xs - $half}] [expr {$rim_via_y - 0.145}] \
                [expr {$xs + $half}] $p0
            paint_vias via4 [expr {$xs - 0.1}] [expr {$rim_via_y - 0.1}] \
                [expr {$xs + 0.1}] [expr {$rim_via_y + 0.1}]
        }
    }

    # Bit 4: up the gap beside bit 3's plate to bit 4's lower rim
    lassign [lindex $placed(4) 0 0] xs p0
    set via_y [expr {$bit4_y0 + 0.3}]
    paint_box metal4 [expr {$xs - 0.2}] $p0 [expr {$xs + 0.2}] [expr {$via_y + 0.145}]
    paint_vias via4 [expr {$xs - 0.1}] [expr {$via_y - 0.1}] \
        [expr {$xs + 0.1}] [expr {$via_y + 0.1}]

    # Bit 1: up beside bit 0's plate to bit 1's lower rim
    lassign [lindex $placed(1) 0 0] xs p0
    set via_y [expr {$bit1_y0 + 0.3}]
    paint_box metal4 [expr {$xs - 0.2}] $p0 [expr {$xs + 0.2}] [expr {$via_y + 0.145}]
    paint_vias via4 [expr {$xs - 0.1}] [expr {$via_y - 0.1}] \
        [expr {$xs + 0.1}] [expr {$via_y + 0.1}]

    # Bit 2: along the column's left edge, clear of bits 0 and 1, to
    # bit 2's lower-left rim
    lassign [lindex $placed(2) 0 0] xs p0 p1
    set lane [expr {$bit2_x0 + 0.2}]
    set via_y [expr {$bit2_y0 + 0.3}]
    paint_box metal4 [expr {$lane - 0.15}] $p0 [expr {$xs + 0.2}] $p1
    paint_box metal4 [expr {$lane - 0.15}] $p0 [expr {$lane + 0.15}] [expr {$via_y + 0.145}]
    paint_vias via4 [expr {$lane - 0.1}] [expr {$via_y - 0.1}] \
        [expr {$lane + 0.1}] [expr {$via_y + 0.1}]

    # Substrate ties and the vss rail
    paint_box metal1 0 0 $right $rail_top
    set y0 [expr {$rail_top / 2 - 0.08}]
    paint_box psd 0.23 [expr {$y0 - 0.07}] [expr {$right - 0.23}] [expr {$y0 + 0.23}]
    paint_box psc 0.3 $y0 [expr {$right - 0.3}] [expr {$y0 + 0.16}]

    # Ports
    findlabel node
    select area label
    port make
    select clear
    foreach bit {0 1 2 3 4 5 6} {
        set gate_x [lindex $placed($bit) 1]
        put_label "g\[$bit\]" metal2 $gate_x [expr {$strip_top - 0.1}] 1
    }
    put_label vss metal1 1.0 [expr {$rail_top / 2}] 1

    return [list 0 0 [grid $right] [grid $top]]
}

# ----------------------------------------------------------------------
# Stages, taps and inverters
# ----------------------------------------------------------------------
# NMOS sit above the vss rail and PMOS below the vdd rail, with their gate
# contacts joined on Metal1 in the gap between them. Drains leave on Metal2,
# so the gate bars and the drain straps cross freely.

# Contact coverage (%) of the ring stages' strips
set stage_cover 50

# Rail and tap rules, in um
set stage_rules [dict create \
    rail        0.5 \
    tap_inset   0.3 \
    n_floor     0.75 \
    p_ceiling   0.9 \
    gap_min     0.95 \
]

proc stage_rule {key} {
    global stage_rules
    return [dict get $stage_rules $key]
}

# Via1 box with Metal1 and Metal2 0.05 um beyond its ends and m1_x, m2_x
# beyond its sides
proc stage_via1 {x0 y0 x1 y1 {m1_x 0.05} {m2_x 0.05}} {
    paint_box metal1 [expr {$x0 - $m1_x}] [expr {$y0 - 0.05}] \
        [expr {$x1 + $m1_x}] [expr {$y1 + 0.05}]
    paint_box metal2 [expr {$x0 - $m2_x}] [expr {$y0 - 0.05}] \
        [expr {$x1 + $m2_x}] [expr {$y1 + 0.05}]
    paint_box via1 $x0 $y0 $x1 $y1
}

# One kit MOS with its diffusion's lower-left corner at x, y and the gate
# contacts toward the gap. The PCell puts its bounding box's corner at the
# cursor: for an NMOS the diffusion edge and the gate end 0.18 um below, for
# a PMOS its NWell 0.31 um out and the gate contact 0.37 um below.
proc stage_mos {type name x y w l nf {cover 100}} {
    if {$type eq "n"} {
        set x0 $x
        set y0 [expr {$y - 0.18}]
        set device sg13g2::sg13_lv_nmos
        set contacts {topc 1 botc 0}
    } else {
        set x0 [expr {$x - 0.31}]
        set y0 [expr {$y - 0.37}]
        set device sg13g2::sg13_lv_pmos
        set contacts {topc 0 botc 1}
    }
    box values [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
    magic::gencell $device $name w $w l $l nf $nf {*}$contacts \
        viasrc 0 viadrn 0 viagate 0 doports 0 diffcov $cover
}

# Contact strip of a column at the given coverage: its lower and upper
# ends, centred on the diffusion from y0 to y1
proc stage_strip {y0 y1 cover} {
    set half [expr {($y1 - $y0 - 0.14) * $cover / 200.0}]
    set yc [expr {($y0 + $y1) / 2}]
    return [list [expr {$yc - $half}] [expr {$yc + $half}]]
}

# Centres of the diffusion contact columns and of the gates
proc stage_columns {x l nf} {
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x + 0.15 + $i * ($l + 0.38)}]
    }
    return $columns
}

proc stage_gates {x l nf} {
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + 0.34 + $l / 2 + $i * ($l + 0.38)}]
    }
    return $gates
}

proc stage_mos_width {l nf} {
    return [expr {0.3 + $nf * ($l + 0.38)}]
}

# Contact column to a rail at height y
proc stage_column_to {x y_contact y_rail} {
    paint_box metal1 [expr {$x - 0.13}] [expr {min($y_contact, $y_rail)}] \
        [expr {$x + 0.13}] [expr {max($y_contact, $y_rail)}]
}

# Two Via1 cuts on a contact column at its top or bottom end, 0.1 um inside
# the diffusion edges y0 and y1, so their Metal1 clears the gate contacts.
# Only the ends get vias: a Metal2 strap the length of the column would add
# its coupling to the source columns on both sides to the node. Metal1
# keeps the column's 0.26 um and Metal2 is 0.2 um wide. Returns the via's
# y0 and y1.
proc stage_column_via {x y0 y1 end {floor ""}} {
    set low  [expr {$y0 + 0.1}]
    set high [expr {$y1 - 0.1}]
    if {$floor ne ""} { set low [expr {max($low, $floor)}] }
    if {$high - $low > 0.62} {
        if {$end eq "top"} {
            set low [expr {$high - 0.62}]
        } else {
            set high [expr {$low + 0.62}]
        }
    }
    # A short pad on a narrow device is widened to the Metal1 area (M1.d)
    set m1_x [expr {$high - $low < 0.3 ? 0.08 : 0.03}]
    stage_via1 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high $m1_x 0
    return [list $low $high]
}

# Metal1 bar joining the gate contacts of one column of gates across the
# gap, from x0 to x1. The contacts sit 0.22 um beyond the diffusions.
proc stage_gate_bar {x0 x1 n_top p_bottom} {
    paint_box metal1 $x0 [expr {$n_top + 0.14}] $x1 [expr {$p_bottom - 0.14}]
}

# Via1 pad on a gate bar at x, its Metal2 0.24 um clear of the PMOS vias.
# Returns the pad's centre height.
proc stage_gate_via {x n_top p_bottom} {
    set y0 [expr {$n_top + 0.19}]
    set y1 [expr {$p_bottom - 0.24}]
    stage_via1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    return [grid [expr {($y0 + $y1) / 2}]]
}

# Rails, substrate and well ties, NWell from y_well to the top
proc stage_rails {width height y_well} {
    set rail  [stage_rule rail]
    set inset [stage_rule tap_inset]

    paint_box metal1 0 0 $width $rail
    paint_box metal1 0 [expr {$height - $rail}] $width $height

    paint_box psd $inset 0.1 [expr {$width - $inset}] 0.4
    paint_box psc [expr {$inset + 0.07}] 0.17 [expr {$width - $inset - 0.07}] 0.33

    paint_box nwell 0 $y_well $width $height
    paint_box nsd $inset [expr {$height - 0.54}] [expr {$width - $inset}] \
        [expr {$height - 0.24}]
    paint_box nsc [expr {$inset + 0.07}] [expr {$height - 0.47}] \
        [expr {$width - $inset - 0.07}] [expr {$height - 0.31}]
}

# Vertical plan of a cell: NMOS diffusion from n_floor up, gap, PMOS
# diffusion. Returns height, n_bottom, n_top, p_bottom, p_top. A height of
# 0 takes the least one. In a taller cell the PMOS hangs from p_ceiling
# below the top (hang 1), or sits on the least gap (hang 0), which keeps
# the drain strap short and leaves the slack on the vdd side.
proc stage_rows {wn wp {height 0} {hang 1}} {
    set least [expr {[stage_rule n_floor] + $wn + [stage_rule gap_min] + $wp \
        + [stage_rule p_ceiling]}]
    if {$height == 0} {
        set height [expr {ceil($least / 0.05 - 1e-6) * 0.05}]
    } elseif {$height < $least - 1e-6} {
        error "cell height $height um is below the least $least um"
    }
    set n_bottom [stage_rule n_floor]
    set n_top    [expr {$n_bottom + $wn}]
    if {$hang} {
        set p_top    [expr {$height - [stage_rule p_ceiling]}]
        set p_bottom [expr {$p_top - $wp}]
    } else {
        set p_bottom [expr {$n_top + [stage_rule gap_min]}]
        set p_top    [expr {$p_bottom + $wp}]
    }
    return [list [grid $height] $n_bottom $n_top $p_bottom $p_top]
}

# ----------------------------------------------------------------------
# Inverter body
# ----------------------------------------------------------------------

# One ng = 1 inverter with its diffusions' left edge at x and the rows of
# stage_rows. drain is left or right. The input pad sits on the gate bar
# 0.3 um from the gate on the side away from the drain, clear of the drain
# strap on Metal2. The diffusions' tops and bottoms are aligned on the gap:
# the NMOS top at n_top, the PMOS bottom at p_bottom. Returns a dict with
# gate, drain, pad (x of the input pad) and right (diffusion right edge).
proc stage_inverter {tag x wp wn l drain height n_top p_bottom} {
    set rail [stage_rule rail]
    stage_mos n XM${tag}N $x [expr {$n_top - $wn}] $wn $l 1
    stage_mos p XM${tag}P $x $p_bottom $wp $l 1

    lassign [stage_columns $x $l 1] left right
    set gate [lindex [stage_gates $x $l 1] 0]
    if {$drain eq "left"} {
        set drain_x $left
        set source_x $right
        set pad [expr {$gate + 0.3}]
    } else {
        set drain_x $right
        set source_x $left
        set pad [expr {$gate - 0.3}]
    }

    stage_column_to $source_x [expr {$n_top - 0.07}] $rail
    stage_column_to $source_x [expr {$p_bottom + 0.07}] [expr {$height - $rail}]

    set n_via [stage_column_via $drain_x [expr {$n_top - $wn}] $n_top top]
    set p_via [stage_column_via $drain_x $p_bottom [expr {$p_bottom + $wp}] bottom]
    paint_box metal2 [expr {$drain_x - 0.1}] [lindex $n_via 0] \
        [expr {$drain_x + 0.1}] [lindex $p_via 1]

    set bar_x0 [expr {min($gate - 0.13, $pad - 0.15)}]
    set bar_x1 [expr {max($gate + 0.13, $pad + 0.15)}]
    stage_gate_bar $bar_x0 $bar_x1 $n_top $p_bottom
    stage_gate_via $pad $n_top $p_bottom

    return [dict create gate $gate drain $drain_x pad $pad \
        right [expr {$x + [stage_mos_width $l 1]}] bar_x0 $bar_x0 bar_x1 $bar_x1]
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

# A new cell of that name, never an older .mag from the disk
proc stage_begin {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc stage_outline {width height} {
    return [list 0 0 [grid $width] [grid $height]]
}

# Generic inverter for rows of drivers and buffers. The height is common to
# the row, so the devices follow the rails and the gap takes the rest.
proc ring_inv {name wp wn {height 5.0} {l 0.13}} {
    stage_begin $name
    lassign [stage_rows $wn $wp $height] height n_bottom n_top p_bottom p_top

    # Well edge at mid height, the same for every size in the row
    set y_well [expr {$height / 2}]
    if {$n_top > $y_well - 0.31 || $p_bottom < $y_well + 0.31} {
        error "ring_inv $wp / $wn um leaves no room for the well edge at $y_well um"
    }

    set x 0.35
    set width [grid [expr {$x + [stage_mos_width $l 1] + 0.35}]]
    set body [stage_inverter "" $x $wp $wn $l left $height $n_top $p_bottom]
    stage_rails $width $height $y_well

    # Both pins at the well edge, so every size in a row has them in line
    put_label a metal2 [dict get $body pad] $y_well 1
    put_label y metal2 [dict get $body drain] $y_well 1
    put_label vdd metal1 [expr {$width / 2}] [expr {$height - 0.25}] 1
    put_label vss metal1 [expr {$width / 2}] 0.25 1
    return [stage_outline $width $height]
}

# Clock output: clock tap into the clock buffer, both with the drain on
# the right, so ctap runs right across the gap to the buffer's gate pad.
proc ring_clock {name {tap_wp 0.75} {tap_wn 0.5} {wp 2.25} {wn 1.5} {l 0.13}} {
    stage_begin $name
    set wn_row [expr {max($tap_wn, $wn)}]
    set wp_row [expr {max($tap_wp, $wp)}]
    lassign [stage_rows $wn_row $wp_row] height n_bottom n_top p_bottom p_top

    set x_tap 0.45
    set tap [stage_inverter CT $x_tap $tap_wp $tap_wn $l right $height $n_top $p_bottom]
    set x_buffer [expr {[dict get $tap right] + 0.6}]
    set buffer [stage_inverter C $x_buffer $wp $wn $l right $height $n_top $p_bottom]
    set width [grid [expr {[dict get $buffer right] + 0.35}]]
    stage_rails $width $height [expr {($n_top + $p_bottom) / 2}]

    # ctap
    set mid [expr {($n_top + $p_bottom) / 2}]
    paint_box metal2 [dict get $tap drain] [expr {$mid - 0.15}] \
        [dict get $buffer pad] [expr {$mid + 0.15}]

    put_label in metal2 [dict get $tap pad] $mid 1
    put_label ck metal2 [dict get $buffer drain] $mid 1
    put_label vdd metal1 [expr {$width / 2}] [expr {$height - 0.25}] 1
    put_label vss metal1 [expr {$width / 2}] 0.25 1
    return [stage_outline $width $height]
}

# Window tap at the left (bank) edge of a stage, drain outward. Returns its
# body; the stage output lands on its gate pad.
proc stage_tap {x wp wn l height n_top p_bottom} {
    return [stage_inverter T $x $wp $wn $l left $height $n_top $p_bottom]
}

# Stage output strap: the shared drain at x on both devices, joined on
# Metal2 across the gap, and run left at mid gap to the tap's gate pad.
# The NMOS vias stay above floor. Returns the NMOS and PMOS via spans.
proc stage_output {x x_tap n_bottom n_top p_bottom p_top {floor ""}} {
    set n_via [stage_column_via $x $n_bottom $n_top top $floor]
    set p_via [stage_column_via $x $p_bottom $p_top bottom]
    paint_box metal2 [expr {$x - 0.1}] [lindex $n_via 0] \
        [expr {$x + 0.1}] [lindex $p_via 1]
    set mid [expr {($n_top + $p_bottom) / 2}]
    paint_box metal2 [expr {$x_tap - 0.15}] [expr {$mid - 0.15}] \
        [expr {$x + 0.15}] [expr {$mid + 0.15}]
    return [list $n_via $p_via]
}

# Rails and ports of a stage cell; pins are name and x pairs on Metal2
# at the gap's middle. The pins that the slice wires to are kept in
# stage_ports: the gate pads at gate_y, the output strap 0.15 um inside
# both ends of its vias (out at the NMOS end, drop at the PMOS end), the
# tap at mid gap, and the cell's width and height.
proc stage_finish {name width height n_top p_bottom pins vias gate_y} {
    global stage_ports
    set mid [expr {($n_top + $p_bottom) / 2}]
    stage_rails $width $height $mid
    set ports [dict create w $width h $height]
    foreach {pin x} $pins {
        put_label $pin metal2 $x $mid 1
        switch $pin {
            out {
                lassign $vias n_via p_via
                dict set ports out [list [grid $x] [grid [expr {[lindex $n_via 0] + 0.15}]]]
                dict set ports drop [list [grid $x] [grid [expr {[lindex $p_via 1] - 0.15}]]]
            }
            tap     { dict set ports tap [list [grid $x] [grid $mid]] }
            default { dict set ports $pin [list [grid $x] $gate_y] }
        }
    }
    dict set stage_ports $name $ports
    put_label vdd metal1 [expr {$width / 2}] [expr {$height - 0.25}] 1
    put_label vss metal1 [expr {$width / 2}] 0.25 1
    return [stage_outline $width $height]
}

# Inverter stage of the ring with its window tap. ng = 2 puts the shared
# drain, the output, in the middle, and the two sources on the rails.
proc ring_stage {name {stage_width_p 6.4} {stage_width_n 3.2} {height 0} \
        {tap_wp 1.0} {tap_wn 0.65} {l 0.15} {tap_l 0.13}} {
    stage_begin $name
    set wn [expr {$stage_width_n / 2}]
    set wp [expr {$stage_width_p / 2}]
    lassign [stage_rows $wn $wp $height 0] height n_bottom n_top p_bottom p_top
    set rail [stage_rule rail]

    set x_tap 0.35
    set tap [stage_tap $x_tap $tap_wp $tap_wn $tap_l $height $n_top $p_bottom]

    # Stage. The contacts cover half of each strip, centred, so the drain's
    # Metal1 runs beside the sources' only where the strips overlap: the
    # sources reach their rails, the drain its vias at the gap.
    global stage_cover
    set x [expr {[dict get $tap right] + 0.3}]
    stage_mos n XMN $x $n_bottom $wn $l 2 $stage_cover
    stage_mos p XMP $x $p_bottom $wp $l 2 $stage_cover
    lassign [stage_columns $x $l 2] left middle right
    lassign [stage_gates $x $l 2] gate0 gate1
    lassign [stage_strip $n_bottom $n_top $stage_cover] n_low n_high
    lassign [stage_strip $p_bottom $p_top $stage_cover] p_low p_high
    foreach column [list $left $right] {
        stage_column_to $column [expr {min($n_high, $n_top - 0.07)}] $rail
        stage_column_to $column [expr {max($p_low, $p_bottom + 0.07)}] [expr {$height - $rail}]
    }
    stage_column_to $middle $n_low [expr {$n_top - 0.07}]
    stage_column_to $middle $p_high [expr {$p_bottom + 0.07}]
    set vias [stage_output $middle [dict get $tap pad] $n_bottom $n_top $p_bottom $p_top]

    set pad [expr {$middle + 0.55}]
    stage_gate_bar [expr {$gate0 - 0.13}] [expr {$pad + 0.15}] $n_top $p_bottom
    set gate_y [stage_gate_via $pad $n_top $p_bottom]

    set width [grid [expr {$x + [stage_mos_width $l 2] + 0.35}]]
    return [stage_finish $name $width $height $n_top $p_bottom \
        [list in $pad out $middle tap [dict get $tap drain]] $vias $gate_y]
}

# NAND stage 0 with its window tap. Column 1 holds the in devices, column 2
# the en devices, the en NMOS at the rail. nand_mid is the outer pair of
# the in NMOS and the middle of the en NMOS, joined on Metal2 along the
# bottom of the diffusions, below the output's vias.
proc ring_stage0 {name {width_p 6.4} {width_n 6.4} {height 0} \
        {tap_wp 1.0} {tap_wn 0.65} {l 0.15} {tap_l 0.13}} {
    stage_begin $name
    set wn [expr {$width_n / 2}]
    set wp [expr {$width_p / 2}]
    lassign [stage_rows $wn $wp $height 0] height n_bottom n_top p_bottom p_top
    set rail [stage_rule rail]

    set x_tap 0.35
    set tap [stage_tap $x_tap $tap_wp $tap_wn $tap_l $height $n_top $p_bottom]

    # Devices, at the ring stages' contact coverage as in ring_stage
    global stage_cover
    set x1 [expr {[dict get $tap right] + 0.3}]
    set x2 [expr {$x1 + [stage_mos_width $l 2] + 0.34}]
    stage_mos n XMNN1 $x1 $n_bottom $wn $l 2 $stage_cover
    stage_mos p XMPN1 $x1 $p_bottom $wp $l 2 $stage_cover
    stage_mos n XMNN2 $x2 $n_bottom $wn $l 2 $stage_cover
    stage_mos p XMPN2 $x2 $p_bottom $wp $l 2 $stage_cover
    lassign [stage_columns $x1 $l 2] left1 middle1 right1
    lassign [stage_columns $x2 $l 2] left2 middle2 right2
    lassign [stage_gates $x1 $l 2] gate10 gate11
    lassign [stage_gates $x2 $l 2] gate20 gate21
    lassign [stage_strip $n_bottom $n_top $stage_cover] n_low n_high
    lassign [stage_strip $p_bottom $p_top $stage_cover] p_low p_high

    # Rails
    foreach column [list $left1 $right1 $left2 $right2] {
        stage_column_to $column [expr {max($p_low, $p_bottom + 0.07)}] [expr {$height - $rail}]
    }
    foreach column [list $left2 $right2] {
        stage_column_to $column [expr {min($n_high, $n_top - 0.07)}] $rail
    }
    foreach column [list $middle1 $middle2] {
        stage_column_to $column $p_high [expr {$p_bottom + 0.07}]
    }

    # nand_mid
    set mid_y0 [expr {$n_bottom + 0.1}]
    set mid_y1 [expr {$mid_y0 + 0.2}]
    foreach column [list $left1 $right1 $middle2] {
        stage_via1 [expr {$column - 0.1}] $mid_y0 [expr {$column + 0.1}] $mid_y1 0.03 0
        stage_column_to $column $mid_y1 $n_high
    }
    stage_column_to $middle1 $n_low [expr {$n_top - 0.07}]
    paint_box metal2 [expr {$left1 - 0.15}] [expr {$mid_y0 - 0.05}] \
        [expr {$middle2 + 0.15}] [expr {$mid_y1 + 0.05}]

    # Output: both PMOS drains and the in NMOS drain
    # Output vias start a Metal2 space (0.21 um) above nand_mid
    set floor [expr {$mid_y1 + 0.05 + 0.21 + 0.05}]
    set vias [stage_output $middle1 [dict get $tap pad] $n_bottom $n_top \
        $p_bottom $p_top $floor]
    set p_via [lindex $vias 1]
    stage_column_via $middle2 $p_bottom $p_top bottom
    paint_box metal2 $middle1 [expr {[lindex $p_via 0] - 0.05}] \
        $middle2 [expr {[lindex $p_via 1] + 0.05}]

    # Gates
    set pad_in [expr {$middle1 + 0.55}]
    stage_gate_bar [expr {$gate10 - 0.13}] [expr {$pad_in + 0.15}] $n_top $p_bottom
    set gate_y [stage_gate_via $pad_in $n_top $p_bottom]
    set pad_en [expr {$middle2 + 0.55}]
    stage_gate_bar [expr {$gate20 - 0.13}] [expr {$pad_en + 0.15}] $n_top $p_bottom
    stage_gate_via $pad_en $n_top $p_bottom

    set width [grid [expr {$x2 + [stage_mos_width $l 2] + 0.35}]]
    return [stage_finish $name $width $height $n_top $p_bottom \
        [list in $pad_in en $pad_en out $middle1 tap [dict get $tap drain]] $vias $gate_y]
}

# ----------------------------------------------------------------------
# Fine column
# ----------------------------------------------------------------------

# Column geometry in um
set fine_width_unit  0.6
set fine_length      0.22
set fine_load_max    1.2
set fine_row_pitch   1.15
set fine_first_row   1.15
set fine_rows        10
set fine_edge        0.15
set fine_bar         0.3
set fine_bar_gap     0.05
set fine_rail        0.4

# One cut of via1 or via2 (0.19 um) centred at x, y
proc fine_via {type x y} {
    paint_box $type [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One element lying on its side, gate along x, with its gate contact at
# x_head and its gate on y_gate. On side "outer" the device lies left of
# x_head and its contact faces +x, on side "inner" it lies right of x_head
# and faces -x. Returns the centre x of the bar that joins source and drain.
proc fine_device {name w side x_head y_gate} {
    global fine_length fine_devices fine_bar fine_bar_gap

    # One PCell per width, made once a session
    if {![info exists fine_devices($w)]} {
        set fine_devices($w) [magic::gencell_makecell sg13g2::sg13_lv_nmos \
            w $w l $fine_length nf 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0]
        load $::fine_cell
    }
    set device $fine_devices($w)

    # Placed by its outline, whose size the PCell sets from w
    # A first copy at the origin gives the size and is deleted.
    set orient [expr {$side eq "outer" ? 90 : 270}]
    box values 0 0 0 0
    select cell [getcell $device $orient]
    lassign [box values] bx0 by0 bx1 by1
    delete
    set length [expr {$bx1 - $bx0}]
    set half   [expr {($by1 - $by0) / 2.0}]
    if {$side eq "outer"} {
        set x0 [expr {$x_head - $length}]
    } else {
        set x0 $x_head
    }
    box values [grid $x0]um [grid [expr {$y_gate - $half}]]um \
        [grid $x0]um [grid [expr {$y_gate - $half}]]um
    select cell [getcell $device $orient]
    identify $name
    select clear

    # Source and drain joined beyond the poly end
    # The bar keeps off the gate poly, whose coupling to the control line
    # would load the node in every code. The diffusion starts 0.18 um inside
    # the poly end, and the contacts are w - 0.14 long (0.16 at least) and
    # centred on it, so the runs to the bar overlap them by 0.05 um.
    set contact [expr {max($w - 0.14, 0.16)}]
    set inset   [expr {0.18 + ($w - $contact) / 2.0 + 0.05}]
    if {$side eq "outer"} {
        set bar_x0 [expr {$x0 - $fine_bar_gap - $fine_bar}]
        set run_x0 $bar_x0
        set run_x1 [expr {$x0 + $inset}]
    } else {
        set far    [expr {$x0 + $length}]
        set bar_x0 [expr {$far + $fine_bar_gap}]
        set run_x0 [expr {$far - $inset}]
        set run_x1 [expr {$bar_x0 + $fine_bar}]
    }

    # Runs on the outer 0.16 um of the contact pads, away from the poly
    set reach [expr {$half - 0.02}]
    set keep  [expr {$half - 0.18}]
    paint_box metal1 $bar_x0 [expr {$y_gate - $reach}] \
        [expr {$bar_x0 + $fine_bar}] [expr {$y_gate + $reach}]
    paint_box metal1 $run_x0 [expr {$y_gate + $keep}] \
        $run_x1 [expr {$y_gate + $reach}]
    paint_box metal1 $run_x0 [expr {$y_gate - $reach}] \
        $run_x1 [expr {$y_gate - $keep}]

    return [expr {$bar_x0 + $fine_bar / 2.0}]
}

# Fine column of one node: count elements (18 or 19) and an extra load of
# width load_w (0 for none). Element 2r lies in the inner column and
# element 2r + 1 in the outer column of row r. Element 18 or the load takes
# the inner place of row 9. The inner column is wide enough for the widest
# load in every cell, so all cells share one outline and one set of ports.
# The node port sits on the strap at the gate height of port_row, or just
# above row 9 by default. Returns the outline.
proc ring_fine {cell count load_w {port_row 9}} {
    global fine_width_unit fine_load_max fine_row_pitch fine_first_row \
        fine_rows fine_edge fine_bar fine_bar_gap fine_rail

    if {$count < 18 || $count > 19 || ($count == 19 && $load_w > 0)} {
        error "ring_fine: $count elements and a $load_w um load do not fit"
    }
    if {$load_w > $fine_load_max} {
        error "ring_fine: load wider than $fine_load_max um"
    }
    if {$port_row < 0 || $port_row >= $fine_rows} {
        error "ring_fine: no row $port_row for the node port"
    }

    set ::fine_cell $cell
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # Columns
    # The gate contacts of a row face each other across the 0.18 um poly
    # space, and one via1 between them takes both gates to the node strap.
    # A device is 0.55 um longer than its width (end cap and gate contact).
    set outer_far  [expr {$fine_edge + $fine_bar + $fine_bar_gap}]
    set outer_head [expr {$outer_far + $fine_width_unit + 0.55}]
    set x_node     [expr {$outer_head + 0.09}]
    set inner_head [expr {$outer_head + 0.18}]
    set width [grid [expr {$inner_head + $fine_load_max + 0.55 \
        + $fine_bar_gap + $fine_bar + $fine_edge}]]
    set top_row [expr {$fine_first_row + ($fine_rows - 1) * $fine_row_pitch}]
    set height  [grid [expr {$top_row + 0.45 + 0.2}]]
    set track   [expr {$fine_row_pitch / 2.0}]

    # Places: row, side, name, width, port
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        set side [expr {$k % 2 ? "outer" : "inner"}]
        lappend places [list [expr {$k / 2}] $side MF$k $fine_width_unit "f\[$k\]"]
    }
    if {$load_w > 0} {
        lappend places [list 9 inner MLOAD $load_w load]
    }

    # Elements, gate stubs and control lines
    # Outer lines run on Metal2 at their gate's height. Inner lines run on
    # Metal3 half a pitch below their gate and drop to Metal2 at the outer
    # edge, so only their Metal3 crosses the node strap.
    set x_drop [expr {$fine_edge + $fine_bar / 2.0}]
    foreach place $places {
        lassign $place row side name w port
        set y_gate [expr {$fine_first_row + $row * $fine_row_pitch}]
        if {$side eq "outer"} {
            set x_head $outer_head
        } else {
            set x_head $inner_head
        }
        set x_bar [fine_device $name $w $side $x_head $y_gate]

        if {$side eq "outer"} {
            set y_line $y_gate
            paint_box metal1 [expr {$x_head - 0.23}] [expr {$y_gate - 0.13}] \
                [expr {$x_node + 0.145}] [expr {$y_gate + 0.13}]
            fine_via via1 $x_bar $y_line
        } else {
            set y_line [expr {$y_gate - $track}]
            set y_via  [expr {$y_gate - 0.25}]
            paint_box metal1 [expr {$x_node - 0.145}] [expr {$y_gate - 0.13}] \
                [expr {$x_head + 0.23}] [expr {$y_gate + 0.13}]
            fine_via via1 $x_bar $y_via
            paint_box metal2 [expr {$x_bar - 0.12}] [expr {$y_line - 0.145}] \
                [expr {$x_bar + 0.12}] [expr {$y_via + 0.145}]
            fine_via via2 $x_bar $y_line
            paint_box metal3 [expr {$x_drop - 0.145}] [expr {$y_line - 0.1}] \
                [expr {$x_bar + 0.145}] [expr {$y_line + 0.1}]
            fine_via via2 $x_drop $y_line
        }

        # Metal2 at the outer edge, 0.3 um high for the least Metal2 area
        paint_box metal2 0 [expr {$y_line - 0.15}] \
            [expr {$x_drop + 0.2}] [expr {$y_line + 0.15}]
        put_label $port metal2 0.1 $y_line 1
        fine_via via1 $x_node $y_gate
    }

    # Node strap and port
    # The strap is on Metal2 and the inner lines cross it on Metal3. A
    # Metal3 strap would need a 0.144 um2 Metal2 pad at every gate stack,
    # flanked by two crossing lines, which added about 1 fF to the node.
    # Below row 9 the port pad lies between two crossing lines as well
    # (about 0.1 fF more on the node), so by default it sits above row 9.
    set y_port [expr {$fine_first_row + $port_row * $fine_row_pitch}]
    if {$port_row == $fine_rows - 1} {
        set y_port [expr {$y_port + 0.15}]
    }
    set last_row [lindex [lsort -integer -index 0 $places] end 0]
    set y_end [expr {max($y_port, $fine_first_row + $last_row * $fine_row_pitch)}]
    paint_box metal2 [expr {$x_node - 0.1}] [expr {$fine_first_row - 0.145}] \
        [expr {$x_node + 0.1}] [expr {$y_end + 0.145}]
    fine_via via2 $x_node $y_port
    paint_box metal3 [expr {$x_node - 0.15}] [expr {$y_port - 0.25}] \
        [expr {$x_node + 0.15}] [expr {$y_port + 0.25}]
    put_label node metal3 $x_node $y_port 1

    # Substrate tie and vss rail
    paint_box metal1 0 0 $width $fine_rail
    paint_box ptap 0.15 0.05 [expr {$width - 0.15}] [expr {$fine_rail - 0.05}]
    paint_box ptapc 0.22 0.12 [expr {$width - 0.22}] [expr {$fine_rail - 0.12}]
    put_label vss metal1 [expr {$width / 2.0}] [expr {$fine_rail / 2.0}] 1

    # Outline, written to the GDS as the boundary (189/4)
    property FIXED_BBOX "0 0 ${width}um ${height}um"

    select clear
    return [list 0 0 $width $height]
}

# ----------------------------------------------------------------------
# Band latch window
# ----------------------------------------------------------------------
# ring_window draws the window AOI and inverter of one window with the
# seven latches and gate drivers that it clocks.

# Box centred on x, y
proc latch_box_centre {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# One kit MOS with its gate (nf 1) or the middle of its two gates (nf 2)
# at x and its channel centred on y. No gate contacts and no vias: the
# gates are strapped and contacted by the caller. The PCell puts its bbox
# corner on the box, and its bbox is the diffusion (PMOS: the NWell) with
# the gate poly ends.
proc latch_place_mos {name type w nf x y} {
    set half_x [expr {$nf == 1 ? 0.405 : 0.66}]
    if {$w < 0.3} {
        set half_x [expr {$nf == 1 ? 0.435 : 0.72}]
    }
    set half_y [expr {$w / 2.0 + 0.18}]
    set device sg13_lv_nmos
    if {$type eq "p"} {
        set half_x [expr {$half_x + 0.31}]
        set half_y [expr {$w / 2.0 + 0.31}]
        set device sg13_lv_pmos
    }
    set x0 [grid [expr {$x - $half_x}]]
    set y0 [grid [expr {$y - $half_y}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::$device $name w $w l 0.13 nf $nf m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
    select cell $name
    set placed [box values]
    select clear
    set expect [list $x0 $y0 [grid [expr {$x + $half_x}]] [grid [expr {$y + $half_y}]]]
    foreach got $placed want $expect {
        if {abs($got - $want) > 0.001} {
            error "$name placed at $placed, expected $expect"
        }
    }
}

# Poly contact: cut, poly pad and the Metal1 over it
proc latch_poly_contact {x y} {
    latch_box_centre poly $x $y 0.30 0.30
    latch_box_centre pc $x $y 0.16 0.16
    latch_box_centre metal1 $x $y 0.26 0.16
}

# Via1 and Via2 with the enclosures that the rules ask (0.05 on the x sides)
proc latch_via1 {x y} {
    latch_box_centre metal1 $x $y 0.29 0.21
    latch_box_centre metal2 $x $y 0.29 0.21
    latch_box_centre via1 $x $y 0.20 0.20
}

proc latch_via2 {x y} {
    latch_box_centre metal2 $x $y 0.29 0.21
    latch_box_centre metal3 $x $y 0.29 0.21
    latch_box_centre via2 $x $y 0.20 0.20
}

# Via1 on a poly contact, widened to the Metal1 area rule
proc latch_contact_via1 {x y} {
    latch_poly_contact $x $y
    latch_via1 $x $y
    latch_box_centre metal1 $x $y 0.40 0.23
}

# Metal1 to Metal3 at one point, with a Metal2 landing large enough for
# its area rule
proc latch_via_stack {x y} {
    latch_via1 $x $y
    latch_box_centre metal2 $x $y 0.29 0.50
    latch_via2 $x $y
}

# ----------------------------------------------------------------------
# Band latch window
# ----------------------------------------------------------------------

# Rows and gap levels in um. Every NMOS channel ends at n_top and every
# PMOS channel of a bit column starts at p_bottom, or at p_window under
# the window, where the 5.0 um AOI PMOS needs the height. The NMOS and
# PMOS gates of one net are strapped on poly across the gap, and the gap
# carries the sgate and bgate lines and the win and win_n tracks.
set latch_rows {
    height     9.0
    n_top      2.14
    p_bottom   3.85
    p_window   3.10
    well_edge  2.79
    level_s    2.41
    level_b    2.75
    level_win  3.17
    level_winn 3.62
    level_wa   2.42
    level_wb   2.83
}

# Widths by bit as netlisted, in um: pass pair, PMOS keeper pair, NMOS
# keeper pair, driver PMOS and NMOS, then the driver's fingers
#   bit  pass keep_p keep_n drive_p drive_n ng
set latch_bits {
    0   {0.5  0.3    0.15   1.6     0.8     1}
    1   {0.5  0.3    0.15   1.6     0.8     1}
    2   {0.5  0.3    0.15   1.6     0.8     1}
    3   {0.5  0.3    0.15   2.0     1.0     1}
    4   {0.5  0.3    0.15   2.6     1.3     1}
    5   {0.5  0.3    0.15   3.6     1.8     2}
    6   {0.6  0.6    0.3    6.0     3.0     2}
}

# One bit column with its left diffusion edge at x. Returns the x at
# which the next column's diffusion may start.
proc latch_column {bit x} {
    global latch_rows latch_bits
    dict with latch_rows {}
    lassign [dict get $latch_bits $bit] w_pass w_keep_p w_keep_n w_drive_p w_drive_n ng

    set pass [expr {$x + 0.405}]
    set keep [expr {$pass + 1.335}]
    if {$ng == 1} {
        set drive [expr {$keep + 1.335}]
        set gates [list $drive]
        set bgate_x [expr {$drive + 0.255}]
        set rails_n [list [expr {$drive - 0.255}]]
        set next [expr {$drive + 0.405 + 0.21}]
        set sgate_pc [expr {$drive - 0.14}]
    } else {
        set drive [expr {$keep + 1.59}]
        set gates [list [expr {$drive - 0.255}] [expr {$drive + 0.255}]]
        set bgate_x $drive
        set rails_n [list [expr {$drive - 0.51}] [expr {$drive + 0.51}]]
        set next [expr {$drive + 0.66 + 0.21}]
        set sgate_pc [expr {$drive - 0.40}]
    }
    set finger_p [expr {$w_drive_p / $ng}]
    set finger_n [expr {$w_drive_n / $ng}]

    # The substrate tap keeps its pSD 0.3 um from every NMOS gate (pSD.j)
    global latch_tap_gaps
    if {$n_top - $finger_n - 0.3 < 0.42} {
        set half [expr {$ng == 1 ? 0.405 : 0.66}]
        lappend latch_tap_gaps [expr {$drive - $half - 0.1}] [expr {$drive + $half + 0.1}]
    }

    # Keeper gate and contact offsets (0.15 um NMOS have dogbone contacts)
    set keep_gate_n [expr {$w_keep_n < 0.3 ? 0.285 : 0.255}]
    set keep_cont_n [expr {2 * $keep_gate_n}]
    set keep_gate_p 0.255
    set keep_cont_p 0.51

    # Devices
    latch_place_mos SN$bit n $w_pass 1 $pass [expr {$n_top - $w_pass / 2.0}]
    latch_place_mos SP$bit p $w_pass 1 $pass [expr {$p_bottom + $w_pass / 2.0}]
    latch_place_mos KN$bit n $w_keep_n 2 $keep [expr {$n_top - $w_keep_n / 2.0}]
    latch_place_mos KP$bit p $w_keep_p 2 $keep [expr {$p_bottom + $w_keep_p / 2.0}]
    latch_place_mos DN$bit n $finger_n $ng $drive [expr {$n_top - $finger_n / 2.0}]
    latch_place_mos DP$bit p $finger_p $ng $drive [expr {$p_bottom + $finger_p / 2.0}]

    # Contact columns
    set band_x  [expr {$pass - 0.255}]
    set sgate_x [expr {$pass + 0.51}]
    set knc_x   [expr {$keep - $keep_gate_n}]
    set kpc_x   [expr {$keep - $keep_gate_p}]
    set kn_x    [expr {$keep + $keep_gate_n}]
    set kp_x    [expr {$keep + $keep_gate_p}]
    set n_cont_top [expr {$w_keep_n < 0.3 ? $n_top - $w_keep_n / 2.0 + 0.08 : $n_top - 0.07}]
    set p_cont_bottom [expr {$p_bottom + 0.07}]
    set p_stack [expr {$p_bottom + 0.70}]

    # band_n: one Metal3 track over both pass devices' outer contacts
    latch_via_stack $band_x [expr {$n_top - 0.25}]
    paint_box metal1 [expr {$band_x - 0.13}] $p_cont_bottom \
        [expr {$band_x + 0.13}] [expr {$p_stack + 0.15}]
    latch_via_stack $band_x $p_stack
    paint_box metal3 [expr {$band_x - 0.12}] 0 [expr {$band_x + 0.12}] $height

    # sgate: pass device inner contacts and keeper drains, joined across
    # the gap on Metal3 so that win_n can cross on Metal1
    paint_box metal1 [expr {$pass + 0.125}] [expr {$n_top - 0.27}] \
        [expr {$keep - $keep_cont_n + 0.13}] $n_cont_top
    paint_box metal1 [expr {$pass + 0.125}] $p_cont_bottom \
        [expr {$keep - $keep_cont_p + 0.13}] [expr {$p_bottom + $w_pass - 0.07}]
    paint_box metal1 [expr {$sgate_x - 0.145}] $p_cont_bottom \
        [expr {$sgate_x + 0.145}] [expr {$p_stack + 0.15}]
    latch_via_stack $sgate_x [expr {$n_top - 0.13}]
    latch_via_stack $sgate_x $p_stack
    paint_box metal3 [expr {$sgate_x - 0.1}] [expr {$n_top - 0.235}] \
        [expr {$sgate_x + 0.1}] [expr {$p_stack + 0.105}]

    # sgate to the driver gates
    paint_box metal1 [expr {$sgate_x - 0.08}] [expr {$n_top - 0.20}] \
        [expr {$sgate_x + 0.08}] [expr {$level_s + 0.08}]
    paint_box metal1 [expr {$sgate_x - 0.08}] [expr {$level_s - 0.08}] \
        [expr {$sgate_pc + 0.13}] [expr {$level_s + 0.08}]
    latch_poly_contact $sgate_pc $level_s
    foreach gate $gates {
        paint_box poly [expr {$gate - 0.065}] $n_top [expr {$gate + 0.065}] $p_bottom
    }
    if {$ng == 2} {
        paint_box poly [expr {[lindex $gates 0] - 0.065}] [expr {$level_s - 0.065}] \
            [expr {[lindex $gates 1] + 0.065}] [expr {$level_s + 0.065}]
    }

    # bgate: keeper gates strapped and contacted, then the driver drains
    paint_box poly [expr {$kn_x - 0.065}] $n_top [expr {$kn_x + 0.065}] $level_b
    paint_box poly [expr {$kp_x - 0.065}] $level_b [expr {$kp_x + 0.065}] $p_bottom
    set bgate_pc [expr {($kn_x + $kp_x) / 2.0}]
    latch_poly_contact $bgate_pc $level_b
    paint_box metal1 $bgate_pc [expr {$level_b - 0.08}] \
        [expr {$bgate_x + 0.08}] [expr {$level_b + 0.08}]
    paint_box metal1 [expr {$bgate_x - 0.08}] [expr {$n_top - 0.30}] \
        [expr {$bgate_x + 0.08}] [expr {$p_bottom + 0.30}]

    # bgate down to the lower edge
    paint_box metal1 [expr {$bgate_x - 0.13}] 0.78 \
        [expr {$bgate_x + 0.13}] [expr {$n_top - $finger_n + 0.2}]
    latch_via1 $bgate_x 0.90
    paint_box metal2 [expr {$bgate_x - 0.145}] 0 [expr {$bgate_x + 0.145}] 1.005
    put_label "bgate\[$bit\]" metal2 $bgate_x 0.15 1

    # win: pass NMOS gate to clocked keeper PMOS gate on poly
    set win_pc [expr {$pass + 0.58}]
    paint_box poly [expr {$pass - 0.065}] $n_top [expr {$pass + 0.065}] \
        [expr {$level_win + 0.065}]
    paint_box poly [expr {$pass - 0.065}] [expr {$level_win - 0.065}] \
        [expr {$kpc_x + 0.065}] [expr {$level_win + 0.065}]
    paint_box poly [expr {$kpc_x - 0.065}] [expr {$level_win - 0.065}] \
        [expr {$kpc_x + 0.065}] $p_bottom
    latch_contact_via1 $win_pc $level_win

    # win_n: clocked keeper NMOS gate to pass PMOS gate on Metal1
    paint_box poly [expr {$knc_x - 0.065}] $n_top [expr {$knc_x + 0.065}] $level_b
    latch_poly_contact $knc_x $level_b
    paint_box poly [expr {$pass - 0.065}] $level_winn [expr {$pass + 0.065}] $p_bottom
    latch_poly_contact $pass $level_winn
    paint_box metal1 [expr {$knc_x - 0.08}] [expr {$level_b - 0.08}] \
        [expr {$knc_x + 0.08}] [expr {$level_winn + 0.08}]
    paint_box metal1 $pass [expr {$level_winn - 0.08}] \
        [expr {$knc_x + 0.08}] [expr {$level_winn + 0.08}]
    latch_via1 $pass $level_winn

    # Keeper middle contacts need Metal1 area
    paint_box metal1 [expr {$keep - 0.13}] [expr {$n_cont_top - 0.36}] \
        [expr {$keep + 0.13}] $n_cont_top
    paint_box metal1 [expr {$keep - 0.13}] $p_cont_bottom \
        [expr {$keep + 0.13}] [expr {$p_cont_bottom + 0.36}]

    # Rails
    set kn_rail [expr {$keep + $keep_cont_n}]
    paint_box metal1 [expr {$kn_rail - 0.13}] 0.2 [expr {$kn_rail + 0.13}] $n_cont_top
    set kp_rail [expr {$keep + $keep_cont_p}]
    paint_box metal1 [expr {$kp_rail - 0.13}] $p_cont_bottom \
        [expr {$kp_rail + 0.13}] [expr {$height - 0.3}]
    foreach rail $rails_n {
        paint_box metal1 [expr {$rail - 0.13}] 0.2 [expr {$rail + 0.13}] \
            [expr {$n_top - 0.07}]
        paint_box metal1 [expr {$rail - 0.13}] $p_cont_bottom \
            [expr {$rail + 0.13}] [expr {$height - 0.3}]
    }

    put_label "band_n\[$bit\]" metal3 $band_x [expr {$height - 0.15}] 1
    return $next
}

# Window AOI and inverter with its left diffusion edge at x: slots for
# the inverter (gate win_n), en_n, tap and wclose, each an NMOS below a
# PMOS on one gate strap. Returns the right diffusion edge.
proc latch_window_gates {x} {
    global latch_rows
    dict with latch_rows {}

    set inv    [expr {$x + 0.405}]
    set enable [expr {$inv + 1.02}]
    set open   [expr {$enable + 1.02}]
    set close  [expr {$open + 1.02}]

    # Devices
    latch_place_mos WIN n 1.25 1 $inv    [expr {$n_top - 1.25 / 2.0}]
    latch_place_mos WNC n 0.3  1 $enable [expr {$n_top - 0.3 / 2.0}]
    latch_place_mos WNA n 1.2  1 $open   [expr {$n_top - 1.2 / 2.0}]
    latch_place_mos WNB n 1.2  1 $close  [expr {$n_top - 1.2 / 2.0}]
    latch_place_mos WIP p 1.1  1 $inv    [expr {$p_window + 1.1 / 2.0}]
    latch_place_mos WPC p 5.0  1 $enable [expr {$p_window + 5.0 / 2.0}]
    latch_place_mos WPA p 0.6  1 $open   [expr {$p_window + 0.6 / 2.0}]
    latch_place_mos WPB p 4.0  1 $close  [expr {$p_window + 4.0 / 2.0}]
    foreach gate [list $inv $enable $open $close] {
        paint_box poly [expr {$gate - 0.065}] $n_top [expr {$gate + 0.065}] $p_window
    }
    set n_cont_top [expr {$n_top - 0.07}]
    set p_cont_bottom [expr {$p_window + 0.07}]

    # win: inverter drains, strapped across the gap, to the win line
    set win_x [expr {$inv - 0.255}]
    paint_box metal1 [expr {$win_x - 0.08}] [expr {$n_cont_top - 0.3}] \
        [expr {$win_x + 0.08}] [expr {$p_cont_bottom + 0.3}]
    latch_via1 $win_x $level_win

    # win_n: AOI output on both sides to the inverter gate
    set winn_pc [expr {$inv + 0.14}]
    latch_poly_contact $winn_pc $level_wa
    set rise [expr {$enable + 0.51}]
    set drop [expr {$open + 0.51}]
    paint_box metal1 [expr {$enable + 0.125}] [expr {$n_cont_top - 0.16}] \
        [expr {$open - 0.125}] $n_cont_top
    paint_box metal1 [expr {$rise - 0.08}] [expr {$n_cont_top - 0.16}] \
        [expr {$rise + 0.08}] [expr {$level_wa + 0.08}]
    paint_box metal1 [expr {$open + 0.125}] $p_cont_bottom \
        [expr {$close - 0.125}] [expr {$p_window + 0.6 - 0.07}]
    paint_box metal1 [expr {$drop - 0.08}] [expr {$level_wa - 0.08}] \
        [expr {$drop + 0.08}] [expr {$p_cont_bottom + 0.26}]
    paint_box metal1 $winn_pc [expr {$level_wa - 0.08}] \
        [expr {$drop + 0.08}] [expr {$level_wa + 0.08}]
    latch_via1 [expr {$close - 0.255}] $level_winn

    # win_mid
    paint_box metal1 [expr {$open + 0.125}] [expr {$n_top - 1.2 + 0.07}] \
        [expr {$close - 0.125}] $n_cont_top

    # win_p: the en_n PMOS drain to both input PMOS
    paint_box metal1 [expr {$enable + 0.125}] $p_cont_bottom \
        [expr {$open - 0.125}] [expr {$p_window + 0.6 - 0.07}]
    set over [expr {$p_window + 4.0 + 0.15}]
    paint_box metal1 [expr {$close + 0.125}] [expr {$p_window + 3.9}] \
        [expr {$close + 0.385}] [expr {$over + 0.2}]
    paint_box metal1 [expr {$enable + 0.125}] $over \
        [expr {$close + 0.385}] [expr {$over + 0.2}]

    # Inputs: contacts in the gap, Metal2 out to the right edge
    set inputs [list en_n $enable 1.00 tap $open 1.45 wclose $close 1.90]
    set right [expr {$close + 0.405 + 0.31}]
    foreach {name gate level} $inputs {
        latch_contact_via1 $gate $level_wb
        paint_box metal2 [expr {$gate - 0.1}] [expr {$level - 0.1}] \
            [expr {$gate + 0.1}] [expr {$level_wb + 0.1}]
        paint_box metal2 [expr {$gate - 0.1}] [expr {$level - 0.1}] \
            $right [expr {$level + 0.1}]
        put_label $name metal2 [expr {$right - 0.15}] $level 1
    }

    # Rails
    foreach rail [list [expr {$inv + 0.255}] [expr {$enable - 0.255}] \
                      [expr {$close + 0.255}]] {
        paint_box metal1 [expr {$rail - 0.13}] 0.2 [expr {$rail + 0.13}] $n_cont_top
    }
    foreach rail [list [expr {$inv + 0.255}] [expr {$enable - 0.255}]] {
        paint_box metal1 [expr {$rail - 0.13}] $p_cont_bottom \
            [expr {$rail + 0.13}] [expr {$height - 0.3}]
    }

    return [expr {$close + 0.405}]
}

# The window with its seven latch columns, bit 0 at x = 0 and the window
# gates at the far end. Returns the outline.
proc ring_window {cell} {
    global latch_rows
    dict with latch_rows {}

    global latch_tap_gaps
    set latch_tap_gaps {}

    load $cell
    units microns
    box values 0 0 0 0

    # The NWell keeps 0.31 um round the PMOS diffusion at both ends
    set x 0.31
    foreach bit {0 1 2 3 4 5 6} {
        set x [latch_column $bit $x]
    }
    set window $x
    set last [latch_window_gates $window]
    set width [grid [expr {$last + 0.31}]]

    # win and win_n along the row, from the contacts of bit 0 to the
    # inverter drain and the AOI output of the window
    set first_pass [expr {0.31 + 0.405}]
    paint_box metal2 [expr {$first_pass + 0.48}] [expr {$level_win - 0.1}] \
        [expr {$window + 0.15}] [expr {$level_win + 0.1}]
    paint_box metal2 [expr {$first_pass - 0.1}] [expr {$level_winn - 0.1}] \
        [expr {$window + 0.405 + 3 * 1.02 - 0.255}] [expr {$level_winn + 0.1}]

    # Wells, taps and rails
    paint_box nwell 0 $well_edge $width $height
    paint_box metal1 0 0 $width 0.48
    set tap_ends [concat 0.2 $latch_tap_gaps [expr {$width - 0.2}]]
    foreach {tap_start tap_end} $tap_ends {
        paint_box psd $tap_start 0.09 $tap_end 0.39
        paint_box psc [expr {$tap_start + 0.07}] 0.16 [expr {$tap_end - 0.07}] 0.32
    }
    paint_box metal1 0 [expr {$height - 0.58}] $width $height
    paint_box nsd 0.3 [expr {$height - 0.55}] [expr {$width - 0.3}] \
        [expr {$height - 0.25}]
    paint_box nsc 0.37 [expr {$height - 0.48}] [expr {$width - 0.37}] \
        [expr {$height - 0.32}]
    put_label vss metal1 [expr {$width / 2.0}] 0.24 1
    put_label vdd metal1 [expr {$width / 2.0}] [expr {$height - 0.29}] 1

    return [list 0 0 $width $height]
}

# ----------------------------------------------------------------------
# Ring slices
# ----------------------------------------------------------------------
# One slice a node, drawn for the left column with the spine at its right
# edge. The right column turns the same cells by 180 degrees. From the
# outer edge: fine column, vss and vdd trunks, band_n and en_n trunks, the
# bank with its gate channel and window, the node drop, the lanes, the
# close buffer and the stage.

set slice_plan {
    pitch       16.0
    vss_x       4.3
    vdd_x       4.85
    trunk_x     5.4
    bank_x      9.4
    track_y     3.35
    window_y    6.65
    band_y      9.6
    band_top    13.0
    band_step   0.42
    line_step   0.48
    drop_dx     0.635
    node_y      3.97
    lane_dx     1.435
    inv_x       52.1
    strap_x     53.85
    width       59.49
    spine_gap   0.32
    rail_top    15.07
    clock_y     1.245
}

# Slice contents by node: stage cell, fine count and load, window, close
# buffer size (wp wn, or none), and the lanes at the inner edge: the first
# of the seven that take the gate channel to the partner slice, the
# window's wclose input and the close buffer's output (- for none). Node 5
# also holds the clock tap of ck_out.
#   node stage        fine  load  window  close       pass  wclose  close  clock
set slice_nodes {
    0   ring_stage0   19    0     0       {1.0 1.4}   0     -       14     0
    1   ring_stage    18    1.2   1       {1.0 1.4}   -     14      15     0
    2   ring_stage    18    0.6   1       {}          0     15      -      0
    3   ring_stage    18    0.6   0       {0.6 0.4}   0     -       14     0
    4   ring_stage    18    0.3   0       {1.0 1.4}   0     -       14     0
    5   ring_stage    18    0.15  1       {}          7     14      -      1
    6   ring_stage    18    0     1       {}          0     15      -      0
}

# Switch gate ports of the bank and gate outputs of the window, bits 0 to 6,
# in um from their cells' left edges
set slice_gate_x   {31.35 32.45 29.985 23.8 27.9 17.365 6.26}
set slice_bgate_x  {3.64 7.33 11.02 14.71 18.40 22.09 26.29}
set slice_band_x   {0.46 4.15 7.84 11.53 15.22 18.91 23.11}

# Window ports on its right edge, heights in the window
set window_ports {en_n 1.00 tap 1.45 wclose 1.90}
set window_width 31.34
set bank_width   33.265

# Lower-left corner of a stage cell in its slice, from the pins that the
# stage procs record in stage_ports as they draw: against the spine, at
# the height that puts the tap at the window's tap height
proc stage_origin {stage} {
    global stage_ports window_ports
    set ports [dict get $stage_ports $stage]
    set x [expr {[slice_value width] - [slice_value spine_gap] - [dict get $ports w]}]
    set y [expr {[slice_value window_y] + [dict get $window_ports tap] \
        - [lindex [dict get $ports tap] 1]}]
    return [list [grid $x] [grid $y]]
}

proc slice_value {key} {
    global slice_plan
    return [dict get $slice_plan $key]
}

# One via tile of via1 to via4, 0.2 um, centred at x, y
proc slice_cut {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal pad of the least area, upright (v) or lying (h)
proc slice_pad {layer x y {shape v}} {
    if {$shape eq "v"} {
        paint_box $layer [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
    } else {
        paint_box $layer [expr {$x - 0.26}] [expr {$y - 0.14}] [expr {$x + 0.26}] [expr {$y + 0.14}]
    }
}

# Via stack from metal(low) to metal(high), 2 to 4, with pads on the
# metals in between and on both ends
proc slice_stack {x y low high {shape v}} {
    for {set m $low} {$m <= $high} {incr m} {
        slice_pad metal$m $x $y $shape
        if {$m < $high} { slice_cut via$m $x $y }
    }
}

# Metal4 down to TopMetal1: Via4, a Metal5 landing and one TopVia1
proc slice_topvia {x y} {
    slice_pad metal4 $x $y v
    slice_cut via4 $x $y
    paint_box metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_box metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Horizontal and vertical wires of width w centred on a line
proc slice_hwire {layer x0 x1 y {w 0.24}} {
    paint_box $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2}] [expr {max($x0, $x1)}] [expr {$y + $w / 2}]
}

proc slice_vwire {layer x y0 y1 {w 0.24}} {
    paint_box $layer [expr {$x - $w / 2}] [expr {min($y0, $y1)}] [expr {$x + $w / 2}] [expr {max($y0, $y1)}]
}

proc slice_place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    select clear
}

proc slice_lane {k} {
    set bank_right [expr {[slice_value bank_x] + $::bank_width}]
    return [expr {$bank_right + [slice_value lane_dx] + 0.5 * $k}]
}

# Height of the band_n[bit] (en_n for bit 7) line from its trunk into the
# window. en_n and lines 6 to 1 run above the plates, 0.21 um wide at the
# least Metal4 pitch, the shorter ones nearer the next slice's plates:
# under bit 6's plate they loaded its bottom plate, which the node sees
# through the MIM at band 0. Line 0 enters the window at its edge.
proc slice_band_y {bit} {
    if {$bit == 0} { return [slice_value band_y] }
    return [expr {[slice_value band_top] + [slice_value band_step] * ((7 - $bit) % 7)}]
}

proc slice_trunk {k} {
    return [expr {[slice_value trunk_x] + 0.5 * $k}]
}

# Part cells of the slices and the drivers, drawn once a session
proc slice_parts {} {
    global slice_nodes
    foreach {node stage count load window close pass - - -} $slice_nodes {
        ring_fine ring_fine_$node $count $load 3
        if {[llength $close]} {
            ring_inv ring_close_$node {*}$close
        }
    }
    ring_inv ring_driver_en 1.2 0.6
    ring_inv ring_driver_band 1.0 0.5
}

# Slice of one node. The gate channel, the window's wclose input and the
# close buffer's output end on Metal4 pads in the lanes that slice_nodes
# gives, where the ring's lane wires land. Returns the outline.
proc ring_slice {cell node} {
    global slice_nodes slice_gate_x slice_bgate_x slice_band_x window_ports \
        window_width bank_width stage_ports
    foreach {n stage count load window close pass wclose_lane close_lane clock} \
            $slice_nodes {
        if {$n == $node} break
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0

    set pitch    [slice_value pitch]
    set width    [slice_value width]
    set bank_x   [slice_value bank_x]
    set window_y [slice_value window_y]
    set bank_right [expr {$bank_x + $bank_width}]
    set ports    [dict get $stage_ports $stage]
    lassign [stage_origin $stage] stage_x stage_y

    # Parts
    slice_place ring_fine_$node 0 0
    slice_place ring_bankslice $bank_x 0
    if {$window} { slice_place ring_window $bank_x $window_y }
    slice_place $stage $stage_x $stage_y
    set inv_x [slice_value inv_x]
    if {[llength $close]} { slice_place ring_close_$node $inv_x 0 }

    # Gate channel between the switch strip and the window
    foreach bit {0 1 2 3 4 5 6} {
        set y  [expr {[slice_value track_y] + $bit * [slice_value line_step]}]
        set xg [expr {$bank_x + [lindex $slice_gate_x $bit]}]
        set xb [expr {$bank_x + [lindex $slice_bgate_x $bit]}]
        set ends [list $xg]
        slice_vwire metal2 $xg 2.9 [expr {$y + 0.15}] 0.2
        slice_cut via2 $xg $y
        if {$window} {
            slice_vwire metal2 $xb [expr {$y - 0.15}] [expr {$window_y + 0.5}] 0.2
            slice_cut via2 $xb $y
            lappend ends $xb
        }
        if {$pass ne "-"} {
            set lane [slice_lane [expr {$pass + $bit}]]
            slice_cut via3 $lane $y
            slice_pad metal4 $lane $y v
            put_label "g\[$bit\]" metal4 $lane $y 1
            lappend ends $lane
        }
        set ends [lsort -real $ends]
        slice_hwire metal3 [expr {[lindex $ends 0] - 0.15}] [expr {[lindex $ends end] + 0.15}] $y
    }

    # band_n and en_n from their trunks into the window
    if {$window} {
        foreach bit {0 1 2 3 4 5 6 7} {
            set y [slice_band_y $bit]
            set xt [slice_trunk $bit]
            slice_vwire metal2 $xt [expr {$y - 0.38}] [expr {$y + 0.38}] 0.2
            slice_cut via2 $xt $y
            slice_pad metal3 $xt $y v
            slice_cut via3 $xt $y
            if {$bit < 7} {
                set xw [expr {$bank_x + [lindex $slice_band_x $bit]}]
                put_label "band_n\[$bit\]" metal2 $xt $y 1
            } else {
                set xw [expr {$bank_right - 1.365}]
                put_label en_n metal2 $xt $y 1
            }
            slice_hwire metal4 [expr {$xt - 0.15}] [expr {$xw + 0.15}] $y \
                [expr {$bit ? 0.21 : 0.24}]
            slice_cut via3 $xw $y
            # The top line's via reaches past the window's Metal3 line
            if {$y + 0.15 > $window_y + 9.0} {
                slice_vwire metal3 $xw [expr {$y - 0.3}] [expr {$y + 0.15}]
            }
        }

        # en_n down beside the window to its port
        set xe [expr {$bank_right - 1.365}]
        set ye [expr {$window_y + [dict get $window_ports en_n]}]
        set yb [slice_band_y 7]
        slice_vwire metal3 $xe [expr {$ye - 0.15}] [expr {$yb + 0.15}]
        slice_cut via2 $xe $ye
        slice_hwire metal2 [expr {$bank_x + $window_width - 0.15}] [expr {$xe + 0.15}] $ye 0.2

        # wclose in from its lane
        set yw [expr {$window_y + [dict get $window_ports wclose]}]
        set lane [slice_lane $wclose_lane]
        slice_hwire metal2 [expr {$bank_x + $window_width - 0.15}] [expr {$lane + 0.15}] $yw 0.2
        slice_cut via2 $lane $yw
        slice_pad metal3 $lane $yw h
        slice_cut via3 $lane $yw
        slice_pad metal4 $lane $yw v
        put_label wclose metal4 $lane $yw 1
    }

    # Tap to the window and the close buffer
    lassign [dict get $ports tap] tap_x tap_y
    set tap_x [expr {$stage_x + $tap_x}]
    set tap_y [expr {$stage_y + $tap_y}]
    set x0 [expr {$window ? $bank_x + $window_width - 0.15 : $tap_x - 0.1}]
    if {[llength $close]} { set x0 [expr {min($x0, $inv_x + 1.055 - 0.1)}] }
    slice_hwire metal2 $x0 [expr {$tap_x + 0.1}] $tap_y 0.2
    if {[llength $close]} {
        set xa [expr {$inv_x + 1.055}]
        slice_vwire metal2 $xa 2.35 [expr {$tap_y + 0.1}] 0.2
        set xy [expr {$inv_x + 0.5}]
        set lane [slice_lane $close_lane]
        slice_cut via2 $xy 2.5
        slice_hwire metal3 [expr {$lane - 0.15}] [expr {$xy + 0.15}] 2.5
        slice_cut via3 $lane 2.5
        slice_pad metal4 $lane 2.5 v
        put_label close metal4 $lane 2.5 1
    }

    # Clock tap on the node, in the close buffer's place, with its input
    # under the node's run to the bank. Its vdd rail is bridged up to the
    # slice's top rail.
    if {$clock} {
        set clock_y [slice_value clock_y]
        slice_place ring_clock $inv_x $clock_y
        set xc [expr {$inv_x + 0.555}]
        set yc [expr {$clock_y + 2.725}]
        slice_cut via2 $xc $yc
        slice_stack $xc $yc 3 5
        set xk [expr {$inv_x + 2.52}]
        paint_box metal2 [expr {$xk - 0.1}] [expr {$yc - 0.1}] [expr {$xk + 0.1}] [expr {$yc + 0.1}]
        put_label ck metal2 $xk $yc 1
        paint_box metal1 [expr {$inv_x + 1.2}] 0 [expr {$inv_x + 1.6}] [expr {$clock_y + 0.3}]
        paint_box metal1 [expr {$inv_x + 1.2}] [expr {$clock_y + 6.0}] \
            [expr {$inv_x + 1.6}] [slice_value rail_top]
    }

    # Node: the hop wire below the stage's output to the bank's strap on
    # Metal5 at the strap's height, strap to the fine column
    set xd [expr {$bank_right + [slice_value drop_dx]}]
    set yn [slice_value node_y]
    lassign [dict get $ports out] dx dy
    set xo [expr {$stage_x + $dx}]
    set yo [expr {$stage_y + $dy}]
    slice_vwire metal4 $xo [expr {$yn - 0.15}] $yo
    slice_cut via4 $xo $yn
    slice_hwire metal5 [expr {$xd - 0.31}] [expr {$xo + 0.15}] $yn 0.2
    slice_pad metal5 $xo $yn v
    slice_topvia $xd $yn
    paint_box metal6 [expr {$bank_right - 1.7}] 3.15 [expr {$xd + 0.82}] 4.79
    put_label node metal4 $xd $yn 1

    # The strap drops just outside bit 6's plate and runs on to the fine
    # column on 0.2 um Metal4, 0.2 fF lighter than TopMetal1 there
    set xf [expr {$bank_x - 0.6}]
    slice_topvia $xf 3.97
    paint_box metal6 [expr {$xf - 0.82}] 3.15 [expr {$bank_x + 1.2}] 4.79
    slice_hwire metal4 1.64 [expr {$xf + 0.15}] 3.97 0.2
    slice_vwire metal4 1.74 3.87 4.75 0.2
    slice_cut via3 1.74 4.6

    # Hop pads: stage input and the output toward the next stage
    foreach pin {in out en} {
        if {![dict exists $ports $pin]} continue
        lassign [dict get $ports $pin] px py
        set px [expr {$stage_x + $px}]
        set py [expr {$stage_y + $py}]
        slice_stack $px $py 2 4
        put_label [expr {$pin eq "out" ? "node" : $pin}] metal4 $px $py 1
    }

    # vss: bottom rail, window rail, stage rail, trunk
    set right [expr {$width - [slice_value spine_gap]}]
    paint_box metal1 0 0 $right 0.46
    paint_box metal1 [expr {$stage_x + 2.6}] 0 [expr {$stage_x + 3.0}] [expr {$stage_y + 0.5}]
    if {$window} {
        paint_box metal1 [expr {$bank_x + 0.3}] 0.3 [expr {$bank_x + 0.7}] [expr {$window_y + 0.3}]
    }
    set xs [slice_value vss_x]
    slice_vwire metal2 $xs 0 $pitch 0.3
    slice_cut via1 $xs 0.23
    put_label vss metal2 $xs 1.0 1

    # vdd: top rail, stage rail, close buffer rail, trunk
    set y0 [slice_value rail_top]
    set y1 [expr {$window_y + 9.0}]
    set xv [slice_value vdd_x]
    paint_box metal1 [expr {$xv - 0.2}] $y0 $right $y1
    # The stage strap lands on the stage's vdd rail and stops there: NAND
    # stage 0 is taller than the others, and a strap into its PMOS rows
    # would run 0.18 um beside a source finger (M1.e asks 0.22 um there)
    set stage_rail [expr {$stage_y + [dict get $ports h] - [stage_rule rail]}]
    paint_box metal1 [expr {$stage_x + 2.6}] $stage_rail [expr {$stage_x + 3.0}] $y1
    if {[llength $close]} {
        set xs [slice_value strap_x]
        paint_box metal1 [expr {$inv_x + 1.2}] 4.5 [expr {$xs + 0.25}] 5.0
        paint_box metal1 $xs 4.5 [expr {$xs + 0.25}] $y1
    }
    slice_vwire metal2 $xv 0 $pitch 0.3
    slice_cut via1 $xv [expr {($y0 + $y1) / 2}]
    put_label vdd metal2 $xv 1.0 1

    # Fine ports to the slice edge
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {0.575 * ($k + 1)}]
        paint_box metal2 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
        put_label "f\[$k\]" metal2 0.1 $y 1
    }
    if {$load > 0} {
        paint_box metal2 0 10.825 0.2 11.025
        put_label load metal2 0.1 10.925 1
    }

    property FIXED_BBOX "0 0 [grid $width]um [grid $pitch]um"
    return [list 0 0 [grid $width] [grid $pitch]]
}

# ----------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------
# Left column: slices 0 to 3 from the top. Right column: slices 6, 5 and 4
# from the top, turned by 180 degrees and half a pitch lower, so every
# hop inside a column runs the same way from its stage. The strip along
# the bottom carries window 5's gate bus and wclose[2] across the spine,
# the right column's top corner holds the band_n and en_n drivers with
# their bus, and its bottom corner the clock tap of ck_loop.

set ring_plan {
    floor       4.5
    cross_y     0.6
    hop_jog     1.0
    driver_dx   9.5
    bus_y       12.9
    bus_step    0.42
    top_cross   {10.0 10.5}
    enable_y    15.8
}

proc ring_value {key} {
    global ring_plan
    return [dict get $ring_plan $key]
}

# Height of bus line 0 to 6 (band_n) or 7 (en_n) in the ring
proc ring_bus_y {line} {
    set y0 [lindex [ring_at 0 0 [ring_value bus_y]] 1]
    return [expr {$y0 + [ring_value bus_step] * ($line == 7 ? 0 : $line + 1)}]
}

# Slice-local point to ring coordinates. Nodes 0 to 3 stand in the left
# column, nodes 4 to 6 in the right one.
proc ring_at {node x y} {
    set width [slice_value width]
    set pitch [slice_value pitch]
    set floor [ring_value floor]
    if {$node <= 3} {
        return [list $x [expr {$floor + (3 - $node) * $pitch + $y}]]
    }
    return [list [expr {2 * $width - $x}] \
        [expr {$floor + ($node - 2.5) * $pitch - $y}]]
}

proc ring_slice_origin {node} {
    set width [slice_value width]
    set pitch [slice_value pitch]
    set floor [ring_value floor]
    if {$node <= 3} {
        return [list 0 [expr {$floor + (3 - $node) * $pitch}] ""]
    }
    return [list [expr {2 * $width}] [expr {$floor + ($node - 2.5) * $pitch}] 180]
}

# Stage pin of a node in slice coordinates: in, out (hop pad) or en
proc ring_stage_pin {node pin} {
    global stage_ports
    set stage [expr {$node == 0 ? "ring_stage0" : "ring_stage"}]
    lassign [stage_origin $stage] x y
    lassign [dict get $stage_ports $stage $pin] px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc ring_stage_at {node pin} {
    return [ring_at $node {*}[ring_stage_pin $node $pin]]
}

# Wire through a list of points, turning at each, with 0.15 um past every
# end and corner for the via endcaps
proc ring_path {layer points} {
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 == $x1} {
            slice_vwire $layer $x0 [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}]
        } else {
            slice_hwire $layer [expr {min($x0, $x1) - 0.15}] [expr {max($x0, $x1) + 0.15}] $y0
        }
    }
}

proc ring_port {name layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    put_label $name $layer $x $y 1
}

# The whole ring. Returns the outline.
proc ring_cell {cell} {
    global slice_nodes slice_plan

    cellname create $cell
    load $cell
    box values 0 0 0 0

    set width [slice_value width]
    set pitch [slice_value pitch]
    set floor [ring_value floor]
    set top   [expr {$floor + 4 * $pitch}]
    set right [expr {2 * $width}]
    set spine $width

    # Slices
    foreach node {0 1 2 3 4 5 6} {
        lassign [ring_slice_origin $node] x y orient
        slice_place ring_slice$node $x $y $orient
    }

    # Hops inside the columns, each with one jog 1 um past the slice edge
    foreach {from to} {0 1 1 2 2 3 4 5 5 6} {
        lassign [ring_stage_at $from out] x0 y0
        lassign [ring_stage_at $to in] x1 y1
        lassign [ring_at $from 0 [ring_value hop_jog]] - yj
        ring_path metal4 [list $x0 $y0 $x0 $yj $x1 $yj $x1 $y1]
    }

    # The two hops across the spine, on Metal5. Hop 3 to 4 crosses the hop
    # into stage 3 at stage 3's output and climbs into stage 4 from below,
    # 1.6 um clear of that hop. Hop 6 to 0 crosses the spine at the height
    # of stage 0's input, over its en pad and off its drains.
    lassign [ring_stage_at 3 out] x0 y0
    lassign [ring_stage_at 4 in] x1 y1
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        slice_cut via4 $x $y
        slice_pad metal5 $x $y v
    }
    ring_path metal5 [list $x0 $y0 $x1 $y0 $x1 $y1]

    lassign [ring_stage_at 6 out] x0 y0
    lassign [ring_stage_at 0 in] x1 y1
    ring_path metal4 [list $x0 $y0 $x0 $y1]
    foreach x [list $x0 $x1] {
        slice_cut via4 $x $y1
        slice_pad metal5 $x $y1 h
    }
    ring_path metal5 [list $x0 $y1 $x1 $y1]

    # Clock tap of ck_loop on node 3, in the bottom corner
    set clock_x [expr {$spine + 0.4}]
    slice_place ring_clock $clock_x $floor
    lassign [ring_stage_at 3 out] x0 y0
    set yc [expr {$floor + 2.725}]
    set xc [expr {$clock_x + 0.555}]
    ring_path metal4 [list $x0 $y0 $x0 $yc]
    slice_cut via3 $x0 $yc
    ring_path metal3 [list $x0 $yc $xc $yc]
    slice_cut via2 $xc $yc
    paint_box metal1 [expr {$spine - 0.5}] $floor [expr {$clock_x + 0.5}] [expr {$floor + 0.46}]
    paint_box metal1 [expr {$clock_x + 1.2}] [expr {$floor + 6.0}] \
        [expr {$clock_x + 1.6}] [expr {$floor + 0.5 * $pitch + 0.6}]

    # Gate buses: window 2 to slice 0, window 6 to slice 4
    foreach bit {0 1 2 3 4 5 6} {
        set lane [slice_lane $bit]
        set y [expr {[slice_value track_y] + $bit * [slice_value line_step]}]
        foreach {a b} {2 0 6 4} {
            lassign [ring_at $a $lane $y] x0 y0
            lassign [ring_at $b $lane $y] x1 y1
            ring_path metal4 [list $x0 $y0 $x1 $y1]
        }
    }

    # Window 5's gate bus to slice 3 and wclose[2] to window 2, through
    # the bottom strip
    set crossings {}
    foreach bit {0 1 2 3 4 5 6} {
        set y [expr {[slice_value track_y] + $bit * [slice_value line_step]}]
        lappend crossings [list 3 $bit $y 5 [expr {7 + $bit}] $y]
    }
    lappend crossings [list 2 15 [expr {[slice_value window_y] + 1.9}] 4 14 2.5]
    set i 0
    foreach crossing $crossings {
        lassign $crossing na la ya nb lb yb
        set yc [expr {[ring_value cross_y] + $i * [slice_value line_step]}]
        lassign [ring_at $na [slice_lane $la] $ya] x0 y0
        lassign [ring_at $nb [slice_lane $lb] $yb] x1 y1
        ring_path metal4 [list $x0 $y0 $x0 $yc]
        ring_path metal4 [list $x1 $y1 $x1 $yc]
        slice_cut via3 $x0 $yc
        slice_cut via3 $x1 $yc
        ring_path metal3 [list $x0 $yc $x1 $yc]
        incr i
    }

    # wclose[1] up the left lanes
    lassign [ring_at 3 [slice_lane 14] 2.5] x0 y0
    lassign [ring_at 1 [slice_lane 14] [expr {[slice_value window_y] + 1.9}]] x1 y1
    ring_path metal4 [list $x0 $y0 $x1 $y1]

    # wclose[5] and wclose[6] across the top of slice 0
    foreach {na la ya nb lb yb yt} [list \
            0 14 2.5 5 14 [expr {[slice_value window_y] + 1.9}] [lindex [ring_value top_cross] 0] \
            1 15 2.5 6 15 [expr {[slice_value window_y] + 1.9}] [lindex [ring_value top_cross] 1]] {
        lassign [ring_at $na [slice_lane $la] $ya] x0 y0
        lassign [ring_at $nb [slice_lane $lb] $yb] x1 y1
        lassign [ring_at 0 0 $yt] - yc
        ring_path metal4 [list $x0 $y0 $x0 $yc]
        ring_path metal4 [list $x1 $y1 $x1 $yc]
        slice_cut via3 $x0 $yc
        slice_cut via3 $x1 $yc
        ring_path metal3 [list $x0 $yc $x1 $yc]
    }

    # Drivers of en_n and band_n[0..6] in the top corner, each with its
    # line of the bus to the trunks of both columns. The row stands 0.1 um
    # above slice 6, whose bank ties would sit 0.18 um from the row's ties,
    # and its vss rail is bridged down to the slice's.
    set driver_y [expr {$floor + 3.5 * $pitch + 0.1}]
    set x [expr {$spine + [ring_value driver_dx]}]
    set drivers [list ring_driver_en 7]
    foreach bit {0 1 2 3 4 5 6} { lappend drivers ring_driver_band $bit }
    set k 0
    set driver_inputs {}
    foreach {driver line} $drivers {
        set xk [expr {$x + 1.51 * $k}]
        slice_place $driver $xk $driver_y
        set ya [expr {$driver_y + 2.5}]
        set yl [ring_bus_y $line]
        slice_cut via2 [expr {$xk + 0.5}] $ya
        ring_path metal3 [list [expr {$xk + 0.5}] $ya [expr {$xk + 0.5}] $yl]
        slice_cut via3 [expr {$xk + 0.5}] $yl
        slice_cut via2 [expr {$xk + 1.055}] $ya
        lappend driver_inputs [expr {$xk + 1.055}] $ya
        incr k
    }
    set row_end [expr {$x + 1.51 * $k}]
    paint_box metal1 $x [expr {$driver_y - 0.2}] $row_end [expr {$driver_y + 0.2}]
    paint_box metal1 $x [expr {$driver_y + 4.8}] $row_end [expr {$top - 0.35}]

    # The bus runs above slice 0's plates, 0.21 um wide at the least Metal4
    # pitch, and its pads hang below the lines, inside the cell's top edge.
    # en_n is the lowest line, so that en passes over its driver's output.
    foreach line {0 1 2 3 4 5 6 7} {
        set y [ring_bus_y $line]
        set xl [slice_trunk $line]
        set xr [expr {$right - $xl}]
        slice_hwire metal4 [expr {$xl - 0.15}] [expr {$xr + 0.15}] $y 0.21
        foreach xt [list $xl $xr] {
            slice_cut via3 $xt $y
            paint_box metal3 [expr {$xt - 0.14}] [expr {$y - 0.37}] \
                [expr {$xt + 0.14}] [expr {$y + 0.15}]
            slice_cut via2 $xt $y
        }
        # Trunks down to the windows of slices 2 and 5
        set yt [slice_band_y $line]
        lassign [ring_at 2 $xl $yt] - y2
        lassign [ring_at 5 $xl $yt] - y5
        slice_vwire metal2 $xl $y2 [expr {$y + 0.15}] 0.2
        slice_vwire metal2 $xr $y5 [expr {$y + 0.15}] 0.2
    }

    # en to stage 0 and the en_n driver, band[b] to the drivers
    lassign [ring_stage_at 0 en] xe ye
    slice_vwire metal2 $xe $ye $top 0.2
    set yn [expr {$floor + [ring_value enable_y] + 3 * $pitch}]
    lassign [lrange $driver_inputs 0 1] xa ya
    slice_cut via2 $xe $yn
    ring_path metal3 [list $xe $yn $xa $yn $xa $ya]

    # Power: vss along the bottom, vdd along the top
    set vss_x [slice_value vss_x]
    set vdd_x [slice_value vdd_x]
    paint_box metal1 [expr {$vss_x - 0.3}] 0 [expr {$right - $vss_x + 0.3}] 0.4
    foreach xv [list $vss_x [expr {$right - $vss_x}]] {
        slice_vwire metal2 $xv 0 [expr {$floor + 1.0 + ($xv > $spine ? 0.5 * $pitch : 0)}] 0.3
        slice_cut via1 $xv 0.2
    }
    set y0 [expr {$top - $pitch + [slice_value rail_top]}]
    set y1 [expr {$top - $pitch + [slice_value window_y] + 9.0}]
    paint_box metal1 [expr {$spine - 0.5}] $y0 [expr {$right - $vdd_x + 0.2}] $y1
    set xv [expr {$right - $vdd_x}]
    slice_vwire metal2 $xv [expr {$floor + 3.5 * $pitch - 0.5}] $y1 0.3
    slice_cut via1 $xv [expr {($y0 + $y1) / 2}]

    # Ports, in the order of the schematic
    ring_port vdd metal1 [expr {$spine + 1.0}] [expr {($y0 + $y1) / 2}]
    ring_port vss metal1 [expr {$spine}] 0.2
    ring_port en metal2 $xe [expr {$top - 0.1}]
    foreach bit {6 5 4 3 2 1 0} {
        lassign [lrange $driver_inputs [expr {2 * ($bit + 1)}] [expr {2 * ($bit + 1) + 1}]] xa ya
        ring_path metal3 [list $xa $ya $xa $top]
        ring_port "band\[$bit\]" metal3 $xa [expr {$top - 0.1}]
    }
    for {set i 126} {$i >= 0} {incr i -1} {
        set node [expr {$i % 7}]
        set k [expr {$i / 7}]
        lassign [ring_at $node 0.1 [expr {0.575 * ($k + 1)}]] xf yf
        ring_port "fine_n\[$i\]" metal2 $xf $yf
    }
    foreach {name node} {prop_n\[3\] 1 prop_n\[2\] 2 prop_n\[1\] 4 prop_n\[0\] 5 dith_n 3} {
        lassign [ring_at $node 0.1 10.925] xf yf
        ring_port $name metal2 $xf $yf
    }
    ring_port ck_loop metal2 [expr {$clock_x + 2.52}] [expr {$floor + 2.725}]
    lassign [ring_at 5 [expr {[slice_value inv_x] + 2.52}] \
        [expr {[slice_value clock_y] + 2.725}]] xk yk
    ring_port ck_out metal2 $xk $yk

    property FIXED_BBOX "0 0 [grid $right]um [grid $top]um"
    return [list 0 0 [grid $right] [grid $top]]
}

# ----------------------------------------------------------------------
# Trial cells
# ----------------------------------------------------------------------
# Each part of the ring drawn as a cell of its own, written as CELL.gds
# for its extraction, DRC and LVS against tests/cases.

proc ring_bank {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set banks {}
    foreach bit {0 1 2 3 4 5 6} { lappend banks "bank\[$bit\]" }
    return [band_bank 0 0 0 node $banks 1]
}

drc off
snap internal

set trial_cells [list \
    ring_bank      [list ring_bank ring_bank] \
    ring_bankslice [list ring_bankslice ring_bankslice] \
    ring_stage     [list ring_stage ring_stage $stage_width_p $stage_width_n] \
    ring_stage0    [list ring_stage0 ring_stage0 $stage_width_p [expr {2 * $stage_width_n}]] \
    ring_inv       [list ring_inv ring_inv 1.0 0.5] \
    ring_clock     [list ring_clock ring_clock] \
    ring_fine19    [list ring_fine ring_fine19 19 0] \
    ring_fine18p   [list ring_fine ring_fine18p 18 1.2] \
    ring_window    [list ring_window ring_window] \
]

foreach {cell call} $trial_cells {
    set outline [{*}$call]
    puts "$cell outline [join $outline { }] um"
    load $cell
    gds write $cell.gds
}

# Ring slices and the ring
slice_parts
foreach {node - - - - - - - - -} $slice_nodes {
    set outline [ring_slice ring_slice$node $node]
    puts "ring_slice$node outline [join $outline { }] um"
    load ring_slice$node
    gds write ring_slice$node.gds
}
set outline [ring_cell ring]
puts "ring outline [join $outline { }] um"
load ring
gds write ring.gds
writeall force
