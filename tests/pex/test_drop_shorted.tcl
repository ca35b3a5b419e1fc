# Known devices left out and kept, and inputs that must fail.
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases drop_shorted]]
set script [file normalize [file join $here .. .. scripts drop_shorted.tcl]]
set output_file [file join [pwd] build scratch drop_shorted_test.spice]
file mkdir [file dirname $output_file]

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc run {name} {
    global script cases output_file
    file delete $output_file
    set code [catch {exec tclsh $script $cases/$name $output_file 2>@1} message]
    return [list $code $message]
}

proc devices {} {
    global output_file
    set channel [open $output_file r]
    set names {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^([XC]\d+)\s} $line -> name]} { lappend names $name }
    }
    close $channel
    return $names
}

# X0, X2 (continued line) and X4 are shorted; X3 has three terminals on vdd and stays
lassign [run good.spice] code message
report [expr {$code == 0}] "good: $message"
report [expr {[devices] eq {X1 X3 C0 C1}}] "good keeps [devices]"
report [string match "*3 of 5 transistors*" $message] "good count: $message"

# no .ends, every transistor shorted, no file at all
foreach name {truncated.spice all_shorted.spice absent.spice} {
    lassign [run $name] code message
    report [expr {$code != 0 && ![file exists $output_file]}] "$name should fail, printed: $message"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
