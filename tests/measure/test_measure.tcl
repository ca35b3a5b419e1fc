# Known answers, both orders of a worst case, and bad inputs for the bench measurements.
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases measure]]
set measure [file normalize [file join $here .. .. scripts measure.tcl]]
set measure_snm [file normalize [file join $here .. .. scripts measure_snm.tcl]]
set measure_ready [file normalize [file join $here .. .. scripts measure_ready_sync.tcl]]
set ready_cases [file normalize [file join $here .. cases ready_sync]]

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc run {script args} {
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

proc near {value expected tolerance} {
    return [expr {$value ne "" && abs($value - $expected) <= $tolerance}]
}

proc expect_figure {plan samples name expected tolerance} {
    global measure cases
    lassign [run $measure $cases/$plan $cases/$samples] code output
    set value [figure $output $name]
    report [expr {$code == 0 && [near $value $expected $tolerance]}] "$plan: $name = '$value', expected $expected"
}

proc expect_failure {what script args} {
    lassign [run $script {*}$args] code output
    report [expr {$code != 0}] "$what should fail, printed: $output"
}

# DELAYS
# clk crosses 0.9 V at 1.0 ns, q and qn reach 90% and 10% at 3.125 ns, r at 5.125 ns
expect_figure delay_one.plan ramps.txt d_ns 2.125 0.005
expect_figure delay_fall.plan ramps.txt d_ns 2.125 0.005
expect_figure delay_q_r.plan ramps.txt d_ns 4.125 0.005
expect_figure delay_r_q.plan ramps.txt d_ns 4.125 0.005
expect_failure "a rising node expected to fall" $measure $cases/delay_swapped.plan $cases/ramps.txt
# a clock pulse inside the window: clk rises through 0.9 V at 1.0 ns and falls at 4.0 ns,
# q and qn settle at 2.9 ns, so the rising edge gives 1.9 ns and the falling one nothing
expect_figure delay_pulse.plan pulse.txt d_ns 1.9 0.005
expect_failure "a delay from the clock's falling edge" $measure $cases/delay_pulse_fall.plan $cases/pulse.txt
expect_failure "a reference that never moves" $measure $cases/delay_no_edge.plan $cases/pulse.txt

# SUPPLY
# 2 uA drawn from 1.8 V is 3.6 uW
expect_figure supply.plan ramps.txt i_ua 2.0 0.001
expect_figure supply.plan ramps.txt p_mw 0.0036 0.000001

# LEVELS AND WORDS
expect_figure levels.plan ramps.txt errors 2 0
expect_figure levels.plan ramps.txt compared 5 0
expect_figure word_right.plan ramps.txt errors 0 0
expect_figure word_wrong.plan ramps.txt errors 8 0
expect_figure word_either_old_new.plan ramps.txt errors 0 0
expect_figure word_either_new_old.plan ramps.txt errors 0 0

# REQUIRED LEVELS
# q is low at 1 ns and high from 3.25 ns, r low at 4 ns and high from 5.25 ns; a figure is given
# only when every required level holds
expect_figure require_met.plan ramps.txt d_ns 2.125 0.005
expect_failure "a required level that does not hold" $measure $cases/require_missed.plan $cases/ramps.txt
expect_failure "a required level between the thresholds" $measure $cases/require_between.plan $cases/ramps.txt
expect_failure "a required level without its bit" $measure $cases/require_short.plan $cases/ramps.txt

# HOLD
# v(lo) peaks at 0.3 V (1 ns) and 0.6 V (3 ns) on a 1.8 V supply, v(lo_rev) in the other order,
# and v(hi) dips to 1.2 V; a quarter of the supply is 0.45 V
expect_figure hold_small.plan hold.txt errors 0 0
expect_figure hold_small.plan hold.txt hold_pct 16.667 0.01
expect_figure hold_late_peak.plan hold.txt errors 1 0
expect_figure hold_late_peak.plan hold.txt hold_pct 33.333 0.01
expect_figure hold_early_peak.plan hold.txt errors 1 0
expect_figure hold_early_peak.plan hold.txt hold_pct 33.333 0.01
expect_figure hold_high.plan hold.txt errors 1 0
expect_figure hold_high.plan hold.txt hold_pct 33.333 0.01
# the window's ends are interpolated: 0.15 V at 0.5 ns up to 0.27 V at 0.9 ns
expect_figure hold_inside.plan hold.txt hold_pct 15.0 0.01
expect_figure hold_swapped.plan hold.txt errors 1 0
expect_figure hold_swapped.plan hold.txt hold_pct 100.0 0.01
expect_failure "a hold without its bit" $measure $cases/hold_short.plan $cases/hold.txt
expect_failure "a hold of bit 2" $measure $cases/hold_bad_bit.plan $cases/hold.txt
expect_failure "a hold window that ends before it starts" $measure $cases/hold_backwards.plan $cases/hold.txt

# BAD INPUTS
expect_failure "missing samples" $measure $cases/levels.plan $cases/absent.txt
expect_failure "missing plan" $measure $cases/absent.plan $cases/ramps.txt
expect_failure "garbled number" $measure $cases/levels.plan $cases/garbled.txt
expect_failure "short row" $measure $cases/levels.plan $cases/short_row.txt
expect_failure "time running backwards" $measure $cases/levels.plan $cases/backwards.txt
expect_failure "unknown vector" $measure $cases/unknown_vector.plan $cases/ramps.txt
expect_failure "unknown plan line" $measure $cases/unknown_line.plan $cases/ramps.txt
expect_failure "time outside the samples" $measure $cases/outside.plan $cases/ramps.txt
expect_failure "empty plan" $measure $cases/empty.plan $cases/ramps.txt

# STATIC NOISE MARGIN
# ideal halves switching at 0.6 V and 0.9 V of 1.8 V: lobes of 0.6 V and 0.9 V
foreach {a b} {v(out_a) v(out_b) v(out_b) v(out_a)} {
    lassign [run $measure_snm $cases/snm_step.txt v(in) $a $b] code output
    set value [figure $output hsnm_mv]
    report [expr {$code == 0 && [near $value 600 10]}] "snm with $a first: hsnm_mv = '$value', expected 600"
    set larger [expr {max([figure $output lobe_a_mv], [figure $output lobe_b_mv])}]
    report [near $larger 900 10] "snm with $a first: larger lobe $larger, expected 900"
}
expect_failure "snm without its curves" $measure_snm $cases/absent.txt v(in) v(out_a) v(out_b)
expect_failure "snm with a missing vector" $measure_snm $cases/snm_step.txt v(in) v(out_a) v(out_c)
expect_failure "snm on garbled samples" $measure_snm $cases/garbled.txt v(clk) v(q) v(r)

# Y-LINE MARGIN
# Each case in tests/cases/y_margin lists a vector's breakpoints (ns, V) on one line. The
# samples are the breakpoints of all vectors, with each vector interpolated between its own.
set y_margin [file normalize [file join $here .. .. scripts y_margin.tcl]]
set y_cases [file normalize [file join $here .. cases y_margin]]

proc interpolate {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    if {$t <= $previous_t} { return $previous_v }
    foreach {point_t point_v} [lrange $points 2 end] {
        if {$t <= $point_t} {
            return [expr {$previous_v + ($point_v - $previous_v) * ($t - $previous_t) / ($point_t - $previous_t)}]
        }
        set previous_t $point_t
        set previous_v $point_v
    }
    return $previous_v
}

proc samples_of {case} {
    global y_cases
    set channel [open [file join $y_cases $case.pwl] r]
    set names {}
    set times {}
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        set points [lassign $line name]
        lappend names $name
        dict set waves $name $points
        foreach {t v} $points { lappend times $t }
    }
    close $channel
    set channel [file tempfile path]
    puts $channel "time $names"
    foreach t [lsort -real -unique $times] {
        set row [format %.6e [expr {$t * 1e-9}]]
        foreach name $names { append row " " [interpolate [dict get $waves $name] $t] }
        puts $channel $row
    }
    close $channel
    return $path
}

