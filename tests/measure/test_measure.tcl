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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
