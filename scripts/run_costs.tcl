#!/usr/bin/env tclsh
# Time and peak memory of every ngspice run under a signoff run folder, from the rusage
# report that each deck prints last, with the sum of the times.
# usage: run_costs.tcl FOLDER

proc fail {message} {
    puts stderr "run_costs: $message"
    exit 1
}

proc logs_under {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs_under $path]
        } elseif {[file tail $path] eq "run.log"} {
            lappend found $path
        }
    }
    return [lsort $found]
}

proc cost_of {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    if {![regexp -line {^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$} $text -> seconds]
        || ![string is double -strict $seconds]} {
        fail "$path has no elapsed time"
    }
    if {![regexp -line {^Maximum ngspice program size = +([0-9.eE+-]+) MB\.\s*$} $text -> megabytes]
        || ![string is double -strict $megabytes]} {
        fail "$path has no peak program size"
    }
    return [list $seconds $megabytes]
}

if {$argc != 1} {
    puts stderr "usage: run_costs.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} { fail "no folder $folder" }
set logs [logs_under $folder]
if {[llength $logs] == 0} { fail "no run.log under $folder" }

set total 0.0
set largest 0.0
set benches [dict create]
foreach path $logs {
    lassign [cost_of $path] seconds megabytes
    set run [file dirname [string range $path [string length $folder] end]]
    set run [string trimleft $run /]
    puts [format "%-60s %8.1f s %8.0f MB" $run $seconds $megabytes]
    set total [expr {$total + $seconds}]
    set largest [expr {max($largest, $megabytes)}]
}
puts [format "runs = %d" [llength $logs]]
puts [format "total_s = %.1f" $total]
puts [format "total_min = %.2f" [expr {$total / 60.0}]]
puts [format "peak_mb = %.0f" $largest]