proc expect_margin {case words expected_margin expected_errors} {
    global y_margin
    set samples [samples_of $case]
    lassign [run $y_margin $samples v(wl15) {*}$words] code output
    file delete $samples
    set margin [figure $output margin_ns]
    set errors [figure $output errors]
    report [expr {$code == 0 && [near $margin $expected_margin 0.002] && $errors eq $expected_errors}] \
        "$case with words $words: margin_ns = '$margin', errors = '$errors', expected $expected_margin and $expected_errors"
    return $output
}

# the smaller lead of two, in both orders
set output [expect_margin two_accesses {0 1} 0.3 0]
report [near [figure $output settle_ns] 0.9 0.002] "two_accesses: settle_ns [figure $output settle_ns], expected 0.9"
report [near [figure $output word_line_ns] 1.2 0.002] "two_accesses: word_line_ns [figure $output word_line_ns], expected 1.2"
expect_margin two_accesses_reversed {0 1} 0.3 0
# words swapped: neither selected line rises while its word line is high
expect_margin two_accesses {1 0} -1.3 2
# settling after the word line is a negative lead and an error
expect_margin late_selected {0} -0.2 1
# the idle line falling late sets the lead, not the selected line
expect_margin idle_late {1} 0.3 0
# a dip under 90% before the word line counts from the last crossing
expect_margin dip {0} 0.4 0
# an idle line over 10% while the word line is high is an error, not a shorter lead
expect_margin idle_bump {0} 0.3 1

set samples [samples_of two_accesses]
expect_failure "y_margin without its samples" $y_margin $y_cases/absent.txt v(wl15) 0 1
expect_failure "y_margin on garbled samples" $y_margin $y_cases/garbled.txt v(wl15) 0
expect_failure "y_margin with a missing word line" $y_margin $samples v(wl3) 0 1
expect_failure "y_margin with a word line that does not rise in every access" $y_margin $samples v(y1) 0 1
expect_failure "y_margin with fewer words than accesses" $y_margin $samples v(wl15) 0
expect_failure "y_margin with a word that is not 0 or 1" $y_margin $samples v(wl15) 0 2
expect_failure "y_margin without words" $y_margin $samples v(wl15)
file delete $samples

