#!/usr/bin/env tclsh
# Writes a copy of the top level in which every block class draws from its own branch of vdd,
# a zero-volt source, so a bench can split the supply power by class. Also writes the list of
# branch currents, one "LABEL VECTOR" line each, for the stimulus generator.
# usage: gen_split.tcl SPICE_FOLDER NETLIST PROBES

proc fail {message} {
    puts stderr "gen_split: $message"
    exit 1
}

# CLASSES
# For each copied subcircuit, instance patterns in order and their class. A class written as
# =NAME keeps vdd and points the instance at the copy of NAME, which splits it further.
set copies {
    tiadp10 {
        xseq sequencer
        xswitch array_rail
        xarray array_wells
        xport* =periphery
    }
    periphery {
        xctrl =port_ctrl
        xchain delay_chain
        xdummy dummy_row
        xrow =row_decoder
        xy =y_decoder
        xpre* precharge
        xwd* write_driver
        xsa* sense_amp
    }
    port_ctrl {
        xclkin clock
        xready* clock
        xbusy clock
        xtake clock
        xicg clock
        xgorst clock
        xgo clock
        xra* registers
        xwe registers
        xdq* registers
        xwlen* wlen
        xt1n wlen
        xrd wlen
        xpch* pch
        xwen* wen
        xdummy* dummy_start
        xsaeq* output
        xsae* sae
        xyen yen
        xq* output
    }
    row_decoder {
        xwl* word_line
        * row_decode
    }
    y_decoder {
        xy0_p y_line
        xy0_n y_line
        xy1_p y_line
        xy1_n y_line
        * y_decode
    }
}
set top tiadp10

# READ
proc read_netlist {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    set subckts [dict create]
    set name {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} { fail "$path: .subckt [lindex $words 1] inside $name" }
            if {[llength $words] < 3} { fail "$path: .subckt without ports" }
            set name [lindex $words 1]
            dict set subckts $name [dict create ports [lrange $words 2 end] lines {}]
        } elseif {$first eq ".ends"} {
            if {$name eq ""} { fail "$path: .ends without .subckt" }
            set name {}
        } elseif {$name ne ""} {
            dict with subckts $name { lappend lines $words }
        }
    }
    if {$name ne ""} { fail "$path: $name has no .ends" }
    return $subckts
}

# An element's nodes: a subcircuit call or device lists them up to its model, a two-terminal
# element has two.
proc nodes_of {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind eq "x"} {
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { lappend plain $word }
        }
        if {[llength $plain] < 2} { fail "[lindex $words 0] has no model" }
        return [list 1 [expr {[llength $plain] - 1}]]
    }
    if {$kind in {c r l v i d}} {
        if {[llength $words] < 4} { fail "[lindex $words 0] is cut short" }
        return {1 3}
    }
    fail "cannot read element [lindex $words 0]"
}

proc class_of {table instance} {
    foreach {pattern class} $table {
        if {[string match $pattern $instance]} { return $class }
    }
    return {}
}

# COPY
proc copy_subckt {subckts name table} {
    if {![dict exists $subckts $name]} { fail "no subcircuit $name" }
    if {"vdd" ni [dict get $subckts $name ports]} { fail "$name has no vdd port" }
    set body {}
    set classes {}
    set children {}
    foreach words [dict get $subckts $name lines] {
        set instance [lindex $words 0]
        lassign [nodes_of $words] first last
        set nodes [lrange $words $first $last]
        set class [class_of $table $instance]
        if {[string index $class 0] eq "="} {
            set child [string range $class 1 end]
            set model_index [expr {$last + 1}]
            if {[lindex $words $model_index] ne $child} {
                fail "$name.$instance calls [lindex $words $model_index], not $child"
            }
            lset words $model_index ${child}_split
            lappend children [list $instance $child]
        } elseif {"vdd" in $nodes} {
            if {$class eq ""} { fail "$name.$instance draws from vdd and has no class" }
            for {set index $first} {$index <= $last} {incr index} {
                if {[lindex $words $index] eq "vdd"} { lset words $index vdd_$class }
            }
            if {$class ni $classes} { lappend classes $class }
        }
        lappend body [join $words]
    }
    set text [list ".subckt ${name}_split [join [dict get $subckts $name ports]]"]
    foreach class $classes { lappend text "vsplit_$class vdd_$class vdd 0" }
    lappend text {*}$body .ends
    return [list [join $text \n] $classes $children]
}

# Branch currents of a copy and of the copies below it, top down
proc walk {made name path label} {
    if {![dict exists $made $name]} { fail "$name is called but not copied" }
    lassign [dict get $made $name] classes children
    set probes {}
    foreach class $classes {
        lappend probes "[string trimleft $label.$class .] i(v.$path.vsplit_$class)"
    }
    foreach child $children {
        lassign $child instance model
        lappend probes {*}[walk $made $model $path.$instance $label.$instance]
    }
    return $probes
}

# MAIN
# sourced by its test without arguments, which then calls the procedures itself
if {[info exists ::gen_split_test]} { return }
if {$argc != 3} {
    puts stderr "usage: gen_split.tcl SPICE_FOLDER NETLIST PROBES"
    exit 2
}
lassign $argv folder netlist_path probes_path
set subckts [dict create]
foreach name [dict keys $copies] {
    set path [file join $folder $name.spice]
    set subckts [dict merge $subckts [read_netlist $path]]
}

# every copy, then the branches from the top down
set texts {}
set made [dict create]
foreach {name table} $copies {
    lassign [copy_subckt $subckts $name $table] text classes children
    lappend texts $text
    dict set made $name [list $classes $children]
}
set probes [walk $made $top xdut {}]

set out [open $netlist_path.partial w]
puts $out "* ${top}_split, written by scripts/gen_split.tcl from the netlists in $folder"
puts $out [join $texts \n\n]
close $out
set out [open $probes_path.partial w]
puts $out "# written by scripts/gen_split.tcl"
puts $out [join $probes \n]
close $out
file rename -force $netlist_path.partial $netlist_path
file rename -force $probes_path.partial $probes_path
