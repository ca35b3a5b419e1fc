#!/usr/bin/env tclsh
# Writes the synthetic runs that tests/measure/test_measure.tcl holds scripts/measure_ready_sync.tcl to.
# usage: tclsh tests/cases/ready_sync/write_cases.tcl (from anywhere)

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

# One run: ready falls at ready_at (empty for never), gclk rises delay ns after the clk edge
# under test to peak (0 for absent), ready_sync falls settle ns after the sampling edge (empty
# for never), the sampling edge's own gclk comes sample_delay ns after it up to sample_peak, and
# an optional extra gclk pulse sits at pulse_at.
proc write_run {path ready_at delay peak settle {pulse_at {}} {sample_delay 0.100} {sample_peak {}}} {
    global rail
    if {$sample_peak eq ""} { set sample_peak $rail }
    set end 12.5
    set clk [list 0 0 {*}[edge 1.525 0 $rail] {*}[edge 4.525 $rail 0] {*}[edge 11.525 0 $rail] $end $rail]
    set gclk [list 0 0 {*}[edge [expr {1.525 + $sample_delay}] 0 $sample_peak] {*}[edge 4.625 $sample_peak 0]]
    if {$pulse_at ne ""} { lappend gclk {*}[edge $pulse_at 0 $rail] {*}[edge [expr {$pulse_at + 0.2}] $rail 0] }
    if {$peak > 0} { lappend gclk {*}[edge [expr {11.525 + $delay}] 0 $peak] }
    if {$peak > 0 && $peak < $rail} { lappend gclk {*}[edge [expr {11.525 + $delay + 0.2}] $peak 0] }
    lappend gclk $end [lindex $gclk end]
    set ready [list 0 $rail]
    if {$ready_at ne ""} { lappend ready {*}[edge $ready_at $rail 0] }
    lappend ready $end [lindex $ready end]
    set sync [list 0 $rail]
    if {$settle ne ""} { lappend sync {*}[edge [expr {1.525 + $settle}] $rail 0] }
    lappend sync $end [lindex $sync end]

    set times {}
    foreach waveform [list $clk $gclk $ready $sync] {
        foreach {t value} $waveform { lappend times [format %.6f $t] }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel "# written by tests/cases/ready_sync/write_cases.tcl"
    puts $channel " time v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)"
    foreach t $times v_clk [sample $clk $times] v_ready [sample $ready $times] v_gclk [sample $gclk $times] v_sync [sample $sync $times] {
        puts $channel [format " %.12e %.12e %.12e %.12e %.12e %.12e" [expr {$t * 1e-9}] $rail $v_clk $v_ready $v_gclk $v_sync]
    }
    close $channel
}

# normal delay 100 ps; the steps are taken at +50 ps and -70 ps from it, and the balance lies
# between ready falling 30 ps before the sampling edge (blocked) and 10 ps before it (taken)
proc write_good {folder order} {
    file mkdir $folder
    write_run $folder/ready_steady {} 0.100 $::rail {}
    write_run $folder/ready_late 2.525 0.100 $::rail {}
    write_run $folder/ready_old 11.375 0.100 $::rail {}
    if {$order eq "worst_last"} {
        write_run $folder/ready_early 0.525 {} 0 0.300
        write_run $folder/ready_step_1 1.575 0.150 $::rail {}
        write_run $folder/ready_step_2 1.495 {} 0 0.400
        write_run $folder/ready_step_3 1.515 0.030 $::rail {}
    } else {
        write_run $folder/ready_early 0.525 {} 0 0.400
        write_run $folder/ready_step_1 1.515 0.030 $::rail {}
        write_run $folder/ready_step_2 1.495 {} 0 0.300
        write_run $folder/ready_step_3 1.575 0.150 $::rail {}
    }
}

write_good $here/worst_last worst_last
write_good $here/worst_first worst_first

# a runt gclk of half the supply in one step
write_good $here/runt worst_last
write_run $here/runt/ready_step_1 1.575 0.150 0.9 {}

# a gclk pulse while clk is low
write_good $here/early_pulse worst_last
write_run $here/early_pulse/ready_step_2 1.495 {} 0 0.400 7.0

# the sampling edge's own gclk 90 ps late in one step, and cut to half the supply in another
write_good $here/late_sample worst_last
write_run $here/late_sample/ready_step_2 1.495 {} 0 0.400 {} 0.190
write_good $here/cut_sample worst_last
write_run $here/cut_sample/ready_step_2 1.495 {} 0 0.400 {} 0.100 0.9

# ready falling 1 ns ahead of the sampling edge does not block the edge
write_good $here/open_bracket worst_last
write_run $here/open_bracket/ready_early 0.525 0.100 $::rail {}

# the last step missing
write_good $here/missing worst_last
file delete $here/missing/ready_step_3

# no gclk with ready held high
write_good $here/no_reference worst_last
write_run $here/no_reference/ready_steady {} {} 0 {}

# a value that is not a number
write_good $here/garbled worst_last
set channel [open $here/garbled/ready_step_2 r]
set text [read $channel]
close $channel
set lines [split $text "\n"]
lset lines 5 [string map {e-09 e-0x9} [lindex $lines 5]]
set channel [open $here/garbled/ready_step_2 w]
puts -nonewline $channel [join $lines "\n"]
close $channel
