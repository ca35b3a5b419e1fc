#!/usr/bin/env tclsh
# Writes the synthetic runs that tests/measure/test_measure.tcl holds scripts/measure_wake_phase.tcl to.
# usage: tclsh tests/cases/wake_phase/write_cases.tcl (from anywhere)

set here [file dirname [file normalize [info script]]]
set rail 1.8

# piecewise-linear waveform from {time value ...} in ns, sampled at the given times
proc sample {points times} {
    set values {}
    foreach t $times {
        set value [lindex $points 1]
        foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} { break }
            if {$t >= $t0 && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            if {$t > $t1} { set value $v1 }
        }
        lappend values $value
    }
    return $values
}

# a falling or rising edge of 50 ps centred on t
proc edge {t from to} { return [list [expr {$t - 0.025}] $from [expr {$t + 0.025}] $to] }

proc level {start changes end} {
    set points [list 0 $start]
    set value $start
    foreach {t to} $changes {
        lappend points {*}[edge $t $value $to]
        set value $to
    }
    lappend points $end $value
    return $points
}

proc write_file {path names waveforms end} {
    set times {}
    foreach waveform $waveforms {
        foreach {t value} $waveform { lappend times [format %.6f $t] }
    }
    set times [lsort -real -unique $times]
    set columns {}
    foreach waveform $waveforms { lappend columns [sample $waveform $times] }
    set channel [open $path w]
    puts $channel " time [join $names]"
    set index 0
    foreach t $times {
        set line [format " %.12e" [expr {$t * 1e-9}]]
        foreach column $columns { append line [format " %.12e" [lindex $column $index]] }
        puts $channel $line
        incr index
    }
    close $channel
}

# SLEEP_REQ AGAINST CLK
# clk's source falls at 5.025 ns and its pin rises 50 ps later; sleep_req's source rises offset ns
# from clk's and its pin falls 40 ps after the source. A taken request gives a gated clock late
# ns after its normal 100 ps delay, up to peak (a runt below 90% of the supply), and retain falls
# at retain_at; a missed one is taken by the edge at 15 ns.
proc write_request {path offset taken {late 0} {peak {}} {retain_at {}}} {
    global rail
    if {$peak eq ""} { set peak $rail }
    set end 17.0
    set clk_source [level $rail {5.025 0 10.025 1.8 15.025 0} $end]
    set clk [level 0 {5.075 1.8 10.075 0 15.075 1.8} $end]
    set request_source [level 0 [list [expr {5.025 + $offset}] $rail] $end]
    set request [level $rail [list [expr {5.065 + $offset}] 0] $end]
    if {$taken} {
        set gated [level 0 [list [expr {5.175 + $late}] $peak 10.1 0] $end]
        if {$retain_at eq ""} { set retain_at [expr {6.0 + $late}] }
    } else {
        set gated [level 0 {15.175 1.8} $end]
        if {$retain_at eq ""} { set retain_at 16.0 }
    }
    switch -- $retain_at {
        never   { set retain [level $rail {} $end] }
        half    { set retain [level $rail {10.5 0.9} $end] }
        default { set retain [level $rail [list $retain_at 0] $end] }
    }
    set ready [level 0 {} $end]
    write_file $path {v(vdd) v(clk) v(clk_source) v(sleep_req) v(sleep_req_source) v(xseq.gated_clk) v(retain) v(ready)} \
        [list [level $rail {} $end] $clk $clk_source $request $request_source $gated $retain $ready] $end
}

# The balance lies between -200.5 ps (taken) and -200 ps (missed), and the guard is 10 ps later.
# The latest gated clock is 400 ps late, first or last among the steps.
proc write_request_good {folder order} {
    file mkdir $folder
    write_request $folder/request_early -1.0 1
    write_request $folder/request_late 1.0 0
    write_request $folder/request_guard -0.19 0
    if {$order eq "worst_last"} {
        write_request $folder/request_step_1 -0.2 0
        write_request $folder/request_step_2 -0.3 1 0.05
        write_request $folder/request_step_3 -0.2005 1 0.4
    } else {
        write_request $folder/request_step_1 -0.2005 1 0.4
        write_request $folder/request_step_2 -0.3 1 0.05
        write_request $folder/request_step_3 -0.2 0
    }
}

write_request_good $here/request_worst_last worst_last
write_request_good $here/request_worst_first worst_first

# a runt gated clock that still moves retain to a rail, and one that leaves it between the rails
write_request_good $here/request_runt worst_last
write_request $here/request_runt/request_step_2 -0.3 1 0.05 1.0
write_request_good $here/request_runt_half worst_last
write_request $here/request_runt_half/request_step_2 -0.3 1 0.05 1.0 half

# a missed request that the next edge does not take either
write_request_good $here/request_stuck worst_last
write_request $here/request_stuck/request_step_1 -0.2 0 0 {} never

