#!/usr/bin/env tclsh
# Static noise margin from the two open-loop transfer curves of a cell, in mV.
# usage: measure_snm.tcl SAMPLES INPUT OUTPUT_A OUTPUT_B
#
# Half A maps x to y and half B maps y to x. On each line y = x + c both curves have one
# crossing, because both fall monotonically, and the side of the square that fits between
# them along that line is the x distance of the crossings. The margin is the smaller of
# the two lobes' largest squares.

proc fail {message} {
    puts stderr "measure_snm: $message"
    exit 1
}

source [file join [file dirname [info script]] samples.tcl]

proc read_curves {path input output_a output_b} {
    set samples [read_samples $path]
    foreach wanted [list $input $output_a $output_b] {
        if {![dict exists $samples data $wanted]} { fail "no vector $wanted in $path" }
    }
    set x [dict get $samples data $input]
    for {set index 1} {$index < [llength $x]} {incr index} {
        if {[lindex $x $index] <= [lindex $x [expr {$index - 1}]]} {
            fail "$path: the sweep does not increase at line [expr {$index + 2}]"
        }
    }
    return [list $x [dict get $samples data $output_a] [dict get $samples data $output_b]]
}

# Crossing of the sampled curve (x, f(x)) with g(x) = f(x) - x = c, where g falls.
proc solve {x f c} {
    set count [llength $x]
    set g0 [expr {[lindex $f 0] - [lindex $x 0]}]
    set g1 [expr {[lindex $f end] - [lindex $x end]}]
    if {$c > $g0 || $c < $g1} { return {} }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $f $middle] - [lindex $x $middle] >= $c} { set low $middle } else { set high $middle }
    }
    set xa [lindex $x $low]
    set xb [lindex $x $high]
    set ga [expr {[lindex $f $low] - $xa}]
    set gb [expr {[lindex $f $high] - $xb}]
    if {$ga == $gb} { return $xa }
    set share [expr {($ga - $c) / ($ga - $gb)}]
    return [list [expr {$xa + $share * ($xb - $xa)}] [expr {[lindex $f $low] + $share * ([lindex $f $high] - [lindex $f $low])}]]
}

if {$argc != 4} {
    puts stderr "usage: measure_snm.tcl SAMPLES INPUT OUTPUT_A OUTPUT_B"
    exit 2
}
lassign [read_curves {*}[string tolower $argv]] x ya yb
set span [expr {[lindex $x end] - [lindex $x 0]}]
if {$span <= 0} { fail "empty sweep" }

# Half B drawn in the same plane: points (f_b(t), t). On y = x + c it meets where
# t - f_b(t) = c, that is where f_b(t) - t = -c on its own sampled curve.
set lobe_a 0.0
set lobe_b 0.0
set steps 2000
for {set step 0} {$step <= $steps} {incr step} {
    set c [expr {-$span + 2.0 * $span * $step / $steps}]
    set a [solve $x $ya $c]
    set b [solve $x $yb [expr {-$c}]]
    if {[llength $a] != 2 || [llength $b] != 2} { continue }
    set x_a [lindex $a 0]
    set x_b [lindex $b 1]
    set side [expr {$x_b - $x_a}]
    set lobe_a [expr {max($lobe_a, $side)}]
    set lobe_b [expr {max($lobe_b, -$side)}]
}
puts [format "lobe_a_mv = %.2f" [expr {1e3 * $lobe_a}]]
puts [format "lobe_b_mv = %.2f" [expr {1e3 * $lobe_b}]]
puts [format "hsnm_mv = %.2f" [expr {1e3 * min($lobe_a, $lobe_b)}]]
