#!/usr/bin/env tclsh
# Judges the runs of a wake phase search (benches/records/wake_request.sp or wake_port.sp) and
# gives the phase that the wake bench uses, as a source time from the sequencer's clk source.
# usage: measure_wake_phase.tcl FOLDER request|port STEPS

proc fail {message} {
    puts stderr "measure_wake_phase: $message"
    exit 1
}

source [file join [file dirname [info script]] samples.tcl]

# The balance must be known well inside the 10 ps guard that the decks add.
set tolerance_ps 1.0

proc vector {run name} {
    if {![dict exists $run data $name]} { fail "[dict get $run path] has no vector $name" }
    return [dict get $run data $name]
}

# every crossing of level in one direction within [from, to]
proc crossings {run name level direction from to} {
    set scale [dict get $run scale]
    set values [vector $run $name]
    set found {}
    for {set index 1} {$index < [llength $scale]} {incr index} {
        set t0 [lindex $scale [expr {$index - 1}]]
        set t1 [lindex $scale $index]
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

proc one_crossing {run name level direction from to} {
    set found [crossings $run $name $level $direction $from $to]
    if {[llength $found] != 1} {
        fail "[dict get $run path]: $name crosses [format %.3f $level] V in a $direction [llength $found] times, not once"
    }
    return [lindex $found 0]
}

proc peak {run name from to} {
    set highest -inf
    foreach t [dict get $run scale] v [vector $run $name] {
        if {$t >= $from && $t <= $to && $v > $highest} { set highest $v }
    }
    if {$highest == -inf} { fail "[dict get $run path]: no sample of $name between $from and $to" }
    return $highest
}

proc value_at {run name t} {
    set scale [dict get $run scale]
    set values [vector $run $name]
    if {$t < [lindex $scale 0] || $t > [lindex $scale end]} { fail "[dict get $run path]: $t lies outside the samples" }
    set index 0
    while {[lindex $scale [expr {$index + 1}]] < $t} { incr index }
    set t0 [lindex $scale $index]
    set t1 [lindex $scale [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# absent below 10% of the supply, whole above 90%, otherwise a runt
proc pulse {highest rail} {
    if {$highest < 0.1 * $rail} { return 0 }
    if {$highest > 0.9 * $rail} { return 1 }
    return x
}

proc problem {result text} {
    dict incr result errors
    dict lappend result problems $text
    return $result
}

# SLEEP_REQ AGAINST CLK
# clk rises at the edge under test and 10 ns later. taken says whether the edge under test
# passed the sequencer's gated clock, which leaves RETAIN; a request it misses must be taken
# by the next edge.
proc judge_request {path} {
    set run [read_samples $path]
    dict set run path $path
    set scale [dict get $run scale]
    set start [lindex $scale 0]
    set end [lindex $scale end]
    set rail [lindex [vector $run v(vdd)] 0]
    set half [expr {0.5 * $rail}]
    set gated v(xseq.gated_clk)

    set rises [crossings $run v(clk) $half rise $start $end]
    if {[llength $rises] != 2} { fail "$path: clk rises [llength $rises] times, not twice" }
    lassign $rises test next
    set clk_fall [one_crossing $run v(clk) $half fall $test $next]
    set source_edge [lindex [crossings $run v(clk_source) $half fall $start $end] 0]
    set source_request [one_crossing $run v(sleep_req_source) $half rise $start $end]
    set pin_request [one_crossing $run v(sleep_req) $half fall $start $end]
    if {$source_edge eq ""} { fail "$path: clk's source never falls" }
    if {[value_at $run v(retain) [expr {$test - 0.1e-9}]] < 0.9 * $rail || [value_at $run v(ready) [expr {$test - 0.1e-9}]] > 0.1 * $rail} {
        fail "$path: the sequencer is not in RETAIN before the edge under test"
    }

    set result [dict create errors 0 problems {} \
        offset [expr {$source_request - $source_edge}] pin [expr {$pin_request - $test}]]
    if {[peak $run $gated $start [expr {$test - 0.1e-9}]] >= 0.1 * $rail} {
        set result [problem $result "the gated clock pulses before the edge under test"]
    }
    # A runt is the gate latch still undecided when clk falls. It counts as an error only if it
    # leaves retain between the rails.
    set highest [peak $run $gated $test $clk_fall]
    dict set result peak $highest
    set taken [pulse $highest $rail]
    dict set result taken $taken
    dict set result pulse $highest
    if {$taken eq "1"} {
        dict set result delay [expr {[lindex [crossings $run $gated $half rise $test $clk_fall] 0] - $test}]
    }

    set retain [value_at $run v(retain) [expr {$next - 0.5e-9}]]
    if {$taken eq "1" && $retain > 0.1 * $rail} {
        set result [problem $result "retain is still high after the edge that took the request"]
    }
    if {$taken eq "0" && $retain < 0.9 * $rail} {
        set result [problem $result "retain fell although the edge under test missed the request"]
    }
    if {$taken eq "x" && $retain > 0.1 * $rail && $retain < 0.9 * $rail} {
        set result [problem $result [format "a runt gated clock of %.3f V leaves retain at %.3f V" $highest $retain]]
    }
    if {$taken eq "0" && [pulse [peak $run $gated $next $end] $rail] ne "1"} {
        set result [problem $result "the next edge does not take the request"]
    }
    if {[value_at $run v(retain) $end] > 0.1 * $rail} {
        set result [problem $result "retain is still high at the end of the run"]
    }
    return $result
}

# PORT CLOCK AGAINST READY
# The port clock rises near ready's rise (the sampling edge) and 10 ns later (the edge under
# test). taken says whether the edge under test started an access, that is whether port A's
# synchroniser read ready high at the sampling edge.
proc judge_port {path} {
    set run [read_samples $path]
    dict set run path $path
    set scale [dict get $run scale]
    set start [lindex $scale 0]
    set end [lindex $scale end]
    set rail [lindex [vector $run v(vdd)] 0]
    set half [expr {0.5 * $rail}]
    set gclk v(xport.xctrl.gclk)
    set sync v(xport.xctrl.ready_sync)

    set rises [crossings $run v(clka) $half rise $start $end]
    if {[llength $rises] != 2} { fail "$path: clka rises [llength $rises] times, not twice" }
    lassign $rises sample test
    set clka_fall [one_crossing $run v(clka) $half fall $sample $test]
    set edge [lindex [crossings $run v(clk) $half rise $start $end] 0]
    set source_edge [lindex [crossings $run v(clk_source) $half fall $start $end] 0]
    set source_sample [lindex [crossings $run v(clka_source) $half fall $start $end] 0]
    if {$edge eq "" || $source_edge eq "" || $source_sample eq ""} { fail "$path: clk or clka does not move" }
    set ready [one_crossing $run v(ready) $half rise $start $end]
    if {$ready < $edge} { fail "$path: ready rises before the sequencer's edge" }
    if {[value_at $run v(retain) $start] > 0.1 * $rail || [value_at $run $sync $start] > 0.1 * $rail} {
        fail "$path: the port does not start out of retention with its synchroniser at 0"
    }

    set result [dict create errors 0 problems {} \
        offset [expr {$source_sample - $source_edge}] pin [expr {$ready - $sample}]]
    if {[peak $run $gclk $start $test] >= 0.1 * $rail} {
        set result [problem $result "gclk pulses before the edge under test"]
    }
    set highest [peak $run $gclk $test $end]
    set taken [pulse $highest $rail]
    dict set result taken $taken
    dict set result pulse $highest
    if {$taken eq "x"} {
        set result [problem $result [format "runt gclk of %.3f V" $highest]]
    } elseif {$taken} {
        dict set result delay [expr {[lindex [crossings $run $gclk $half rise $test $end] 0] - $test}]
    }

    # the copy of ready at the edge under test must agree with the access taken
    set copy [value_at $run $sync $test]
    dict set result peak [peak $run $sync $sample $test]
    if {($taken eq "1" && $copy < 0.9 * $rail) || ($taken eq "0" && $copy > 0.1 * $rail)} {
        set result [problem $result [format "ready_sync sits at %.3f V at the edge under test" $copy]]
    }
    set settles [crossings $run $sync $half rise $sample $test]
    if {[llength $settles] > 0} { dict set result settle [expr {[lindex $settles end] - $sample}] }
    return $result
}

# RUNS
if {$argc != 3} {
    puts stderr "usage: measure_wake_phase.tcl FOLDER request|port STEPS"
    exit 2
}
lassign $argv folder search steps
if {$search ni {request port}} { fail "'$search' is neither request nor port" }
if {![string is integer -strict $steps] || $steps < 1} { fail "'$steps' is not a count of steps" }

# The worst phase is the one whose edge is not taken: a request that the edge under test just
# misses, or a port edge that just reads ready low. The other side of the balance lies later for
# the port and earlier for the request.
set names [list ${search}_early ${search}_late]
for {set step 1} {$step <= $steps} {incr step} { lappend names ${search}_step_$step }
set results [dict create]
foreach name [concat $names ${search}_guard] {
    dict set results $name [judge_$search [file join $folder $name]]
}
if {$search eq "request"} {
    set sides {early 1 late 0}
    set what {taken missed runt}
} else {
    set sides {early 0 late 1}
    set what {taken blocked runt}
}

foreach {end side} $sides {
    if {[dict get $results ${search}_$end taken] ne $side} { fail "the $end end of the bracket is on the wrong side, so the bracket holds no crossing" }
}

set errors 0
set runts 0
set worst {}
set other {}
set late_ps {}
set settle_ps {}
# the taken end of the bracket gives the normal delay of the pulse
set normal [dict get $results ${search}_[expr {$search eq "request" ? "early" : "late"}] delay]
dict for {name result} $results {
    set taken [dict get $result taken]
    set errors [expr {$errors + [dict get $result errors]}]
    foreach text [dict get $result problems] { puts "miss: $name: $text" }
    set line [format "%s: %s, %s %.6f ps from clk's source, %.3f ps at the pins" $name \
        [lindex $what [expr {$taken eq "x" ? 2 : ($taken ? 0 : 1)}]] \
        [expr {$search eq "request" ? "sleep_req source" : "clka source"}] \
        [expr {[dict get $result offset] * 1e12}] [expr {[dict get $result pin] * 1e12}]]
    if {$taken eq "1"} {
        set late [expr {([dict get $result delay] - $normal) * 1e12}]
        lappend late_ps [expr {abs($late)}]
        append line [format ", pulse %.3f ps late" $late]
    }
    if {$taken eq "x"} {
        incr runts
        append line [format " of %.3f V" [dict get $result pulse]]
    }
    if {[dict exists $result settle]} {
        lappend settle_ps [expr {[dict get $result settle] * 1e12}]
        append line [format ", ready_sync rises %.1f ps after the sampling edge" [expr {[dict get $result settle] * 1e12}]]
    }
    puts $line
    if {$name eq "${search}_guard"} { continue }
    if {$taken eq "0"} { lappend worst [dict get $result offset] }
    if {$taken eq "1"} { lappend other [dict get $result offset] }
}

# FIGURES
# balance_ps is the source phase midway between the closest steps on either side, and gap_ps
# their distance, negative when the outcomes cross over
if {$search eq "request"} {
    set boundary [tcl::mathfunc::min {*}$worst]
    set gap [expr {$boundary - [tcl::mathfunc::max {*}$other]}]
} else {
    set boundary [tcl::mathfunc::max {*}$worst]
    set gap [expr {[tcl::mathfunc::min {*}$other] - $boundary}]
}
set balance [expr {$boundary + ($search eq "request" ? -0.5 : 0.5) * $gap}]
set guard [dict get $results ${search}_guard]
set guard_ps [expr {([dict get $guard offset] - $boundary) * 1e12}]
puts "runs = [dict size $results]"
puts "errors = $errors"
puts "runts = $runts"
puts [format "balance_ps = %.6f" [expr {$balance * 1e12}]]
puts [format "gap_ps = %.6g" [expr {$gap * 1e12}]]
puts [format "phase_ps = %.6f" [expr {[dict get $guard offset] * 1e12}]]
puts [format "guard_ps = %.6g" $guard_ps]
puts [format "pin_ps = %.3f" [expr {[dict get $guard pin] * 1e12}]]
puts [format "guard_peak_mv = %.1f" [expr {[dict get $guard peak] * 1e3}]]
if {[llength $late_ps] > 0} { puts [format "late_ps = %.6g" [tcl::mathfunc::max {*}$late_ps]] }
if {[llength $settle_ps] > 0} { puts [format "settle_ps = %.6g" [tcl::mathfunc::max {*}$settle_ps]] }

if {$errors > 0} { fail "$errors errors in the runs" }
if {abs($gap * 1e12) > $tolerance_ps} { fail [format "the search did not close: the gap is %.3f ps" [expr {$gap * 1e12}]] }
if {[dict get $guard taken] ne "0" || ($search eq "request" ? $guard_ps <= 0 : $guard_ps >= 0)} {
    fail "the guard run does not lie on the worst side of the balance"
}
