# PWL points of the stimulus generator: distinct past 1 us, and a failure on any time that does not increase.
set here [file dirname [file normalize [info script]]]
set gen_bench_test 1
set argv {}
set argc 0
source [file normalize [file join $here .. .. scripts gen_bench.tcl]]

# the generator exits on a fault; here it raises an error instead
proc fail {message} { error $message }

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc points_of {changes end} {
    global transitions
    dict set transitions clka {}
    foreach {t value} $changes { drive clka $t $value }
    return [pwl clka $end]
}

proc times_of {points} {
    set times {}
    foreach {t value} $points { lappend times $t }
    return $times
}

# PAST 1 US
# a 50 ps edge and a 100 ps pulse at 1500 ns keep four distinct points
set points [points_of {1500.0 1 1500.1 0} 1600.0]
report [expr {[times_of $points] eq {0 1500.000000n 1500.050000n 1500.100000n 1500.150000n}}] \
    "pulse at 1500 ns gives [times_of $points]"

# femtosecond resolution: edges 10 fs apart at 1234 ns are still two points
set points [points_of {1234.56789 1 1234.61790 0} 1300.0]
report [expr {[lindex [times_of $points] 2] eq "1234.617890n" && [lindex [times_of $points] 3] eq "1234.617900n"}] \
    "edges 10 fs apart give [times_of $points]"

# NON-INCREASING POINTS
# a change that starts exactly where the last edge ends repeats a time point
set code [catch {points_of {1500.0 1 1500.05 0} 1600.0} message]
report [expr {$code && [string match "*does not increase*" $message]}] "a repeated time at 1500.05 ns must fail, gave '$message'"
report [catch {points_of {10.0 1 10.02 0} 20.0}] "two changes within one edge must fail"
report [catch {points_of {10.0 1} 5.0}] "a change after the end of the run must fail"

# STACK NODES
# the NAND's NMOS stack node to vss and the NOR's PMOS stack node to vdd, through the hierarchy
set subckts [read_subckts [file normalize [file join $here .. cases stack_nodes]]]
set guesses [lsort [stack_guesses $subckts top xdut *]]
report [expr {$guesses eq [lsort {v(xdut.xfirst.mid)=0 v(xdut.xsecond.upper)={vdd}}]}] "stack guesses are $guesses"
set guesses [stack_guesses $subckts top xdut nor2.*]
report [expr {$guesses eq {v(xdut.xsecond.upper)={vdd}}}] "the NOR's nodes alone give $guesses"
report [expr {[stack_guesses $subckts top xdut nand2.upper] eq {}}] "a pattern that names no stack node gives [stack_guesses $subckts top xdut nand2.upper]"
report [expr {[stack_guesses $subckts nand2 x *] eq {v(x.mid)=0}}] "a NAND alone gives [stack_guesses $subckts nand2 x *]"
report [catch {read_subckts [file normalize [file join $here .. cases no_such_folder]]}] "a folder without netlists must fail"

# WRITING PORT'S OUTPUT
# a port read nothing yet has no level to hold; a preset or a read gives one line a bit
set plan {}
report [catch {expect_hold b 10.0 20.0}] "a hold on a port with no known output must fail"
preset_dout a 0xa5
expect_hold a 10.0 20.0
report [expr {[llength $plan] == 8 && [lindex $plan 0] eq "hold 1.000000e-08 2.000000e-08 v(douta0) 1"
    && [lindex $plan 1] eq "hold 1.000000e-08 2.000000e-08 v(douta1) 0"}] "holds of 0xa5 are [lrange $plan 0 1]"
set plan {}
set memory(30) 0x0f
set top tiadp10
expect_read a 30.0 30
expect_hold a 40.0 50.0
report [expr {[lindex $plan 8] eq "hold 4.000000e-08 5.000000e-08 v(douta0) 1" && [lindex $plan 15] eq "hold 4.000000e-08 5.000000e-08 v(douta7) 0"}] \
    "holds after a read of 0x0f are [lrange $plan 8 end]"

# INPUT CHECKS
report [catch {drive nopin 1.0 1}] "an unknown pin must fail"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
