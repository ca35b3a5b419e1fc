#!/usr/bin/env tclsh
# Judges the runs of benches/ready_sync.sp: in each, the gclk of the edge under test is absent
# (below 10% of the supply) or whole (above 90%), and its delay from clk is held against the
# run with ready high throughout.
# usage: measure_ready_sync.tcl FOLDER STEPS

proc fail {message} {
    puts stderr "measure_ready_sync: $message"
    exit 1
}

set vectors {v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)}

# SAMPLES
# wrdata columns, names on the first line; lines starting with # are skipped
proc read_run {path} {
    global vectors
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set lines {}
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[string index [string trim $line] 0] ne "#"} { lappend lines $line }
    }
    close $channel
    if {[llength $lines] < 3} { fail "$path holds fewer than two samples" }
    set names [string tolower [lindex $lines 0]]
    set data [dict create]
    foreach name $names { dict set data $name {} }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[llength $line] != [llength $names]} { fail "$path line $line_number has [llength $line] values, not [llength $names]" }
        foreach name $names value $line {
            if {![string is double -strict $value]} { fail "$path line $line_number: '$value' is not a number" }
            dict lappend data $name $value
        }
    }
    set scale [dict get $data [lindex $names 0]]
    for {set index 1} {$index < [llength $scale]} {incr index} {
        if {[lindex $scale $index] <= [lindex $scale [expr {$index - 1}]]} { fail "$path: the scale does not increase at sample $index" }
    }
    foreach name $vectors {
        if {![dict exists $data $name]} { fail "$path has no vector $name" }
    }
    return [dict create path $path scale $scale data $data]
}

proc samples_of {run name} { return [dict get $run data $name] }

# every crossing of level in one direction within [from, to]
proc crossings {run name level direction from to} {
    set scale [dict get $run scale]
    set values [samples_of $run $name]
    set found {}
    for {set index 1} {$index < [llength $scale]} {incr index} {
        set t1 [lindex $scale $index]
        set t0 [lindex $scale [expr {$index - 1}]]
        if {$t1 < $from || $t0 > $to} { continue }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} { lappend found $t }
        }
    }
    return $found
}

proc peak {run name from to} {
    set scale [dict get $run scale]
    set values [samples_of $run $name]
    set highest -inf
    foreach t $scale v $values {
        if {$t >= $from && $t <= $to && $v > $highest} { set highest $v }
    }
    if {$highest == -inf} { fail "[dict get $run path]: no sample of $name between $from and $to" }
    return $highest
}

# ONE RUN
# clk rises twice: the first edge starts an access and samples ready, the second is the edge
# under test. Both gclk pulses are judged, and gclk must stay low between them.
proc judge {path} {
    set run [read_run $path]
    set scale [dict get $run scale]
    set start [lindex $scale 0]
    set end [lindex $scale end]
    set rail [lindex [samples_of $run v(vdd)] 0]
    set half [expr {0.5 * $rail}]
    set gclk v(xport.xctrl.gclk)

    set rises [crossings $run v(clk) $half rise $start $end]
    if {[llength $rises] != 2} { fail "$path: clk rises [llength $rises] times, not twice" }
    lassign $rises sample test
    set falls [crossings $run v(clk) $half fall $sample $test]
    if {[llength $falls] != 1} { fail "$path: clk falls [llength $falls] times between its edges, not once" }

    set result [dict create errors 0 problems {}]
    if {[peak $run $gclk $start $sample] >= 0.1 * $rail} {
        dict incr result errors
        dict lappend result problems "gclk pulses before the sampling edge"
    }
    set highest [peak $run $gclk $sample [lindex $falls 0]]
    if {$highest > 0.9 * $rail} {
        dict set result sample_delay [expr {[lindex [crossings $run $gclk $half rise $sample $end] 0] - $sample}]
    } else {
        dict incr result errors
        dict lappend result problems [format "the sampling edge's own gclk reaches %.3f V" $highest]
    }
    set ends [crossings $run $gclk [expr {0.1 * $rail}] fall $sample $test]
    if {[llength $ends] == 0} {
        dict incr result errors
        dict lappend result problems "gclk is still high at the edge under test"
    } elseif {[peak $run $gclk [lindex $ends 0] $test] >= 0.1 * $rail} {
        dict incr result errors
        dict lappend result problems "gclk pulses while clk is low"
    }

    set highest [peak $run $gclk $test $end]
    if {$highest < 0.1 * $rail} {
        dict set result taken 0
    } elseif {$highest > 0.9 * $rail} {
        dict set result taken 1
        dict set result delay [expr {[lindex [crossings $run $gclk $half rise $test $end] 0] - $test}]
    } else {
        dict set result taken x
        dict incr result errors
        dict lappend result problems [format "runt gclk of %.3f V" $highest]
    }

    set ready_falls [crossings $run v(ready) $half fall $start $end]
    if {[llength $ready_falls] > 1} { fail "$path: ready falls [llength $ready_falls] times" }
    if {[llength $ready_falls] == 1} {
        dict set result ready_ps [expr {([lindex $ready_falls 0] - $sample) * 1e12}]
        dict set result ahead_ps [expr {($test - [lindex $ready_falls 0]) * 1e12}]
    }
    set settles [crossings $run v(xport.xctrl.ready_sync) $half fall $sample $test]
    if {[llength $settles] > 0} { dict set result settle_ps [expr {([lindex $settles 0] - $sample) * 1e12}] }
    return $result
}

