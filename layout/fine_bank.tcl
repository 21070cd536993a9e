# Fine bank array

# Array plan, in um
set pitch 9.0          ;# unit cell, square: the series MIM keeps 1.34 um (capm.11) from the mirrored row's plate
set columns 16         ;# active units a row, each row one side
set grid_rows 16       ;# a side is a 16 x 16 grid
set track_y0 3.9       ;# LINE[0] track centre, just above the gate contact
set track_pitch 0.4    ;# metal2 0.2 wide, nine tracks: LINE[0] to LINE[7], then DITHER or VSS
set track_width 0.2
set track_pad 0.28     ;# height of the via pads on the tracks, 0.16 um from the next track
set vdd_y 3.2
set rail_width 1.2     ;# metal4 on the cell's top edge, up to the series MIMs' bottom plates, for the loss
set spine_width 6.0    ;# metal5, both tank spines alike, for the loss
set dither_line 8      ;# the ninth track, which a dither unit takes as its line

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a via with metal pads on both sides, square unless given a height
proc via {type x y size pad lower upper {height ""}} {
    if {$height eq ""} {
        set height $pad
    }
    set half [expr {$size / 2.0}]
    set padhalf [expr {$pad / 2.0}]
    set padtop [expr {$height / 2.0}]
    rect $lower [expr {$x - $padhalf}] [expr {$y - $padtop}] [expr {$x + $padhalf}] [expr {$y + $padtop}]
    rect $upper [expr {$x - $padhalf}] [expr {$y - $padtop}] [expr {$x + $padhalf}] [expr {$y + $padtop}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track_y {bit} {
    expr {$::track_y0 + $bit * $::track_pitch}
}

# Draw one unit: bit 0 to 7 wires it to that line, 8 to the ninth track (DITHER),
# -1 makes it a dummy, -2 a dummy with no rail
proc draw_unit {name bit {finger 6.92} {fingers 6}} {
    load $name
    select top cell
    erase *

    # Draw the bias resistor in six fingers, both heads at the bottom
    # The generator's l is one finger. Six of 6.92 um less five bends extract as 38.01 um
    # (40 kohm), four of 3.32 um less three as 9.51 um (10 kohm). The heads sit 0.83 um apart.
    box 0.4um 0.4um 0.4um 0.4um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${name}_bias \
        w 0.35 l $finger nx $fingers snake 1 guard 0
    set far_head [expr {0.575 + ($fingers - 1) * 0.83}]

    # Draw the gate device with its gate contact at the bottom only
    box 5.91um 3.26um 5.91um 3.26um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_gate \
        w 4 l 2 nf 1 guard 0 topc 0 botc 1 ;# 8 um2, 63 fF inverted against 13 fF depleted

    # Contact the resistor heads
    foreach x [list 0.575 $far_head] {
        rect viali [expr {$x - 0.085}] 0.6 [expr {$x + 0.085}] 2.36
        rect metal1 [expr {$x - 0.175}] 0.45 [expr {$x + 0.175}] 2.51
    }

    # Strap source and drain across the line tracks
    # Each strap takes its own via to the line, because a metal1 join over the top sat 0.75 um from the rail.
    rect metal1 5.85 3.8 6.28 7.75
    rect metal1 8.2 3.8 8.63 7.75

    # Run the drain strap down to the VSS edge, where it meets the facing unit's
    # The facing row holds the other side's unit of the same bit, so the two units' RF currents
    # close across the edge and not through the line tracks and spines.
    rect metal1 8.32 0 8.63 3.8

    # Join gate contact, resistor head and the gate's via stack
    rect metal1 [expr {min(4.45, $far_head - 0.175)}] 1.0 7.75 1.4
    rect metal1 7.25 1.0 7.75 3.54
    via via1 7.5 2.08 0.26 0.5 metal1 metal2
    rect metal2 7.25 1.9 7.75 2.75
    via via2 7.5 2.54 0.28 0.5 metal2 metal3

    # Tap the substrate up to metal3, merging with the mirrored row's tap on the cell's edge
    rect psd 5.4 0 5.9 0.45
    rect psc 5.565 0.165 5.735 0.335
    rect li 5.45 0 5.85 0.45
    rect viali 5.565 0.165 5.735 0.335
    rect metal1 5.4 0.0 5.9 0.5
    rect via1 5.52 0.12 5.78 0.38
    rect metal2 5.4 0.0 6.35 0.5
    rect via2 5.95 0.11 6.23 0.39

    # Run VSS along the row, on metal4 too
    # The metal4 strip shields each gate's top plate from the other side's gate in the mirrored row
    # below, which otherwise couples by 0.7 fF and makes the steps depend on the facing unit's bit.
    rect metal3 0 0 $::pitch 0.5
    rect metal4 0 0 $::pitch 0.45
    foreach x {1.5 4.5} {
        rect via3 [expr {$x - 0.16}] 0.065 [expr {$x + 0.16}] 0.385
    }

    # Draw the shunt MIM, its top plate the gate node
    rect metal3 0.36 0 5.64 6.04
    rect mimcap 0.5 0.9 5.5 5.9 ;# 5 x 5 um, 53 fF holds both gate states far above the series MIM
    rect mimcc 0.58 0.98 5.42 5.82
    rect metal4 0.5 0.9 5.5 5.9

    # Draw the series MIM against the tank rail on the cell's top edge, fed from the gate on metal3
    # Its top plate joins the rail directly, because a metal4 stub over the line tracks loaded the tank.
    # Its bottom plate keeps 1.2 um from the mirrored row's (capm.2b). A dummy keeps both plates but
    # no capm, so every unit's neighbours look alike.
    rect metal3 7.25 2.2 7.75 3.4
    rect metal3 7.35 3.4 7.65 7.12
    rect metal3 6.86 7.12 8.14 8.4
    if {$bit >= 0} {
        rect mimcap 7.0 7.26 8.0 8.26 ;# 1 x 1 um, the smallest, sets the step near 26 kHz
        rect mimcc 7.08 7.34 7.92 8.18
    }
    if {$bit >= -1} {
        rect metal4 7.0 7.26 8.0 $::pitch
    }

    # Join the shunt's top plate to the series MIM's bottom plate
    rect metal4 5.4 2.8 7.75 3.32
    rect via3 7.34 2.9 7.66 3.22

    if {$bit >= 0} {
        # Tie the resistor to VDD and the strap to the bit's line
        rect metal1 0.4 2.4 0.75 3.45
        via via1 0.575 $::vdd_y 0.26 0.4 metal1 metal2
        via via1 6.065 [track_y $bit] 0.26 0.4 metal1 metal2 $::track_pad
        via via1 8.415 [track_y $bit] 0.26 0.4 metal1 metal2 $::track_pad
    } else {
        # Tie every device node of a dummy to the tap
        rect metal1 5.5 0.5 5.8 1.0
        rect metal1 0.4 1.0 4.9 1.4
        rect metal1 5.85 3.31 6.4 3.9
        rect metal1 8.0 3.31 8.63 3.9
    }
    save $name
}

# Rank a grid position in ordered-dither order, which spreads each bit evenly
proc dither {row column size} {
    if {$size == 1} {
        return 0
    }
    set half [expr {$size / 2}]
    set quadrant [lindex {{0 2} {3 1}} [expr {$row / $half}] [expr {$column / $half}]]
    expr {4 * [dither [expr {$row % $half}] [expr {$column % $half}] $half] + $quadrant}
}

# Give every position of a side's grid its bit, symmetric about the centre
# Positions pair with their point reflection. The centre pair holds bit 0 and the dither unit,
# and the other 127 pairs go to bits 7 down to 1 in dither order.
proc centroid_map {size} {
    set last [expr {$size - 1}]
    set centre [expr {$size / 2 - 1}]
    set pairs {}
    for {set row 0} {$row < $size / 2} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {$row == $centre && $column == $centre} {
                continue
            }
            set rank [expr {min([dither $row $column $size], \
                [dither [expr {$last - $row}] [expr {$last - $column}] $size])}]
            lappend pairs [list $rank $row $column]
        }
    }
    set pairs [lsort -integer -index 0 $pairs]

    set map [dict create]
    set index 0
    for {set bit 7} {$bit >= 1} {incr bit -1} {
        for {set count 0} {$count < (1 << ($bit - 1))} {incr count} {
            lassign [lindex $pairs $index] rank row column
            dict set map $row,$column $bit
            dict set map [expr {$last - $row}],[expr {$last - $column}] $bit
            incr index
        }
    }
    dict set map $centre,$centre 0
    dict set map [expr {$last - $centre}],[expr {$last - $centre}] $::dither_line
    return $map
}

