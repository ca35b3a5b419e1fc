# The plot generator's own measures: where a sampled curve meets a line (the butterfly's squares)
# and where sleep_req falls (the wake plot's reference edge).
set here [file dirname [file normalize [info script]]]
set datasheet_plots_test 1
set argv {}
set argc 0
source [file normalize [file join $here .. .. scripts datasheet_plots.tcl]]

# the generator exits on a fault; here it raises an error instead
proc fail {message} { error $message }

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc near {a b tolerance} { return [expr {abs($a - $b) <= $tolerance}] }

# sampled curves on 0 to 1 V in 1 mV steps
set x {}
for {set i 0} {$i <= 1000} {incr i} { lappend x [expr {$i / 1000.0}] }
proc step_at {x threshold} { return [lmap v $x { expr {$v < $threshold ? 1.0 : 0.0} }] }
proc falling_line {x} { return [lmap v $x { expr {1.0 - $v} }] }

# CROSSING
# y = 1 - x meets y = x at 0.5 and y = x + 0.2 at 0.4
lassign [crossing $x [falling_line $x] 0.0] xc yc
report [expr {[near $xc 0.5 1e-9] && [near $yc 0.5 1e-9]}] "1 - x meets x at $xc, $yc"
lassign [crossing $x [falling_line $x] 0.2] xc yc
report [expr {[near $xc 0.4 1e-9] && [near $yc 0.6 1e-9]}] "1 - x meets x + 0.2 at $xc, $yc"
report [expr {[crossing $x [falling_line $x] 1.5] eq {}}] "a line above the curve gives no crossing"

# SQUARES
# Ideal inverters switching at 0.4 (half A) and 0.6 (half B, mirrored) leave lobes of 0.4 and
# 0.6 V; swapping the halves swaps the lobes.
set found [lobe_squares $x [step_at $x 0.4] [step_at $x 0.6]]
set a [lindex [dict get $found a] 0]
set b [lindex [dict get $found b] 0]
report [expr {[near [expr {min($a, $b)}] 0.4 0.005] && [near [expr {max($a, $b)}] 0.6 0.005]}] "lobes of 0.4 and 0.6 V read as $a and $b"
set swapped [lobe_squares $x [step_at $x 0.6] [step_at $x 0.4]]
report [expr {[near [lindex [dict get $swapped a] 0] $b 0.005] && [near [lindex [dict get $swapped b] 0] $a 0.005]}] \
    "swapped halves give [lindex [dict get $swapped a] 0] and [lindex [dict get $swapped b] 0], against $a and $b"
set same [lobe_squares $x [step_at $x 0.5] [step_at $x 0.5]]
report [expr {[near [lindex [dict get $same a] 0] 0.5 0.005] && [near [lindex [dict get $same b] 0] 0.5 0.005]}] "equal halves at 0.5 V give two lobes of 0.5 V"

# SLEEP_REQ FALL
# 1.62 V falling to 0 between 25.0 and 25.1 ns crosses 0.81 V at 25.05 ns
set scale {0 24.0e-9 25.0e-9 25.1e-9 30.0e-9 31.0e-9 31.1e-9}
set values {1.62 1.62 1.62 0.0 0.0 1.62 0.0}
report [near [first_fall $scale $values 0.81 24.2e-9] 25.05e-9 1e-15] "fall at [first_fall $scale $values 0.81 24.2e-9] s, expected 25.05 ns"
report [near [first_fall $scale $values 0.81 25.2e-9] 31.05e-9 1e-15] "the fall after the search start is taken"
report [catch {first_fall $scale {0.0 0.0 0.0 1.62 1.62 1.62 1.62} 0.81 0}] "a rising signal is refused"
report [catch {first_fall {} {} 0.81 0}] "an empty signal is refused"

puts "$passed passed, $failed failed"
if {$failed > 0} { exit 1 }
