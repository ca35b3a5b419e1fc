#!/usr/bin/env tclsh
# Writes the 16 x 8 pair arrays as SPICE: array (every tile real) and array_crit (real tiles on the critical row and bit only).

set rows 16
set bits 8
set critical_row 15
set critical_bit 7

proc port_list {rows bits} {
    set ports {}
    foreach name {abl ablb bbl bblb} {
        for {set bit 0} {$bit < $bits} {incr bit} { lappend ports $name$bit }
    }
    foreach name {awl bwl} {
        for {set row 0} {$row < $rows} {incr row} { lappend ports $name$row }
    }
    return [concat $ports {ay0 ay1 by0 by1 vdda vdd vss}]
}

proc write_array {path name rows bits tile_of {tile_files {}}} {
    set out [open $path w]
    puts $out "* $name, written by scripts/gen_array.tcl"
    foreach file $tile_files {
        set in [open $file]
        puts $out [string trimright [read $in]]
        close $in
    }
    puts $out ".subckt $name [port_list $rows $bits]"
    for {set row 0} {$row < $rows} {incr row} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set tile [apply $tile_of $row $bit]
            puts $out "xr${row}b${bit} abl$bit ablb$bit bbl$bit bblb$bit awl$row bwl$row ay0 ay1 by0 by1 vdda vdd vss $tile"
        }
    }
    puts $out ".ends"
    close $out
}

if {$argc != 1} {
    puts stderr "usage: gen_array.tcl OUTPUT_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder

proc critical_tile {critical_row critical_bit pair load} {
    return [list {row bit} "
        if {\$row == $critical_row || \$bit == $critical_bit} { return $pair }
        return $load
    "]
}

# SIMULATED ARRAYS
write_array [file join $folder array.spice] array $rows $bits {{row bit} { return dp10_pair }}
write_array [file join $folder array_crit.spice] array_crit $rows $bits \
    [critical_tile $critical_row $critical_bit dp10_pair dp10_load]

# DRAWN ARRAYS
# LVS takes no ideal element, so these are built from the wire-free tiles, and each file
# carries its tiles, because the layout is compared with one schematic file.
set spice_folder [file join [file dirname [info script]] .. spice]
set drawn [file join $folder drawn]
file mkdir $drawn
set cell_files [lmap name {dp10_half dp10_cell} { file join $spice_folder $name.spice }]
write_array [file join $drawn array.spice] array $rows $bits {{row bit} { return dp10_pair_drawn }} \
    [concat $cell_files [list [file join $spice_folder dp10_pair_drawn.spice]]]
write_array [file join $drawn array_crit.spice] array_crit $rows $bits \
    [critical_tile $critical_row $critical_bit dp10_pair_drawn dp10_load_drawn] \
    [concat $cell_files [lmap name {dp10_pair_drawn dp10_load_drawn} { file join $spice_folder $name.spice }]]
