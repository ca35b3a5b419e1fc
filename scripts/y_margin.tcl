#!/usr/bin/env tclsh
# Y-line settling against the word line, from the samples of unit_y_decoder (wrdata with
# wr_singlescale and wr_vecnames, vectors v(vdd), v(go), v(y0), v(y1) and the word line).
# usage: y_margin.tcl SAMPLES WORD_LINE WORD ...

proc fail {message} {
    puts stderr "y_margin: $message"
    exit 1
}

# SAMPLES
source [file join [file dirname [info script]] samples.tcl]

proc vector {samples name} {
    set name [string tolower $name]
    if {![dict exists $samples data $name]} { fail "no vector $name in the samples" }
    return [dict get $samples data $name]
}

# index of the last sample at or before t
proc index_at {samples t} {
    set scale [dict get $samples scale]
    set low 0
    set high [expr {[llength $scale] - 1}]
    if {$t >= [lindex $scale $high]} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return $low
}

proc value_at {samples name t} {
    set values [vector $samples $name]
    set scale [dict get $samples scale]
    set index [index_at $samples $t]
    if {$index == [llength $scale] - 1} { return [lindex $values $index] }
    set t0 [lindex $scale $index]
    set t1 [lindex $scale [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# every crossing of level in the given direction inside [from, to], in time order
proc crossings {samples name level direction from to} {
    set values [vector $samples $name]
    set scale [dict get $samples scale]
    set last [index_at $samples $to]
    set found {}
    for {set index [index_at $samples $from]} {$index < $last} {incr index} {
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crossed} { continue }
        set t0 [lindex $scale $index]
        set t1 [lindex $scale [expr {$index + 1}]]
        set t [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$t >= $from && $t <= $to} { lappend found $t }
    }
    return $found
}

proc extreme {samples name kind from to} {
    set values [vector $samples $name]
    set result [value_at $samples $name $from]
    set first [expr {[index_at $samples $from] + 1}]
    set last [index_at $samples $to]
    foreach value [lrange $values $first $last] {
        set result [expr {$kind eq "max" ? max($result, $value) : min($result, $value)}]
    }
    return [expr {$kind eq "max" ? max($result, [value_at $samples $name $to]) : min($result, [value_at $samples $name $to])}]
}

# Time from which a line stays on the far side of level, looked for from start. A line already
# there at start and never leaving it is settled at start. A line that gets there only after
# limit, or never, gives the first crossing after limit, or end.
proc settled {samples name level direction start limit end} {
    set beyond [expr {$direction eq "rise" ? "[value_at $samples $name $limit] >= $level" : "[value_at $samples $name $limit] <= $level"}]
    if {[expr $beyond]} {
        set found [crossings $samples $name $level $direction $start $limit]
        if {[llength $found] == 0} { return $start }
        return [lindex $found end]
    }
    set found [crossings $samples $name $level $direction $limit $end]
    if {[llength $found] == 0} { return $end }
    return [lindex $found 0]
}

# ARGUMENTS
if {$argc < 3} {
    puts stderr "usage: y_margin.tcl SAMPLES WORD_LINE WORD ..."
    exit 2
}
set words [lassign $argv samples_path word_line]
foreach word $words {
    if {$word ne "0" && $word ne "1"} { fail "word '$word' is not 0 or 1" }
}
set samples [read_samples $samples_path]
set rail [lindex [vector $samples v(vdd)] 0]
if {![string is double -strict $rail] || $rail <= 0} { fail "supply '$rail' is not positive" }
set half [expr {0.5 * $rail}]
set low [expr {0.1 * $rail}]
set high [expr {0.9 * $rail}]
set scale [dict get $samples scale]
set t_first [lindex $scale 0]
set t_last [lindex $scale end]

# ACCESSES
# an access runs from a rise of go to its fall
set starts [crossings $samples v(go) $half rise $t_first $t_last]
if {[llength $starts] != [llength $words]} {
    fail "[llength $starts] accesses in the samples, [llength $words] words given"
}

set margin {}
set settle_ns 0
set word_line_ns {}
set idle_max_v 0
set errors 0
set access 0
foreach t_go $starts word $words {
    incr access
    set ends [crossings $samples v(go) $half fall $t_go $t_last]
    if {[llength $ends] == 0} { fail "access $access never ends" }
    set t_end [lindex $ends 0]
    set rises [crossings $samples $word_line $half rise $t_go $t_end]
    if {[llength $rises] == 0} { fail "the word line does not rise in access $access" }
    set t_word_line [lindex $rises 0]
    set falls [crossings $samples $word_line $half fall $t_word_line $t_last]
    if {[llength $falls] == 0} { fail "the word line does not fall after access $access" }
    set t_word_line_off [lindex $falls 0]
    set selected v(y$word)
    set idle v(y[expr {1 - $word}])

    # SETTLED BEFORE THE WORD LINE
    set t_selected [settled $samples $selected $high rise $t_go $t_word_line $t_end]
    set t_idle [settled $samples $idle $low fall $t_go $t_word_line $t_end]
    set lead [expr {$t_word_line - max($t_selected, $t_idle)}]
    lappend margin $lead
    set settle_ns [expr {max($settle_ns, (max($t_selected, $t_idle) - $t_go) * 1e9)}]
    lappend word_line_ns [expr {($t_word_line - $t_go) * 1e9}]

    # HELD WHILE THE WORD LINE IS HIGH
    set selected_min [extreme $samples $selected min $t_word_line $t_word_line_off]
    set idle_max [extreme $samples $idle max $t_word_line $t_word_line_off]
    set idle_max_v [expr {max($idle_max_v, [extreme $samples $idle max $t_go $t_end])}]
    if {$selected_min < $high || $idle_max > $low} {
        incr errors
        puts [format "miss: access %d, y%d at least %.3f V and the other line at most %.3f V while the word line is high" \
            $access $word $selected_min $idle_max]
    }
    puts [format "access %d: word %d, go %.4f ns, selected settled %.4f ns, idle settled %.4f ns, word line %.4f ns, lead %.4f ns" \
        $access $word [expr {$t_go * 1e9}] [expr {$t_selected * 1e9}] [expr {$t_idle * 1e9}] \
        [expr {$t_word_line * 1e9}] [expr {$lead * 1e9}]]
}

puts "errors = $errors"
puts [format "margin_ns = %.6g" [expr {[tcl::mathfunc::min {*}$margin] * 1e9}]]
puts [format "settle_ns = %.6g" $settle_ns]
puts [format "word_line_ns = %.6g" [tcl::mathfunc::min {*}$word_line_ns]]
puts [format "idle_max_v = %.6g" $idle_max_v]
