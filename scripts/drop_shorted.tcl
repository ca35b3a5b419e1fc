#!/usr/bin/env tclsh
# Magic's extraction of a drawn array without the dummy ring's transistors whose four
# terminals all sit on one net, which carry no current and no charge.
# usage: drop_shorted.tcl EXTRACTED OUTPUT

proc fail {message} {
    puts stderr "drop_shorted: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: drop_shorted.tcl EXTRACTED OUTPUT" }
lassign $argv source target
if {[catch {open $source r} channel]} { fail "cannot read $source" }
set text [read $channel]
close $channel

# JOIN CONTINUATION LINES
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# FILTER
set kept {}
set dropped 0
set transistors 0
set subckts 0
set ends 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} { incr subckts }
    if {$first eq ".ends"} { incr ends }
    if {[string match x* $first] && [llength $words] >= 6
            && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        incr transistors
        if {[llength [lsort -unique [lrange $words 1 4]]] == 1} {
            incr dropped
            continue
        }
    }
    lappend kept $line
}
if {$subckts != 1 || $ends != 1} { fail "$source holds $subckts .subckt and $ends .ends lines, not one of each" }
if {$transistors == 0} { fail "$source holds no kit transistor" }
if {$dropped == $transistors} { fail "every transistor of $source has its terminals on one net" }

set channel [open $target w]
puts $channel "* written by scripts/drop_shorted.tcl from $source: $dropped of $transistors transistors left out, each with its four terminals on one net"
puts $channel [join $kept \n]
close $channel
puts "$target: $dropped of $transistors transistors left out"