# Tell the side of an active array row
# Active rows pair up about a shared VSS edge, a P row facing an N row, and the rows run
# P N N P P N N P and so on, so that rows of one side share each rail between pairs. Both sides'
# centroids then sit on the array's centre. P has the two outer rails, which serve one row each.
proc row_side {row} {
    expr {($row / 2) % 2 == 0 ? "P" : "N"}
}

# Give the height of a point of a unit in its array row
# The lower row of a pair is mirrored, so that both rows of a pair face their shared VSS edge.
# The dummy rows face the outer rails.
proc row_y {row local} {
    if {$row % 2 == 1} {
        return [expr {($row + 1) * $::pitch - $local}]
    }
    expr {$row * $::pitch + $local}
}

# Place a cell by its lower left corner, mirrored in a lower row
proc place {cell column row} {
    box [expr {$column * $::pitch}]um [expr {$row * $::pitch}]um \
        [expr {$column * $::pitch}]um [expr {$row * $::pitch}]um
    if {$row % 2 == 1} {
        getcell $cell v child 0 ${::pitch}um
    } else {
        getcell $cell child 0 0
    }
}

proc port_label {text layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
}

# Draw the units
for {set bit 0} {$bit < 8} {incr bit} {
    draw_unit fine_unit_b$bit $bit ;# 40 kohm, 5 ns with the 120 fF gate node
}
# The dither unit's bias is 10 kohm (1.2 ns), so that its gate node settles within a DIV16 period
draw_unit fine_unit_dither $dither_line 3.32 4
draw_unit fine_dummy -1
draw_unit fine_dummy_edge -2