# READY SYNCHRONISER
# normal gclk 100 ps after clk; edges under test at +50 and -70 ps from it, so 70 ps either way;
# the synchroniser settles at most 400 ps after the sampling edge; ready blocked at 30 ps and
# taken at 10 ps before the sampling edge. The worst of each comes first in one case and last in the other.
foreach order {worst_last worst_first} {
    lassign [run $measure_ready $ready_cases/$order 3] code output
    foreach {name expected} {errors 0 runs 6 late_ps 70 settle_ps 400 balance_ps -20 gap_ps 20 old_taken 1} {
        set value [figure $output $name]
        report [expr {$code == 0 && [near $value $expected 0.5]}] "ready_sync $order: $name = '$value', expected $expected"
    }
}
lassign [run $measure_ready $ready_cases/late_sample 3] code output
set value [figure $output late_ps]
report [expr {$code == 0 && [near $value 90 0.5]}] "ready_sync with the sampling edge's gclk 90 ps late: late_ps = '$value'"
foreach {case what} {runt "a runt gclk" early_pulse "a gclk pulse while clk is low" cut_sample "a cut gclk at the sampling edge"
                     open_bracket "a bracket that holds no balance point"} {
    lassign [run $measure_ready $ready_cases/$case 3] code output
    set value [figure $output errors]
    report [expr {$code == 0 && $value eq "1"}] "ready_sync with $what: errors = '$value', expected 1"
}
expect_failure "ready_sync with a step missing" $measure_ready $ready_cases/missing 3
expect_failure "ready_sync without a reference gclk" $measure_ready $ready_cases/no_reference 3
expect_failure "ready_sync on a garbled number" $measure_ready $ready_cases/garbled 3
expect_failure "ready_sync with more steps than runs" $measure_ready $ready_cases/worst_last 4
expect_failure "ready_sync without a count of steps" $measure_ready $ready_cases/worst_last

# WAKE PHASES
# The request's balance lies between -200.5 ps (taken) and -200 ps (missed) and its guard run
# 10 ps later, 200 ps ahead of clk at the pins, with a gated clock 400 ps late. The port's lies
# between 899.5 ps (blocked) and 900 ps (taken) and its guard 10 ps earlier, 70.5 ps ahead of
# ready at the pins, with gclk 30 ps late and a synchroniser settling 2 ns after its edge. The
# worst of each comes first in one case and last in the other.
set measure_wake [file normalize [file join $here .. .. scripts measure_wake_phase.tcl]]
set wake_cases [file normalize [file join $here .. cases wake_phase]]
foreach {search expected} {
    request {errors 0 runts 0 runs 6 balance_ps -200.25 gap_ps 0.5 phase_ps -190 guard_ps 10 pin_ps -200 late_ps 400}
    port {errors 0 runts 0 runs 6 balance_ps 899.75 gap_ps 0.5 phase_ps 889.5 guard_ps -10 pin_ps 70.5 late_ps 30 settle_ps 2000 guard_peak_mv 50}
} {
    foreach order {worst_last worst_first} {
        lassign [run $measure_wake $wake_cases/${search}_$order $search 3] code output
        foreach {name value} $expected {
            set got [figure $output $name]
            report [expr {$code == 0 && [near $got $value 0.01]}] "wake $search $order: $name = '$got', expected $value"
        }
    }
}
# a runt of the sequencer's gated clock that leaves retain on a rail is counted and passes
lassign [run $measure_wake $wake_cases/request_runt request 3] code output
report [expr {$code == 0 && [figure $output runts] eq "1" && [figure $output errors] eq "0"}] "wake request with a runt: runts = '[figure $output runts]', exit $code"
foreach {case search what} {
    request_runt_half request "a runt that leaves retain between the rails"
    request_stuck request "a request that no edge takes"
    request_open request "a bracket whose early end misses the request"
    request_open_gap request "steps that stay 100 ps apart"
    request_guard_taken request "a guard run that the edge takes"
    port_runt port "a runt gclk"
    port_copy_high port "ready_sync high at a blocked edge"
    port_open port "a bracket whose late end is blocked"
    port_missing port "a step missing"
    port_garbled port "a garbled number"
} {
    expect_failure "wake $search with $what" $measure_wake $wake_cases/$case $search 3
}
expect_failure "wake port with more steps than runs" $measure_wake $wake_cases/port_worst_last port 4
expect_failure "wake port without a count of steps" $measure_wake $wake_cases/port_worst_last port
expect_failure "wake with an unknown search" $measure_wake $wake_cases/port_worst_last both 3
expect_failure "wake request on the port's runs" $measure_wake $wake_cases/port_worst_last request 3

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
