#!/usr/bin/env tclsh
# Runs behind the datasheet's curves, each a `signoff sim` into its own folder, and a table of
# their figures, times and peak memory (FOLDER/runs.tsv).
# usage: datasheet_runs.tcl FOLDER ?-table? ?PATTERN ...?

proc fail {message} {
    puts stderr "datasheet_runs: $message"
    exit 1
}

# A full-array run peaks at about 4.1 GB and one on array_crit at 3.4 GB. Others share the
# machine, so we hold at most two full-array runs and four runs in all at once.
set most_full 2
set most_runs 4

set config signoff/tiadp10.toml
set record_config benches/records/datasheet.toml
set time_format "wall_s=%e user_s=%U system_s=%S max_rss_kb=%M exit=%x"

proc temp_word {temp} { return [expr {$temp < 0 ? "n[expr {-$temp}]c" : "${temp}c"}] }
proc vdd_word {vdd} { return [string map {. v} [format %.2f $vdd]] }

# RUN LIST
# name, size (full, crit or cell), configuration, bench, corner, temp, vdd, other arguments,
# the full-array runs first because they are the longest
set runs {}
proc retention_runs {corner vdd} {
    global runs config
    foreach temp {-40 25 85 125} {
        lappend runs [list retention_${corner}_[vdd_word $vdd]_[temp_word $temp] full $config retention $corner $temp $vdd {}]
    }
}
retention_runs ff 1.98
lappend runs [list wake_ss_[vdd_word 1.62]_[temp_word -40] full $record_config wake_wave ss -40 1.62 {}]
retention_runs tt 1.8
foreach corner {ss tt} {
    foreach vdd {1.62 1.8 1.98} {
        foreach temp {-40 25 125} {
            lappend runs [list access_${corner}_[vdd_word $vdd]_[temp_word $temp] crit $config access $corner $temp $vdd {}]
        }
    }
}
lappend runs [list snm_sf_[vdd_word 1.62]_[temp_word 125] cell $config snm sf 125 1.62 {--samples 0}]

proc run_field {run field} {
    set index [lsearch -exact {name size config bench corner temp vdd extra} $field]
    return [lindex $run $index]
}

# LAUNCH
proc commit_now {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} { return unknown }
    set inputs {spice layout rtl scripts/gen_array.tcl scripts/drop_shorted.tcl scripts/gen_bench.tcl scripts/verilog_to_spice.tcl
        benches/access.sp benches/retention.sp benches/snm.sp benches/records/wake_wave.sp signoff/tiadp10.toml}
    if {![catch {exec git status --porcelain -- {*}$inputs} changed]
        && [string trim $changed] ne ""} {
        append commit "+changes"
    }
    return $commit
}

proc start {run} {
    global folder running time_format
    lassign $run name size config bench corner temp vdd extra
    set arguments [list signoff sim $config $bench --corner $corner --out [file join $folder $name]]
    if {$temp ne ""} { lappend arguments --at temp=$temp }
    if {$vdd ne ""} { lappend arguments --at vdd=$vdd }
    lappend arguments {*}$extra

    set log [open [file join $folder $name.log] w]
    puts $log "command = $arguments"
    puts $log "commit = [commit_now]"
    puts $log "started = [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
    flush $log
    file delete [file join $folder $name.time]
    set channel [open |[list /usr/bin/time -o [file join $folder $name.time] -f $time_format {*}$arguments 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list copy_output $name $channel $log]
    dict set running $name $size
    puts "started $name"
}

proc copy_output {name channel log} {
    global running
    while {[gets $channel line] >= 0} { puts $log $line }
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} { set status 1 }
    puts $log "finished = [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]"
    close $log
    dict unset running $name
    puts "finished $name (signoff exit $status)"
    fill
}

proc fill {} {
    global queue running most_full most_runs done
    set kept {}
    foreach run $queue {
        set full [llength [lsearch -all -exact [dict values $running] full]]
        set room [expr {[dict size $running] < $most_runs && ([run_field $run size] ne "full" || $full < $most_full)}]
        if {$room} { start $run } else { lappend kept $run }
    }
    set queue $kept
    if {[llength $queue] == 0 && [dict size $running] == 0} { set done 1 }
}

