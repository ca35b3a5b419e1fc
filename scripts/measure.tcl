#!/usr/bin/env tclsh
# Figures and error counts of a bench, from a plan written with its stimulus and the
# samples that the deck wrote with wrdata (wr_singlescale, wr_vecnames).
# usage: measure.tcl PLAN SAMPLES

proc fail {message} {
    puts stderr "measure: $message"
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
    set last [expr {[llength $scale] - 1}]
    if {$t < [lindex $scale 0] || $t > [lindex $scale $last]} {
        fail "time $t lies outside the samples ([lindex $scale 0] to [lindex $scale $last])"
    }
    set low 0
    set high $last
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

# Every crossing of level in the given direction inside [from, to], in time order
proc crossings {samples name level direction from to} {
    set values [vector $samples $name]
    set scale [dict get $samples scale]
    set first [index_at $samples $from]
    set last [index_at $samples $to]
    set found {}
    for {set index $first} {$index < $last} {incr index} {
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            set t0 [lindex $scale $index]
            set t1 [lindex $scale [expr {$index + 1}]]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    if {[llength $found] == 0} { fail "$name does not $direction through $level between $from and $to" }
    return $found
}

# Last crossing, for a node that settles. The signal must end the window on the far side of
# the level, so a late glitch is not taken as settled.
proc last_crossing {samples name level direction from to} {
    set found [lindex [crossings $samples $name $level $direction $from $to] end]
    set end [value_at $samples $name $to]
    if {($direction eq "rise" && $end < $level) || ($direction eq "fall" && $end > $level)} {
        fail "$name leaves $level again before $to"
    }
    return $found
}

# First crossing, for a reference edge, which may go back before the end of the window (a
# clock pulse)
proc first_crossing {samples name level direction from to} {
    return [lindex [crossings $samples $name $level $direction $from $to] 0]
}

proc average {samples name from to} {
    set values [vector $samples $name]
    set scale [dict get $samples scale]
    if {$to <= $from} { fail "empty averaging window $from to $to" }
    set first [index_at $samples $from]
    set last [index_at $samples $to]
    set area 0.0
    set t_previous $from
    set v_previous [value_at $samples $name $from]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set t [lindex $scale $index]
        set v [lindex $values $index]
        set area [expr {$area + 0.5 * ($v + $v_previous) * ($t - $t_previous)}]
        set t_previous $t
        set v_previous $v
    }
    set v_end [value_at $samples $name $to]
    set area [expr {$area + 0.5 * ($v_end + $v_previous) * ($to - $t_previous)}]
    return [expr {$area / ($to - $from)}]
}

# Largest distance of a node from the rail of the given bit inside [from, to], as a fraction of
# the supply at the same instant, and the time where it lies
proc excursion {samples name bit from to supply} {
    set values [vector $samples $name]
    set rails [vector $samples $supply]
    set scale [dict get $samples scale]
    if {$to <= $from} { fail "empty hold window $from to $to" }
    set times [list $from]
    for {set index [expr {[index_at $samples $from] + 1}]} {$index <= [index_at $samples $to]} {incr index} {
        lappend times [lindex $scale $index]
    }
    lappend times $to
    set worst -1.0
    set worst_t $from
    foreach t $times {
        set v [value_at $samples $name $t]
        set rail [value_at $samples $supply $t]
        set distance [expr {($bit ? $rail - $v : $v) / $rail}]
        if {$distance > $worst} {
            set worst $distance
            set worst_t $t
        }
    }
    return [list $worst $worst_t]
}

# LOGIC LEVELS
# A node is 1 above 70% of the supply and 0 below 30%; between the two it counts as wrong.
proc level_of {samples name t supply} {
    set v [value_at $samples $name $t]
    set rail [value_at $samples $supply $t]
    if {$v > 0.7 * $rail} { return 1 }
    if {$v < 0.3 * $rail} { return 0 }
    return x
}

# A cell is 1 when q sits above qn by more than 30% of the supply.
proc cell_of {samples positive negative t supply} {
    set split [expr {[value_at $samples $positive $t] - [value_at $samples $negative $t]}]
    set rail [value_at $samples $supply $t]
    if {$split > 0.3 * $rail} { return 1 }
    if {$split < -0.3 * $rail} { return 0 }
    return x
}

proc number {text what} {
    if {![string is double -strict $text]} { fail "$what '$text' is not a number" }
    return $text
}

proc bit {text what} {
    if {$text ne "0" && $text ne "1"} { fail "$what '$text' is not 0 or 1" }
    return $text
}

# PLAN
if {$argc != 2} {
    puts stderr "usage: measure.tcl PLAN SAMPLES"
    exit 2
}
lassign $argv plan_path samples_path
if {[catch {open $plan_path r} channel]} { fail "cannot read $plan_path" }
set plan [split [read $channel] "\n"]
close $channel
set samples [read_samples $samples_path]

set supply v(vdd)
set errors 0
set compared 0
set checks 0
set figures {}
set hold_worst {}
set line_number 0
foreach line $plan {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    if {[catch {llength $line}]} { fail "$plan_path line $line_number cannot be read" }
    set fields [lassign $line kind]
    set where "$plan_path line $line_number"
    switch -- $kind {
        supply {
            if {[llength $fields] != 1} { fail "$where: supply takes one vector" }
            set supply [lindex $fields 0]
            vector $samples $supply
        }
        level {
            # level TIME NODE BIT
            if {[llength $fields] != 3} { fail "$where: level takes a time, a node and a bit" }
            lassign $fields t name expected
            set got [level_of $samples $name [number $t "$where time"] $supply]
            incr checks
            incr compared
            if {$got ne [bit $expected "$where bit"]} {
                incr errors
                puts "miss: $name at $t s reads $got, expected $expected"
            }
        }
        require {
            # require TIME NODE BIT: the stimulus landed as planned, or the bench gives no figure
            if {[llength $fields] != 3} { fail "$where: require takes a time, a node and a bit" }
            lassign $fields t name expected
            set got [level_of $samples $name [number $t "$where time"] $supply]
            if {$got ne [bit $expected "$where bit"]} {
                fail "$where: $name at $t s reads $got, not $expected, so the stimulus did not land as planned"
            }
        }
        cell {
            # cell TIME Q QN BIT
            if {[llength $fields] != 4} { fail "$where: cell takes a time, two nodes and a bit" }
            lassign $fields t positive negative expected
            set got [cell_of $samples $positive $negative [number $t "$where time"] $supply]
            incr checks
            incr compared
            if {$got ne [bit $expected "$where bit"]} {
                incr errors
                puts "miss: $positive at $t s holds $got, expected $expected"
            }
        }
        word {
            # word TIME {VALUE ...} {Q QN} ...: cells from bit 0 up; the word must hold one of the values whole
            set pairs [lassign $fields t allowed]
            if {[llength $pairs] == 0 || [llength $allowed] == 0} { fail "$where: word needs values and cells" }
            number $t "$where time"
            set got {}
            foreach pair $pairs {
                if {[llength $pair] != 2} { fail "$where: '$pair' is not a node pair" }
                lappend got [cell_of $samples {*}$pair $t $supply]
            }
            set wrong [llength $pairs]
            foreach value $allowed {
                if {![string is entier -strict $value]} { fail "$where: '$value' is not a word" }
                set differing 0
                set index 0
                foreach bit $got {
                    if {$bit ne [expr {($value >> $index) & 1}]} { incr differing }
                    incr index
                }
                set wrong [expr {min($wrong, $differing)}]
            }
            incr checks
            incr compared [llength $pairs]
            if {$wrong > 0} {
                incr errors $wrong
                puts "miss: word at $t s differs from each of $allowed in $wrong bits"
            }
        }
        hold {
            # hold FROM TO NODE BIT: the node stays within a quarter of the supply of its rail
            if {[llength $fields] != 4} { fail "$where: hold takes a window, a node and a bit" }
            lassign $fields from to name expected
            lassign [excursion $samples $name [bit $expected "$where bit"] [number $from "$where start"] \
                [number $to "$where end"] $supply] worst worst_t
            if {$hold_worst eq "" || $worst > $hold_worst} { set hold_worst $worst }
            incr checks
            incr compared
            if {$worst > 0.25} {
                incr errors
                puts [format "miss: %s leaves %s by %.1f%% of the supply at %s s" $name $expected [expr {100 * $worst}] $worst_t]
            }
        }
        delay {
            # delay NAME REFERENCE EDGE FROM TO {NODE BIT} ...: first reference edge at 50% of the
            # supply to the last node settled at 90% (rising) or 10% (falling) of the supply, in ns
            set pairs [lassign $fields name reference edge from to]
            if {[llength $pairs] == 0 || $edge ni {rise fall}} { fail "$where: delay needs an edge and nodes" }
            number $from "$where start"
            number $to "$where end"
            set rail [value_at $samples $supply $from]
            set t_reference [first_crossing $samples $reference [expr {0.5 * $rail}] $edge $from $to]
            set latest $t_reference
            foreach pair $pairs {
                if {[llength $pair] != 2} { fail "$where: '$pair' is not a node and a bit" }
                lassign $pair node target
                if {[bit $target "$where bit"]} {
                    set t [last_crossing $samples $node [expr {0.9 * $rail}] rise $t_reference $to]
                } else {
                    set t [last_crossing $samples $node [expr {0.1 * $rail}] fall $t_reference $to]
                }
                set latest [expr {max($latest, $t)}]
            }
            lappend figures $name [expr {($latest - $t_reference) * 1e9}]
        }
        current {
            # current NAME VECTOR FROM TO: mean current drawn from a supply source, in uA
            if {[llength $fields] != 4} { fail "$where: current takes a name, a vector and a window" }
            lassign $fields name node from to
            lappend figures $name [expr {-1e6 * [average $samples $node [number $from "$where start"] [number $to "$where end"]]}]
        }
        power {
            # power NAME VOLTAGE CURRENT FROM TO: mean power drawn from a supply source, in mW
            if {[llength $fields] != 5} { fail "$where: power takes a name, two vectors and a window" }
            lassign $fields name voltage current from to
            number $from "$where start"
            number $to "$where end"
            set v [vector $samples $voltage]
            set i [vector $samples $current]
            set product {}
            foreach a $v b $i { lappend product [expr {-$a * $b}] }
            dict set samples data __power $product
            lappend figures $name [expr {1e3 * [average $samples __power $from $to]}]
        }
        value {
            # value NAME NODE TIME: a node voltage, in V
            if {[llength $fields] != 3} { fail "$where: value takes a name, a node and a time" }
            lassign $fields name node t
            lappend figures $name [value_at $samples $node [number $t "$where time"]]
        }
        default {
            fail "$where: unknown line '$kind'"
        }
    }
}

if {$checks == 0 && [llength $figures] == 0} { fail "$plan_path asks for nothing" }
if {$checks > 0} {
    puts "errors = $errors"
    puts "compared = $compared"
}
if {$hold_worst ne ""} {
    lappend figures hold_pct [expr {100 * $hold_worst}]
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
