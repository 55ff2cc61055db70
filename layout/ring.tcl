# ----------------------------------------------------------------------
# ring.tcl  Magic drawing of the ring cell
# ----------------------------------------------------------------------
# Run in the output folder with the kit's magicrc. Any parameter below
# can be set before this file is sourced.

foreach {name value} {
    cell           ring_bank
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
proc band_plate {name side x y} {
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
    paint_box mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] \
        [expr {$x0 + $side - 0.2}] [expr {$y0 + $side - 0.2}]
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

    # Plates
    foreach bit {0 1 2 3 4 5 6} {
        lassign $at($bit) px py
        band_plate CB${bit}_$tag $side($bit) $px $py
    }

    # Node strap
    # The run across the columns keeps 1.7 um below bit 4's contact, as
    # TopMetal1's notch rule (TM1.b, 1.64 um) applies to the node's own
    # straps and plates too.
    set strap_y1 [expr {[lindex $at(4) 1] + $rim + 0.2 - 1.7}]
    set strap_y0 [expr {$strap_y1 - $tm1_width}]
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
# Cell
# ----------------------------------------------------------------------

drc off
snap internal
cellname create $cell
load $cell
box values 0 0 0 0

set banks {}
foreach bit {0 1 2 3 4 5 6} { lappend banks "bank\[$bit\]" }
set outline [band_bank 0 0 0 node $banks 1]
puts "bank outline [join $outline { }] um"

select top cell
writeall force $cell {*}[cellname list children $cell]
gds write $cell.gds
