# Known decks against configurations that do and do not extract their kit cells, and inputs that must fail.
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases kit_views]]
set script [file normalize [file join $here .. .. scripts check_kit_views.tcl]]

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc run {config args} {
    global script cases
    set files {}
    foreach name $args { lappend files $cases/$name }
    set code [catch {exec tclsh $script $cases/$config {*}$files 2>@1} message]
    return [list $code $message]
}

# every cell extracted, whatever its case in the deck
lassign [run good.toml deck.sp] code message
report [expr {$code == 0 && [string match "3 kit cells*" $message]}] "good: $code $message"

# an entry without parasitics, and a cell with no entry
lassign [run unextracted.toml deck.sp] code message
report [expr {$code != 0 && [string match "*1 of 3*sky130_fd_sc_hd__inv_2*" $message]}] "unextracted: $code $message"
lassign [run missing.toml deck.sp] code message
report [expr {$code != 0 && [string match "*1 of 3*sky130_fd_sc_hd__dfxtp_1*" $message]}] "missing: $code $message"

# no entries, no kit cell in the files, a file that is not there, no files at all
lassign [run none.toml deck.sp] code message
report [expr {$code != 0 && [string match "*holds no cell entry*" $message]}] "none: $code $message"
lassign [run good.toml plain.sp] code message
report [expr {$code != 0 && [string match "*name no kit cell*" $message]}] "plain: $code $message"
lassign [run good.toml deck.sp absent.sp] code message
report [expr {$code != 0 && [string match "*cannot read*absent.sp*" $message]}] "absent: $code $message"
lassign [run good.toml] code message
report [expr {$code != 0 && [string match "*usage*" $message]}] "no files: $code $message"

puts "$passed passed, $failed failed"
if {$failed > 0} { exit 1 }