# RUNS
if {$argc != 2} {
    puts stderr "usage: measure_ready_sync.tcl FOLDER STEPS"
    exit 2
}
lassign $argv folder steps
if {![string is integer -strict $steps] || $steps < 1} { fail "'$steps' is not a count of steps" }
set names {ready_early ready_late}
for {set step 1} {$step <= $steps} {incr step} { lappend names ready_step_$step }
lappend names ready_old

# the run with ready high throughout gives the normal delay
set steady [judge [file join $folder ready_steady]]
if {[dict get $steady taken] ne "1" || [dict get $steady errors] > 0 || [dict exists $steady ready_ps]} {
    fail "ready_steady gives no whole gclk with ready held high"
}
set normal [dict get $steady delay]
puts [format "ready_steady: gclk %.3f ps after clk" [expr {$normal * 1e12}]]

set errors 0
set late_ps {}
set settle_ps {}
set absent_ps {}
set taken_ps {}
foreach name $names {
    set result [judge [file join $folder $name]]
    if {![dict exists $result ready_ps]} { fail "$name: ready never falls" }
    set errors [expr {$errors + [dict get $result errors]}]
    foreach problem [dict get $result problems] { puts "miss: $name: $problem" }
    set taken [dict get $result taken]
    set line [format "%s: taken %s, ready falls %.6f ps after the sampling edge" $name $taken [dict get $result ready_ps]]
    if {$taken eq "1"} {
        set late [expr {([dict get $result delay] - $normal) * 1e12}]
        lappend late_ps [expr {abs($late)}]
        append line [format ", gclk %.3f ps late" $late]
    }
    if {[dict exists $result sample_delay]} {
        set late [expr {([dict get $result sample_delay] - $normal) * 1e12}]
        lappend late_ps [expr {abs($late)}]
        append line [format ", %.3f ps at the sampling edge" $late]
    }
    if {$name eq "ready_old"} { append line [format ", %.1f ps before the edge under test" [dict get $result ahead_ps]] }
    if {[dict exists $result settle_ps]} { append line [format ", ready_sync falls %.1f ps after it" [dict get $result settle_ps]] }
    puts $line
    if {[dict exists $result settle_ps] && $taken eq "0"} { lappend settle_ps [dict get $result settle_ps] }
    if {$name eq "ready_early" && $taken ne "0"} {
        incr errors
        puts "miss: ready_early: ready falling before the sampling edge does not block the edge under test"
    }
    if {$name eq "ready_late" && $taken ne "1"} {
        incr errors
        puts "miss: ready_late: ready falling after the sampling edge blocks the edge under test"
    }
    if {$name eq "ready_old"} {
        set old_taken $taken
    } elseif {$taken eq "0"} {
        lappend absent_ps [dict get $result ready_ps]
    } elseif {$taken eq "1"} {
        lappend taken_ps [dict get $result ready_ps]
    }
}

# FIGURES
# late_ps is the largest distance of a whole gclk at either edge from the normal delay, either way;
# balance_ps is ready's fall against the sampling clk edge, between the latest fall that blocked
# the edge and the earliest that did not, and gap_ps their distance
puts "runs = [llength $names]"
puts "errors = $errors"
if {[llength $late_ps] > 0} { puts [format "late_ps = %.6g" [tcl::mathfunc::max {*}$late_ps]] }
if {[llength $settle_ps] > 0} { puts [format "settle_ps = %.6g" [tcl::mathfunc::max {*}$settle_ps]] }
if {[llength $absent_ps] > 0 && [llength $taken_ps] > 0} {
    set latest_absent [tcl::mathfunc::max {*}$absent_ps]
    set earliest_taken [tcl::mathfunc::min {*}$taken_ps]
    puts [format "balance_ps = %.6g" [expr {0.5 * ($latest_absent + $earliest_taken)}]]
    puts [format "gap_ps = %.6g" [expr {$earliest_taken - $latest_absent}]]
}
if {$old_taken ne "x"} { puts "old_taken = $old_taken" }
