# Supply branches of the split copy: classes, renamed calls, the probes top down, and failures.
set here [file dirname [file normalize [info script]]]
set cases [file join $here .. cases split]
set gen_split_test 1
set argv {}
set argc 0
source [file normalize [file join $here .. .. scripts gen_split.tcl]]

# the generator exits on a fault; here it raises an error instead
proc fail {message} { error $message }

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

set subckts [read_netlist [file join $cases blocks.spice]]

# LEAF
# the PMOS drain and body and the kit cell's two supply pins move to the class node; the NMOS stays
lassign [copy_subckt $subckts inverter {xp pull_up xkeep keeper * other}] text classes children
set expected [join {
    {.subckt inverter_split a y vdd vss}
    {vsplit_pull_up vdd_pull_up vdd 0}
    {vsplit_keeper vdd_keeper vdd 0}
    {xp y a vdd_pull_up vdd_pull_up sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58}
    {xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42}
    {xkeep y vss vss vdd_keeper vdd_keeper y_keep sky130_fd_sc_hd__inv_1}
    .ends
} \n]
report [expr {$text eq $expected}] "leaf copy gives\n$text"
report [expr {$classes eq {pull_up keeper}}] "leaf classes are $classes"
report [expr {$children eq {}}] "a leaf has no children, gave $children"

# PARENT
# calls of a split block keep vdd and call the copy, the wire cap is untouched
lassign [copy_subckt $subckts top {x* =inverter}] text classes children
report [string match "*xinv a mid vdd vss inverter_split*" $text] "call of a split block gives\n$text"
report [string match "*xbuf mid y vdd vss inverter_split*" $text] "a continued call is joined and renamed, gave\n$text"
report [string match "*cwire mid vss 2f\n*" $text] "a capacitor to vss is kept, gave\n$text"
report [expr {![string match *vsplit* $text]}] "a parent with no own class adds no source"
report [expr {$children eq {{xinv inverter} {xbuf inverter}}}] "children are $children"

# PROBES
# top down, one label per branch, under the instance path
set made [dict create]
dict set made top [lrange [copy_subckt $subckts top {x* =inverter}] 1 2]
dict set made inverter [lrange [copy_subckt $subckts inverter {xp pull_up xkeep keeper}] 1 2]
set probes [walk $made top xdut {}]
report [expr {$probes eq {{xinv.pull_up i(v.xdut.xinv.vsplit_pull_up)} {xinv.keeper i(v.xdut.xinv.vsplit_keeper)} {xbuf.pull_up i(v.xdut.xbuf.vsplit_pull_up)} {xbuf.keeper i(v.xdut.xbuf.vsplit_keeper)}}}] \
    "probes are $probes"

# FAILURES
report [catch {copy_subckt $subckts inverter {xp pull_up}}] "a device on vdd without a class must fail"
report [catch {copy_subckt $subckts top {x* =buffer}}] "a call of another block than named must fail"
report [catch {copy_subckt $subckts nosuch {* other}}] "an unknown block must fail"
report [catch {read_netlist [file join $cases no_ends.spice]}] "a block without .ends must fail"
report [catch {read_netlist [file join $cases no_such_file.spice]}] "a missing netlist must fail"
report [catch {walk [dict create top {{} {{xinv inverter}}}] top xdut {}}] "a call of a block that was not copied must fail"

# THE MACRO
# every device of the copied blocks keeps its line, and no device of theirs is left on vdd
set spice [file normalize [file join $here .. .. spice]]
set all [dict create]
foreach name [dict keys $copies] { set all [dict merge $all [read_netlist [file join $spice $name.spice]]] }
foreach {name table} $copies {
    lassign [copy_subckt $all $name $table] text
    set lines [lrange [split $text \n] 1 end-1]
    set sources [llength [lsearch -all $lines vsplit_*]]
    report [expr {[llength $lines] - $sources == [llength [dict get $all $name lines]]}] "$name keeps every line"
    set left 0
    foreach line [lrange $lines $sources end] {
        if {[string match *_split* $line]} { continue }
        if {[lsearch -exact $line vdd] >= 0} { incr left }
    }
    report [expr {$left == 0}] "$name leaves $left devices on vdd"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