load fine_bank
select top cell
erase *

# List each side's active rows, bottom up, as its grid rows
# Both rows of a pair get the same grid row, so facing units always share their bit.
set map [centroid_map $grid_rows]
set last_column [expr {$columns + 1}]
set last_row [expr {2 * $grid_rows + 1}]
set grid_row [dict create]
set count [dict create P 0 N 0]
for {set row 1} {$row < $last_row} {incr row} {
    set side [row_side $row]
    dict set grid_row $row [dict get $count $side]
    dict incr count $side
}

# Place the array inside a ring of dummies
set dither_rows {}
for {set row 0} {$row <= $last_row} {incr row} {
    for {set column 0} {$column <= $last_column} {incr column} {
        set bit -1
        if {$row > 0 && $row < $last_row && $column > 0 && $column < $last_column} {
            set bit [dict get $map [dict get $grid_row $row],[expr {$column - 1}]]
        }
        if {$row == 0 || $row == $last_row} {
            place fine_dummy_edge $column $row
        } elseif {$bit == $dither_line} {
            place fine_unit_dither $column $row
            lappend dither_rows $row
        } elseif {$bit < 0} {
            place fine_dummy $column $row
        } else {
            place fine_unit_b$bit $column $row
        }
    }
}

# Draw the spines: VSS, VDD, LINE[0] to LINE[7] and DITHER on metal3 on the left, OUTP and OUTN on the right
set width [expr {($last_column + 1) * $pitch}]
set height [expr {($last_row + 1) * $pitch}]
set vss_x {-1.9 -0.9}    ;# 1.34 um from the dummy column's shunt MIM (capm.11)
set vdd_x {-3.0 -2.4}    ;# 0.6 um wide and 0.4 um apart, room for a via2 pad
proc line_x {bit} {
    list [expr {-4.0 - $bit}] [expr {-3.4 - $bit}]
}
set outn_x [list $width [expr {$width + $spine_width}]]
set outp_x [list [expr {$width + $spine_width + 10.0}] [expr {$width + 2 * $spine_width + 10.0}]] ;# 10 um apart: at 2 um the spines coupled by 23 fF
rect metal3 [lindex $vss_x 0] 0 [lindex $vss_x 1] $height
rect metal3 [lindex $vdd_x 0] 0 [lindex $vdd_x 1] $height
for {set bit 0} {$bit < 8} {incr bit} {
    rect metal3 [lindex [line_x $bit] 0] 0 [lindex [line_x $bit] 1] $height
}

