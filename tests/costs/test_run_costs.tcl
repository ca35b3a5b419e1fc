# Known sums, the larger peak in both orders, and runs that must fail the cost report.
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases run_costs]]
set script [file normalize [file join $here .. .. scripts run_costs.tcl]]

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc run {folder} {
    global script
    set code [catch {exec tclsh $script $folder 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

# 100.5 s and 20 s; the larger program first
lassign [run $cases/good] code output
report [expr {$code == 0 && [figure $output total_s] == 120.5 && [figure $output runs] == 2}] "good: $output"
report [expr {[figure $output peak_mb] == 3000}] "good peak: $output"

# 7.25 s and 2.75 s; the larger program second
lassign [run $cases/reversed] code output
report [expr {$code == 0 && [figure $output total_s] == 10.0 && [figure $output peak_mb] == 3000}] "reversed: $output"

# a run killed before its report, a garbled figure, no folder
foreach folder {killed garbled absent} {
    lassign [run $cases/$folder] code output
    report [expr {$code != 0}] "$folder should fail, printed: $output"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
