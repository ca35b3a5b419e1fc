# Least available memory in both orders, and logs that must fail the report.
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases memory_report]]
set script [file normalize [file join $here .. .. scripts memory_report.tcl]]

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc run {log} {
    global script
    set code [catch {exec tclsh $script $log 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

# 3906250 kB is 4.00 GB, in the middle of three samples
lassign [run $cases/dip_second.log] code output
report [expr {$code == 0 && [figure $output least_available_gb] == 4.00 && [figure $output memory_samples] == 3}] "dip second: $output"

# 9765625 kB is 10.00 GB, first of two
lassign [run $cases/dip_first.log] code output
report [expr {$code == 0 && [figure $output least_available_gb] == 10.00}] "dip first: $output"

# a garbled line, no sample, no log
foreach log {garbled.log empty.log absent.log} {
    lassign [run $cases/$log] code output
    report [expr {$code != 0}] "$log should fail, printed: $output"
}

puts "$passed passed, $failed failed"
if {$failed} { exit 1 }
