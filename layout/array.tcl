set out_folder [lindex $argv end]
file mkdir $out_folder
cd $out_folder

# Magic's load reads a cell that is already on disk, so start from nothing
file delete {*}[glob -nocomplain *.mag]

# TILE GRID
set width 5.6
set height 6.3
set rows 16
set bits 8
set critical_row 15
set critical_bit 7

# met2 tracks, left to right
set track_names {abl ablb vss bbl bblb vss ay0 ay1 by0 by1}
set track_pitch 0.56
proc track_x {index} { return [expr {0.28 + 0.56 * $index}] }

# PAINT HELPERS
# Every shape is given in the coordinates of the port-A half. The port-B half is
# the same drawing turned over about the middle of the tile.
set flip 0
proc rect {layer x1 y1 x2 y2} {
    global flip height
    if {$flip} {
        set low [expr {$height - $y2}]
        set y2 [expr {$height - $y1}]
        set y1 $low
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc contact {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1 as Magic draws it (cut plus enclosure), met1 0.03 wider along x
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# HALF TILE
# One port's half of the tile holds the t and c strips with their X branches,
# the word-line gate and its contact, the Y gates with their met1 lines to the
# Y tracks, and the bit-line contacts on the shared edge.
proc draw_half {port {with_x 1} {track_vias 1} {word_start 0}} {
    global width
    if {$port eq "a"} {
        set y0_track [track_x 6]
        set y1_track [track_x 7]
    } else {
        set y0_track [track_x 8]
        set y1_track [track_x 9]
    }

    # storage-node strips and X branches
    rect ndiff 0.15 0.63 1.84 1.05
    rect ndiff 2.11 0.63 3.80 1.05
    if {$with_x} {
        rect ndiff 0.785 -0.145 1.205 0.63
        rect ndiff 2.745 -0.145 3.165 0.63

        # word-line gate, contact and met1 line
        rect poly 0.655 0.14 3.295 0.29
        rect poly 1.81 0.125 2.14 0.395
        rect polycont 1.89 0.175 2.06 0.345
        rect li 1.89 0.095 2.06 0.50
        rect mcon 1.89 0.30 2.06 0.47
        rect m1 $word_start 0.27 $width 0.50
    }

    # Y gates: word 0 gates stacked at the lower line, word 1 gates at the upper
    foreach {x word} {0.635 0 1.355 1 2.595 1 3.315 0} {
        if {$word == 0} { set contact_y 1.325 } else { set contact_y 1.725 }
        rect poly [expr {$x - 0.075}] 0.50 [expr {$x + 0.075}] [expr {$contact_y + 0.165}]
        rect poly [expr {$x - 0.135}] [expr {$contact_y - 0.165}] [expr {$x + 0.135}] [expr {$contact_y + 0.165}]
        contact polycont $x $contact_y
        rect li [expr {$x - 0.085}] [expr {$contact_y - 0.165}] [expr {$x + 0.085}] [expr {$contact_y + 0.165}]
        contact mcon $x $contact_y
    }
    rect m1 0.49 1.195 [expr {$y0_track + 0.16}] 1.455
    rect m1 1.21 1.595 [expr {$y1_track + 0.16}] 1.855
    if {$track_vias} {
        via1_at $y0_track 1.325
        via1_at $y1_track 1.725
    }

    # bit-line contacts on the shared edge
    if {$with_x} {
        contact ndiffc 0.995 0
        contact ndiffc 2.955 0
        rect li 2.87 -0.165 3.04 0.165
        if {$port eq "a"} {
            rect li 0.195 -0.085 1.16 0.085
            contact mcon 0.28 0
            contact mcon 2.955 0
            rect m1 0.68 -0.13 3.10 0.13
            if {$track_vias} {
                via1_at [track_x 0] 0
                via1_at [track_x 1] 0
            }
        } else {
            rect li 0.91 -0.165 1.08 0.165
            contact mcon 0.995 0
            rect m1 0.85 -0.13 2.12 0.13
            contact mcon 2.955 0
            rect m1 2.36 -0.13 3.10 0.13
            if {$track_vias} {
                via1_at [track_x 3] 0
                via1_at [track_x 4] 0
            }
        }
    }

    # storage contacts on the strips
    foreach x {0.295 1.695 2.255 3.655} { contact ndiffc $x 0.84 }

    # vss line, its vias to the shield tracks, substrate tap on the edge
    rect m1 0 0.64 $width 0.90
    via1_at [track_x 2] 0.77
    via1_at [track_x 5] 0.77
    rect psubdiff 4.565 -0.205 4.975 0.205
    contact psc 4.77 0
}

# CROSS-COUPLED CORE
# One cell's inverter pair is drawn in each half. The port-B half holds the other
# cell's pair turned over, so both PMOS pairs share the nwell band.
proc draw_core {q_column qn_column} {
    rect ndiff 4.07 0.50 5.45 1.34
    rect pdiff 4.07 2.49 5.45 2.91
    foreach x {4.215 4.77 5.325} {
        contact ndiffc $x 0.92
        contact pdiffc $x 2.70
    }
    rect poly 4.48 0.37 4.63 3.04
    rect poly 4.91 0.37 5.06 3.04
    rect poly 4.42 1.45 4.69 1.78
    rect polycont 4.47 1.53 4.64 1.70
    rect poly 4.85 2.00 5.12 2.33
    rect polycont 4.90 2.08 5.07 2.25

    # output columns and the cross coupling
    rect li 4.13 0.755 4.30 2.865
    rect li 5.24 0.755 5.41 2.865
    rect li 4.47 1.45 4.64 1.78
    rect li 4.47 1.53 5.41 1.70
    rect li 4.90 2.00 5.07 2.33
    rect li 4.13 2.08 5.07 2.25

    # vss from the tap and to the vss line
    rect li 4.685 -0.165 4.855 1.085
    contact mcon 4.77 0.77

    # storage lines to the strip columns
    rect m1 [expr {$q_column - 0.145}] 2.0 4.36 2.23
    contact mcon $q_column 2.115
    contact mcon 4.215 2.115
    rect m1 [expr {$qn_column - 0.145}] 2.37 5.47 2.60
    contact mcon $qn_column 2.485
    contact mcon 5.325 2.485
}

proc draw_common {} {
    global width height track_names
    # supply lines, nwell band and its tap
    rect nwell -0.2 2.31 [expr {$width + 0.2}] 3.99
    rect m1 0 2.74 $width 2.97
    rect m1 0 3.33 $width 3.56
    rect nsubdiff 0.79 3.24 1.21 3.65
    contact nsc 1.0 3.445
    rect li 0.915 3.28 1.085 3.61
    contact mcon 1.0 3.445

    # met2 tracks
    for {set index 0} {$index < [llength $track_names]} {incr index} {
        set x [track_x $index]
        rect m2 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] [expr {$height + 0.2}]
    }
}

# PAIR TILE
proc draw_pair {} {
    global flip height
    load dp10_pair
    set flip 0
    draw_common
    foreach port {a b} {
        set flip [expr {$port eq "b"}]
        draw_half $port
    }
    set flip 0
    draw_core 0.295 3.655
    set flip 1
    draw_core 1.695 2.255
    set flip 0

    # storage columns from the port-A strips to the port-B strips, vdda between the PMOS pairs
    foreach x {0.295 1.695 2.255 3.655} {
        rect li [expr {$x - 0.085}] 0.675 [expr {$x + 0.085}] [expr {$height - 0.675}]
    }
    rect li 4.685 2.535 4.855 [expr {$height - 2.535}]
    contact mcon 4.77 2.855
    save dp10_pair
}

# LOAD TILE
# The Y devices keep their gates and internal nodes, and their storage side goes to vss.
proc draw_load {} {
    global flip height
    load dp10_load
    set flip 0
    draw_common
    foreach port {a b} {
        set flip [expr {$port eq "b"}]
        draw_half $port
        foreach x {0.295 1.695 2.255 3.655} {
            rect li [expr {$x - 0.085}] 0.675 [expr {$x + 0.085}] 1.025
            contact mcon $x 0.77
        }
        rect li 4.685 -0.165 4.855 0.855
        contact mcon 4.77 0.77
    }
    set flip 0
    save dp10_load
}

# DUMMY TILES
# The ring round the array uses the pair tile's drawing with every device shorted
# to vss, so that LVS drops it. A ring row shares its port-A edge with row 0 or 15,
# so it leaves out the X devices there and makes no via onto the real tracks that
# pass through it. Ring columns and corners own their tracks and keep the vias.
# A ring column stops its word lines short of the array, because LVS keeps a
# shorted device whose gate is on a real word line.
proc draw_dummy {name variant} {
    global flip height
    load $name
    set flip 0
    draw_common
    foreach port {a b} {
        set flip [expr {$port eq "b"}]
        set with_x [expr {$variant ne "row" || $port eq "b"}]
        set track_vias [expr {$variant ne "row"}]
        set word_start [expr {$variant eq "column" ? 0.14 : 0}]
        draw_half $port $with_x $track_vias $word_start

        # internal nodes, storage nodes and Y gates to vss
        foreach x {0.995 2.955} {
            contact ndiffc $x 0.84
            if {$with_x} { set bottom -0.165 } else { set bottom 0.675 }
            rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] 1.005
            contact mcon $x 0.77
        }
        foreach x {0.295 1.695 2.255 3.655} { contact mcon $x 0.77 }
        via1_at [track_x 2] 1.325
        via1_at [track_x 2] 1.725

        # word line to vss
        if {$with_x} { rect li 0.91 0.26 2.06 0.43 }
    }
    set flip 0
    draw_core 0.295 3.655
    rect li 4.13 2.615 4.855 2.785
    set flip 1
    draw_core 1.695 2.255
    rect li 4.13 2.615 4.855 2.785
    set flip 0
    foreach x {0.295 1.695 2.255 3.655} {
        rect li [expr {$x - 0.085}] 0.675 [expr {$x + 0.085}] [expr {$height - 0.675}]
    }
    rect li 4.685 2.535 4.855 [expr {$height - 2.535}]
    save $name
}

# ARRAYS
# Odd rows are turned over, so each row shares its bit-line contacts with the
# next row on one edge and its taps on the other. Odd pairs are mirrored, so a
# pair's by1 track meets the next pair's by1 and abl meets abl, and no port-B Y
# line runs beside a port-A bit-line.
proc place_tile {cell row bit} {
    global width height
    if {$bit % 2 == 0} { set x [expr {$bit * $width}] } else { set x [expr {($bit + 1) * $width}] }
    if {$row % 2 == 0} { set y [expr {$row * $height}] } else { set y [expr {($row + 1) * $height}] }
    set orientation [lindex {0 v h 180} [expr {2 * ($bit % 2) + ($row % 2)}]]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y] $orientation
}

