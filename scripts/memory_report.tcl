#!/usr/bin/env tclsh
# The least memory that the machine had available while signoff ran, from MemAvailable lines
# that the Makefile samples from /proc/meminfo once a second.
# usage: memory_report.tcl LOG

proc fail {message} {
    puts stderr "memory_report: $message"
    exit 1
}

if {$argc != 1} {
    puts stderr "usage: memory_report.tcl LOG"
    exit 2
}
set path [lindex $argv 0]
if {[catch {open $path r} channel]} { fail "cannot read $path" }
set lines [split [string trimright [read $channel] "\n"] "\n"]
close $channel

set least {}
set count 0
foreach line $lines {
    if {![regexp {^MemAvailable:\s+([0-9]+) kB$} $line -> kilobytes]} { fail "unreadable line: $line" }
    incr count
    if {$least eq "" || $kilobytes < $least} { set least $kilobytes }
}
if {$count == 0} { fail "$path holds no sample" }

puts [format "memory_samples = %d" $count]
puts [format "least_available_gb = %.2f" [expr {$least * 1024.0 / 1e9}]]