# RESULTS
proc read_text {path} {
    if {[catch {open $path r} channel]} { return "" }
    set text [read $channel]
    close $channel
    return $text
}

proc result_of {run} {
    global folder
    lassign $run name size config bench corner temp vdd
    set log [read_text [file join $folder $name.log]]
    set commit ""
    set started ""
    regexp -line {^commit = (\S+)} $log -> commit
    regexp -line {^started = (.+)$} $log -> started
    set times [dict create wall_s "" user_s "" max_rss_kb "" exit ""]
    foreach word [read_text [file join $folder $name.time]] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set times $key $value }
    }

    set figures {}
    set elapsed ""
    set peak ""
    foreach point [glob -nocomplain -directory [file join $folder $name spec $bench] -type d *] {
        foreach line [split [read_text [file join $point post.log]] \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} { lappend figures $key=$value }
        }
        set run_log [read_text [file join $point run.log]]
        regexp -line {^Total elapsed time \(seconds\) = ([0-9.]+)} $run_log -> elapsed
        regexp -line {^Maximum ngspice program size = +([0-9.]+) MB} $run_log -> peak
    }

    # a run whose checks found wrong bits gives no curve point
    set wrong {}
    foreach figure $figures {
        if {[regexp {^errors=(\S+)$} $figure -> count] && $count != 0} { lappend wrong $figure }
    }
    if {$log eq ""} {
        set status "not run"
    } elseif {![regexp -line {^finished = } $log]} {
        set status running
    } elseif {[llength $wrong] > 0} {
        set status "failed: [join $wrong {, }]"
    } elseif {[llength $figures] > 0 && $elapsed ne ""} {
        set status ok
    } else {
        # signoff's own line for the run names the fault
        set status failed
        foreach line [split $log \n] {
            if {[string match "$bench $corner*:*" $line]} { set status "failed: [string range $line [string first : $line]+2 end]" }
        }
    }
    set max_rss_mb [expr {[string is double -strict [dict get $times max_rss_kb]] ? [format %.0f [expr {[dict get $times max_rss_kb] / 1024.0}]] : ""}]
    return [list $name $bench $corner $temp $vdd $status [dict get $times wall_s] [dict get $times user_s] \
        $max_rss_mb $elapsed $peak $started $commit [join $figures " "]]
}

proc write_table {} {
    global folder runs
    set out [open [file join $folder runs.tsv.partial] w]
    puts $out [join {run bench corner temp vdd status wall_s user_s max_rss_mb ngspice_s ngspice_mb started commit figures} \t]
    foreach run $runs {
        if {![file exists [file join $folder [run_field $run name].log]]} { continue }
        puts $out [join [result_of $run] \t]
    }
    close $out
    file rename -force [file join $folder runs.tsv.partial] [file join $folder runs.tsv]
}

# MAIN
if {$argc < 1} {
    puts stderr "usage: datasheet_runs.tcl FOLDER ?-table? ?PATTERN ...?"
    exit 2
}
set patterns [lassign $argv folder]

# the table alone, from the runs that have logs
if {[lindex $patterns 0] eq "-table"} {
    write_table
    exit 0
}
if {[llength $patterns] == 0} { set patterns * }
file mkdir $folder
set queue {}
foreach run $runs {
    foreach pattern $patterns {
        if {[string match $pattern [run_field $run name]]} { lappend queue $run; break }
    }
}
if {[llength $queue] == 0} { fail "no run matches $patterns" }
set queue_all $queue
set running [dict create]
set done 0
fill
if {!$done} { vwait done }
write_table

set failed 0
foreach run $queue_all {
    set status [lindex [result_of $run] 5]
    puts "[run_field $run name]: $status"
    if {$status ne "ok"} { incr failed }
}
if {$failed} { fail "$failed runs did not give their figures; see their logs in $folder" }