proc track_at {bit index} {
    global width
    if {$bit % 2 == 0} { return [expr {$bit * $width + [track_x $index]}] }
    return [expr {($bit + 1) * $width - [track_x $index]}]
}

# where a line of the port-A half lands in a given row
proc row_span {row y_low y_high} {
    global height
    set base [expr {$row * $height}]
    if {$row % 2 == 0} { return [list [expr {$base + $y_low}] [expr {$base + $y_high}]] }
    return [list [expr {$base + $height - $y_high}] [expr {$base + $height - $y_low}]]
}

proc top_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc top_label {name layer x1 y1 x2 y2} {
    top_rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

proc draw_array {name tile_of} {
    global width height rows bits
    load $name
    for {set row -1} {$row <= $rows} {incr row} {
        for {set bit -1} {$bit <= $bits} {incr bit} {
            set inner_row [expr {$row >= 0 && $row < $rows}]
            set inner_bit [expr {$bit >= 0 && $bit < $bits}]
            if {$inner_row && $inner_bit} {
                set cell [apply $tile_of $row $bit]
            } elseif {$inner_bit} {
                set cell dp10_dummy_row
            } elseif {$inner_row} {
                set cell dp10_dummy_column
            } else {
                set cell dp10_dummy_corner
            }
            place_tile $cell $row $bit
        }
    }
    set left [expr {-$width}]
    set right [expr {($bits + 1) * $width}]
    set bottom [expr {-$height}]
    set top [expr {($rows + 1) * $height}]

    # Y buses on met3 below the ring, one via2 per pair on each Y track
    foreach line {ay0 ay1 by0 by1} track {6 7 8 9} offset {1.0 1.8 2.6 3.4} {
        set y [expr {$bottom - $offset}]
        top_rect m3 [expr {$left - 0.4}] [expr {$y - 0.2}] [expr {$right - $width}] [expr {$y + 0.2}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set x [track_at $bit $track]
            top_rect m2 [expr {$x - 0.13}] [expr {$y - 0.185}] [expr {$x + 0.13}] [expr {$bottom - 0.1}]
            top_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            top_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        top_label $line m3 [expr {$left - 0.4}] [expr {$y - 0.2}] [expr {$left + 0.2}] [expr {$y + 0.2}]
    }

    # vdda and vdd straps on met2 right of the array, fed from every row
    set vdda_x [expr {$right + 0.8}]
    set vdd_x [expr {$right + 1.6}]
    top_rect m2 [expr {$vdda_x - 0.2}] $bottom [expr {$vdda_x + 0.2}] $top
    top_rect m2 [expr {$vdd_x - 0.2}] $bottom [expr {$vdd_x + 0.2}] $top
    for {set row -1} {$row <= $rows} {incr row} {
        foreach {strap_x y_low y_high} [list $vdda_x 2.74 2.97 $vdd_x 3.33 3.56] {
            lassign [row_span $row $y_low $y_high] low high
            set middle [expr {($low + $high) / 2}]
            top_rect m1 [expr {$right - 0.2}] $low [expr {$strap_x + 0.2}] $high
            top_rect m1 [expr {$strap_x - 0.2}] [expr {$middle - 0.16}] [expr {$strap_x + 0.2}] [expr {$middle + 0.16}]
            top_rect via1 [expr {$strap_x - 0.13}] [expr {$middle - 0.13}] [expr {$strap_x + 0.13}] [expr {$middle + 0.13}]
        }
    }
    top_label vdda m2 [expr {$vdda_x - 0.2}] $bottom [expr {$vdda_x + 0.2}] [expr {$bottom + 0.4}]
    top_label vdd m2 [expr {$vdd_x - 0.2}] $bottom [expr {$vdd_x + 0.2}] [expr {$bottom + 0.4}]

    # PORT LABELS
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach line {abl ablb bbl bblb} track {0 1 3 4} {
            set x [track_at $bit $track]
            top_label $line$bit m2 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] 0.1
        }
    }
    set x [expr {[track_x 2]}]
    top_label vss m2 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] 0.1
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_span $row 0.27 0.50] low high
        top_label awl$row m1 0 $low 0.1 $high
        lassign [row_span $row 5.80 6.03] low high
        top_label bwl$row m1 0 $low 0.1 $high
    }
    save $name
}

draw_pair
draw_load
foreach variant {row column corner} { draw_dummy dp10_dummy_$variant $variant }
draw_array array {{row bit} { return dp10_pair }}
draw_array array_crit [list {row bit} "
    if {\$row == $critical_row || \$bit == $critical_bit} { return dp10_pair }
    return dp10_load
"]

# GDS
foreach name {array array_crit} {
    load $name
    gds write $name.gds
}
quit -noprompt
