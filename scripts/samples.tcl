# Reads the samples that a deck wrote with wrdata (wr_singlescale, wr_vecnames): a line of vector
# names, then one line of numbers a time point, the scale first and always increasing. Sourced by
# the measuring scripts, each of which defines fail.
proc read_samples {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} { fail "$path holds fewer than two samples" }

    set names [string tolower [lindex $lines 0]]
    if {[llength $names] < 2} { fail "$path has no vector names" }
    set columns [llength $names]
    set data [dict create]
    foreach name $names { dict set data $name {} }

    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[llength $line] != $columns} { fail "$path line $line_number has [llength $line] values, not $columns" }
        foreach name $names value $line {
            if {![string is double -strict $value]} { fail "$path line $line_number: '$value' is not a number" }
            dict lappend data $name $value
        }
    }

    set scale [dict get $data [lindex $names 0]]
    for {set index 1} {$index < [llength $scale]} {incr index} {
        if {[lindex $scale $index] <= [lindex $scale [expr {$index - 1}]]} {
            fail "$path: the scale does not increase at line [expr {$index + 2}]"
        }
    }
    return [dict create names $names scale $scale data $data]
}