# Run DITHER's spine only between its two rows and its label
# A full-height spine would lie beside LINE[7]'s for 306 um, on a line that must stay near 0.1 pF.
set dither_x [line_x $dither_line]
set dither_y [lsort -real [lmap row [lsort -unique $dither_rows] {row_y $row [track_y $dither_line]}]]
set dither_bottom [expr {min([lindex $dither_y 0], $height / 2.0) - 0.5}]
set dither_top [expr {max([lindex $dither_y end], $height / 2.0 + 1) + 0.5}]
rect metal3 [lindex $dither_x 0] $dither_bottom [lindex $dither_x 1] $dither_top

# Join each row's VSS strip to its spine
for {set row 0} {$row <= $last_row} {incr row} {
    set bottom [expr {min([row_y $row 0], [row_y $row 0.5])}]
    rect metal3 [lindex $vss_x 0] $bottom 0 [expr {$bottom + 0.5}]
}

# Draw the rails, one between each two pairs of active rows and one on each outer edge
# Every rail starts at the first top plate, so no rail crosses the spines of the left edge. Each
# spine sits on metal5 over its own rail ends, and OUTP's rails pass under OUTN's spine.
set spine_y [dict create P {} N {}]
set rail_half [expr {$rail_width / 2.0}]
for {set row 0} {$row < $last_row} {incr row 2} {
    set y [expr {($row + 1) * $pitch}]
    set side [row_side [expr {max($row, 1)}]]
    set spine [expr {$side eq "P" ? $outp_x : $outn_x}]
    rect metal4 7.0 [expr {$y - $rail_half}] [lindex $spine 1] [expr {$y + $rail_half}]
    rect via4 [expr {[lindex $spine 0] + 0.3}] [expr {$y - 0.59}] [expr {[lindex $spine 1] - 0.3}] [expr {$y + 0.59}]
    dict lappend spine_y $side [expr {$y - 0.8}] [expr {$y + 0.8}]
}
foreach side {P N} spine [list $outp_x $outn_x] {
    set ends [lsort -real [dict get $spine_y $side]]
    rect metal5 [lindex $spine 0] [lindex $ends 0] [lindex $spine 1] [lindex $ends end]
}

# Draw the tracks of each active row
set half [expr {$track_width / 2.0}]
for {set row 1} {$row < $last_row} {incr row} {
    set track [row_y $row $vdd_y]
    rect metal2 [lindex $vdd_x 0] [expr {$track - 0.15}] $width [expr {$track + 0.15}]
    via via2 [expr {([lindex $vdd_x 0] + [lindex $vdd_x 1]) / 2.0}] $track 0.28 0.4 metal2 metal3
    for {set bit 0} {$bit < 8} {incr bit} {
        set track [row_y $row [track_y $bit]]
        set spine [line_x $bit]
        rect metal2 [lindex $spine 0] [expr {$track - $half}] $width [expr {$track + $half}]
        via via2 [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}] $track 0.28 0.4 metal2 metal3 $track_pad
    }

    # Run the ninth track from DITHER's spine in the dither rows and from VSS's in all others
    # Every unit then has the same tracks around it, while DITHER carries two rows, not 32.
    set track [row_y $row [track_y $dither_line]]
    set spine [expr {$row in $dither_rows ? $dither_x : $vss_x}]
    rect metal2 [lindex $spine 0] [expr {$track - $half}] $width [expr {$track + $half}]
    via via2 [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}] $track 0.28 0.4 metal2 metal3 $track_pad
}

# Label the ports
set label_y [expr {$height / 2.0}]
port_label VSS metal3 [lindex $vss_x 0] $label_y [lindex $vss_x 1] [expr {$label_y + 1}]
port_label VDD metal3 [lindex $vdd_x 0] $label_y [lindex $vdd_x 1] [expr {$label_y + 1}]
for {set bit 0} {$bit < 8} {incr bit} {
    port_label LINE\[$bit\] metal3 [lindex [line_x $bit] 0] $label_y [lindex [line_x $bit] 1] [expr {$label_y + 1}]
}
port_label DITHER metal3 [lindex $dither_x 0] $label_y [lindex $dither_x 1] [expr {$label_y + 1}]
port_label OUTP metal5 [lindex $outp_x 0] $label_y [lindex $outp_x 1] [expr {$label_y + 1}]
port_label OUTN metal5 [lindex $outn_x 0] $label_y [lindex $outn_x 1] [expr {$label_y + 1}]

save fine_bank
gds write fine_bank.gds
quit -noprompt