# the early end misses the request, so the bracket holds no crossing
write_request_good $here/request_open worst_last
write_request $here/request_open/request_early -1.0 0

# the closest steps lie 100 ps apart
write_request_good $here/request_open_gap worst_last
write_request $here/request_open_gap/request_step_3 -0.3005 1 0.4

# the guard taken, on the wrong side of the balance
write_request_good $here/request_guard_taken worst_last
write_request $here/request_guard_taken/request_guard -0.21 1

# PORT CLOCK AGAINST READY
# clk's source falls at 3.025 ns and its pin rises 50 ps later, ready rises 0.95 ns after the pin,
# at 4.025 ns. The port clock's source falls offset ns after clk's and its pin rises 40 ps later,
# and again 10 ns later. A taken edge under test gives gclk late ns after its normal 200 ps delay,
# up to peak, with ready_sync up settle ns after the sampling edge; a blocked one leaves ready_sync
# at bump.
proc write_port {path offset taken {late 0} {settle 0.3} {peak {}} {bump 0}} {
    global rail
    if {$peak eq ""} { set peak $rail }
    set end 17.5
    set sample [expr {3.065 + $offset}]
    set test [expr {$sample + 10.0}]
    set clk_source [level $rail {3.025 0 8.025 1.8 13.025 0} $end]
    set clk [level 0 {3.075 1.8 8.075 0 13.075 1.8} $end]
    set port_source [level $rail [list [expr {$sample - 0.04}] 0 [expr {$sample + 2.96}] $rail [expr {$test - 0.04}] 0] $end]
    set port [level 0 [list $sample $rail [expr {$sample + 3.0}] 0 $test $rail] $end]
    set ready [level 0 {4.025 1.8} $end]
    if {$taken} {
        set sync [level 0 [list [expr {$sample + $settle}] $rail] $end]
        set gclk [level 0 [list [expr {$test + 0.2 + $late}] $peak] $end]
    } else {
        set sync [level 0 [list [expr {$sample + 0.3}] $bump [expr {$sample + 0.6}] 0] $end]
        if {$bump >= $rail} { set sync [level 0 [list [expr {$sample + 0.3}] $bump] $end] }
        set gclk [level 0 {} $end]
        if {$peak < $rail} { set gclk [level 0 [list [expr {$test + 0.2}] $peak [expr {$test + 0.5}] 0] $end] }
    }
    write_file $path {v(vdd) v(clk) v(clk_source) v(clka) v(clka_source) v(ready) v(retain) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)} \
        [list [level $rail {} $end] $clk $clk_source $port $port_source $ready [level 0 {} $end] $gclk $sync] $end
}

# The balance lies between 899.5 ps (blocked) and 900 ps (taken), and the guard is 10 ps earlier,
# 70.5 ps ahead of ready at the pins, with ready_sync bumping to 50 mV. The latest gclk is 30 ps
# late and the slowest synchroniser rises 2 ns after its edge, first or last among the steps.
proc write_port_good {folder order} {
    file mkdir $folder
    write_port $folder/port_early 0.0 0
    write_port $folder/port_late 2.0 1
    write_port $folder/port_guard 0.8895 0 0 0.3 {} 0.05
    if {$order eq "worst_last"} {
        write_port $folder/port_step_1 1.0 1 0.01 0.3
        write_port $folder/port_step_2 0.8995 0
        write_port $folder/port_step_3 0.9 1 0.03 2.0
    } else {
        write_port $folder/port_step_1 0.9 1 0.03 2.0
        write_port $folder/port_step_2 0.8995 0
        write_port $folder/port_step_3 1.0 1 0.01 0.3
    }
}

write_port_good $here/port_worst_last worst_last
write_port_good $here/port_worst_first worst_first

# a runt gclk at the edge under test
write_port_good $here/port_runt worst_last
write_port $here/port_runt/port_step_2 0.8995 0 0 0.3 1.0

# a blocked edge whose ready_sync is high at the edge under test
write_port_good $here/port_copy_high worst_last
write_port $here/port_copy_high/port_step_2 0.8995 0 0 0.3 {} 1.8

# the late end is blocked, so the bracket holds no crossing
write_port_good $here/port_open worst_last
write_port $here/port_open/port_late 2.0 0

# the last step missing
write_port_good $here/port_missing worst_last
file delete $here/port_missing/port_step_3

# a value that is not a number
write_port_good $here/port_garbled worst_last
set channel [open $here/port_garbled/port_step_2 r]
set lines [split [read $channel] "\n"]
close $channel
lset lines 5 [string map {e-09 e-0x9} [lindex $lines 5]]
set channel [open $here/port_garbled/port_step_2 w]
puts -nonewline $channel [join $lines "\n"]
close $channel
