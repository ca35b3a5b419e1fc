#!/usr/bin/env tclsh
# Fails unless every kit cell that the given netlists, decks and generators name has a cell entry
# in the configuration with parasitics = "c", so that no bench simulates a kit cell from the
# kit's SPICE library, which carries no junction areas and no wiring.
# usage: check_kit_views.tcl CONFIG FILE...

proc fail {message} {
    puts stderr "check_kit_views: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# cell entries of the configuration, one inline table a line: {name = "...", ..., parasitics = "c"}
proc extracted_cells {config} {
    set found {}
    set entries 0
    foreach line [split [read_file $config] \n] {
        if {![regexp {^\s*\{\s*name\s*=\s*"([^"]+)"(.*)\}\s*,?\s*$} $line -> name rest]} { continue }
        incr entries
        if {[regexp {parasitics\s*=\s*"c"} $rest]} { lappend found [string tolower $name] }
    }
    if {$entries == 0} { fail "$config holds no cell entry" }
    return $found
}

proc used_cells {paths} {
    set used {}
    foreach path $paths {
        foreach name [regexp -all -inline -nocase {sky130_fd_sc_hd__[a-z0-9_]+} [read_file $path]] {
            set name [string tolower $name]
            if {$name ni $used} { lappend used $name }
        }
    }
    return [lsort $used]
}

if {$argc < 2} { fail "usage: check_kit_views.tcl CONFIG FILE..." }
set extracted [extracted_cells [lindex $argv 0]]
set used [used_cells [lrange $argv 1 end]]
if {[llength $used] == 0} { fail "the files name no kit cell" }
set missing {}
foreach name $used {
    if {$name ni $extracted} { lappend missing $name }
}
if {[llength $missing] > 0} {
    fail "[llength $missing] of [llength $used] kit cells have no extracted view in [lindex $argv 0]: [join $missing {, }]"
}
puts "[llength $used] kit cells, each simulated from its extracted layout"
