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

# PRESETS
# 0 holds a node to vss and {vdd} to vdd, each through its own resistor that opens at 1 ps
set lines [split [string trim [preset_resistors {v(xdut.xarray.xr0b0_xcell0_qn)=0 v(xdut.xarray.xr3b7_ta)={vdd}}]] "\n"]
report [expr {[lindex $lines 0] eq "rpreset1 xdut.xarray.xr0b0_xcell0_qn vss r='time < 1e-12 ? 10 : 1e15'"
    && [lindex $lines 1] eq "rpreset2 xdut.xarray.xr3b7_ta vdd r='time < 1e-12 ? 10 : 1e15'" && [llength $lines] == 2}] "presets give $lines"
report [catch {preset_resistors {v(xdut.q)=0.9}}] "a preset level other than 0 or {vdd} must fail"
report [catch {preset_resistors {xdut.q=0}}] "a preset without v() must fail"

# INPUT CHECKS
report [catch {drive nopin 1.0 1}] "an unknown pin must fail"


# POWER PATTERNS
proc clear_bench {} {
    global transitions plan memory initial guesses saved dout_preset options input_pins
    foreach pin $input_pins { dict set transitions $pin {} }
    set plan {}
    array unset memory
    set initial {}
    set guesses {}
    set saved {v(vdd) i(vdd)}
    set dout_preset {}
    dict set options per_cycle 0
    dict set options split {}
}
set netlist [file join $here .. .. build spice tiadp10_seq.spice]
set cases_power [file normalize [file join $here .. cases power]]

# levels of an input pin at each time in a list, from its recorded changes
proc level_at {pin t} {
    global transitions
    set level 0
    foreach change [lsort -real -index 0 [dict get $transitions $pin]] {
        lassign $change time value
        if {$time <= $t} { set level $value }
    }
    return $level
}

if {[file exists $netlist]} {
    # every address bit of both ports and every din bit of the writer toggles between accesses
    clear_bench
    set end [bench_power_toggle $netlist a 0.0 4]
    set toggling {}
    foreach pin {addra0 addra1 addra2 addra3 addra4 dina0 dina1 dina2 dina3 dina4 dina5 dina6 dina7 addrb0 addrb1 addrb2 addrb3 addrb4} {
        set changed 1
        for {set cycle 1} {$cycle < 6} {incr cycle} {
            set before [level_at $pin [expr {5.0 + 10.0 * ($cycle - 1) - 1.0}]]
            set after [level_at $pin [expr {5.0 + 10.0 * $cycle - 1.0}]]
            if {$before == $after} { set changed 0 }
        }
        if {!$changed} { lappend toggling $pin }
    }
    report [expr {$toggling eq {}}] "pins that do not toggle every cycle: $toggling"
    report [expr {[level_at web 10.0] == 0 && [level_at wea 10.0] == 1}] "port a writes and port b reads"

    # the reader's dout moves in every bit: read words alternate and differ in all eight bits
    set reads {}
    foreach line $plan {
        if {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb0)"} { lappend reads [lindex $line 3] }
    }
    report [expr {$reads eq {1 0 1 0 1 0}}] "doutb0 expected as $reads"
    report [expr {[lindex $memory(2) 0] == ([lindex $memory(29) 0] ^ 0xff)}] "words 2 and 29 differ in every bit"

    # four measured cycles after two that settle, from the edge at 25 ns to the one at 65 ns
    set power [lsearch -inline $plan "power power_mw *"]
    report [expr {$power eq "power power_mw v(vdd) i(vdd) 2.500000e-08 6.500000e-08" && $end == 69.0}] "toggle window is '$power', end $end"
    # one access more on each port starts at the end of the window and is not checked
    report [expr {[level_at clka 66.0] == 1 && [level_at clkb 66.0] == 1 && [level_at addra0 62.0] == 1 && [level_at addra0 64.0] == 0}] "both ports access again at the end of the window"
    clear_bench
    report [catch {bench_power_toggle $netlist a 0.0 3}] "an odd cycle count of the toggle pattern must fail"
    clear_bench
    bench_power_toggle $netlist b -1.8 2
    report [expr {[level_at web 3.0] == 1 && [level_at clkb 5.2] == 1 && [level_at clka 3.4] == 1 && [level_at clka 6.3] == 0}] \
        "port b writes and port a reads with its clock 1.8 ns ahead"
    report [expr {[level_at clka 43.4] == 1 && [level_at clkb 45.2] == 1 && [level_at clka 33.4] == 1}] \
        "the leading reader's access inside the end of the window is there"
    # each read is checked 0.5 ns before the reader's next edge, both ahead of clkb and behind it
    foreach offset {-3.0 1.8} {
        clear_bench
        bench_power_toggle $netlist a $offset 2
        set checks {}
        foreach line $plan {
            if {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb0)"} { lappend checks [format %.2f [expr {[lindex $line 1] * 1e9}]] }
        }
        set wanted {}
        for {set cycle 0} {$cycle < 4} {incr cycle} { lappend wanted [format %.2f [expr {5.0 + 10.0 * $cycle + $offset + 9.5}]] }
        report [expr {$checks eq $wanted}] "reads with clkb $offset ns from clka checked at $checks, wanted $wanted"
    }

    # the flip variants: din toggles every cycle and every write lands on a word holding its complement
    foreach {period cycles presets} {
        3 6 {0 0xaa 31 0x55 6 0xaa}
        7 14 {0 0xaa 31 0x55 16 0xaa 15 0x55 24 0xaa 7 0x55 26 0xaa}
    } {
        clear_bench
        bench_power_toggle $netlist a 0.0 $cycles $period
        set last $presets
        set flipped 1
        set din_toggles 1
        set previous -1
        for {set cycle 0} {$cycle < $cycles + 2} {incr cycle} {
            set t [expr {5.0 + 10.0 * $cycle - 1.0}]
            set address 0
            set data 0
            for {set bit 0} {$bit < 5} {incr bit} { incr address [expr {[level_at addra$bit $t] << $bit}] }
            for {set bit 0} {$bit < 8} {incr bit} { incr data [expr {[level_at dina$bit $t] << $bit}] }
            if {![dict exists $last $address] || [dict get $last $address] != ($data ^ 0xff)} { set flipped 0 }
            if {$previous >= 0 && $data != ($previous ^ 0xff)} { set din_toggles 0 }
            dict set last $address $data
            set previous $data
        }
        report [expr {$flipped && $din_toggles}] "flip variant of period $period: every write flips its word ($flipped) and din toggles ($din_toggles)"
    }
    clear_bench
    report [catch {bench_power_toggle $netlist a 0.0 10 5}] "a flip period without its words must fail"
    clear_bench
    report [catch {bench_power_toggle $netlist a 0.0 4 3}] "the flip variant over part of its six-cycle period must fail"

    # WORD PAIRINGS
    # address and data of a port's access at a cycle, read after its inputs have changed
    proc bus_at {prefix width t} {
        set value 0
        for {set bit 0} {$bit < $width} {incr bit} { incr value [expr {[level_at $prefix$bit $t] << $bit}] }
        return $value
    }
    proc accesses {writer cycles offset} {
        set reader [expr {$writer eq "a" ? "b" : "a"}]
        set found {}
        for {set cycle 0} {$cycle < $cycles + 3} {incr cycle} {
            set t [expr {5.0 + 10.0 * $cycle - 1.0}]
            lappend found [list [bus_at addr$writer 5 $t] [bus_at addr$reader 5 [expr {$t + $offset}]] \
                [bus_at din$writer 8 $t] [bus_at din$reader 8 [expr {$t + $offset}]]]
        }
        return $found
    }
    proc parities {found column} { return [lmap access $found {expr {[lindex $access $column] % 2}}] }

    foreach {writer pairing written read} {
        a a_odd  1 0
        a a_even 0 1
        b a_odd  0 1
        b a_even 1 0
    } {
        clear_bench
        bench_power_toggle $netlist $writer 1.8 14 7 $pairing
        set found [accesses $writer 14 1.8]
        report [expr {[lsort -unique [parities $found 0]] eq $written && [lsort -unique [parities $found 1]] eq $read}] \
            "$pairing with port $writer writing gives write words [lmap a $found {lindex $a 0}] and read words [lmap a $found {lindex $a 1}]"
    }
    clear_bench
    bench_power_toggle $netlist a 0.0 14 7 same
    set found [accesses a 14 0.0]
    report [expr {[parities $found 0] eq [parities $found 1]}] "same pairing gives [parities $found 0] against [parities $found 1]"
    clear_bench
    bench_power_toggle $netlist a 0.0 14 7 opposite
    set found [accesses a 14 0.0]
    report [expr {[lmap w [parities $found 0] {expr {1 - $w}}] eq [parities $found 1]}] "opposite pairing gives [parities $found 0] against [parities $found 1]"
    clear_bench
    bench_power_toggle $netlist a 0.0 14 7 alternate
    set found [accesses a 14 0.0]
    report [expr {[parities $found 1] eq {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}}] "alternate pairing reads words of parity [parities $found 1]"

    # no pairing puts both ports on one word, every read toggles dout and every write flips its word
    foreach pairing {alternate same opposite a_odd a_even} {
        clear_bench
        bench_power_toggle $netlist a 0.0 14 7 $pairing
        set found [accesses a 14 0.0]
        set collisions [lmap access $found {expr {[lindex $access 0] == [lindex $access 1] ? $access : [continue]}}]
        set reads [lmap line $plan {expr {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb3)" ? [lindex $line 3] : [continue]}}]
        report [expr {$collisions eq {} && $reads eq {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}}] "$pairing: collisions '$collisions', doutb3 expected as $reads"
    }
    clear_bench
    rename preset preset_word
    proc preset {address value} {
        global held
        dict set held $address $value
        preset_word $address $value
    }
    set held [dict create]
    bench_power_toggle $netlist a 0.0 14 7 a_odd
    rename preset {}
    rename preset_word preset
    set flipped 1
    foreach access [accesses a 14 0.0] {
        lassign $access address - data
        if {[dict get $held $address] != ($data ^ 0xff)} { set flipped 0 }
        dict set held $address $data
    }
    report $flipped "a_odd writes flip every cell of their word"

    # reads that hold dout, and the reader's din
    clear_bench
    bench_power_toggle $netlist a 0.0 14 7 same 0 hold
    set reads [lmap line $plan {expr {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb0)" ? [lindex $line 3] : [continue]}}]
    report [expr {[lsort -unique $reads] eq {1}}] "reads that hold expect doutb0 as $reads"
    set found [accesses a 14 0.0]
    report [expr {[lsort -unique [lmap a $found {lindex $a 3}]] eq {0}}] "the reader's din stays 0 without reader_din"
    clear_bench
    bench_power_toggle $netlist a 0.0 14 7 alternate 1
    set found [accesses a 14 0.0]
    set din [lmap a $found {lindex $a 3}]
    set toggles 1
    foreach before [lrange $din 0 end-1] after [lrange $din 1 end] { if {$after != ($before ^ 0xff)} { set toggles 0 } }
    report [expr {$toggles && [lindex $din 0] == 0x55}] "the reader's din with reader_din is $din"

    foreach {option arguments} {
        pairing {a 0.0 14 7 diagonal}
        reads {a 0.0 14 7 same 0 maybe}
        reader_din {a 0.0 14 7 same 2}
        writer {c 0.0 14 7 same}
    } {
        clear_bench
        report [catch {bench_power_toggle $netlist {*}$arguments}] "a bad $option must fail"
    }

    # TRAFFIC
    # both ports writing: the second port's words are the writer's with bit 2 inverted on the
    # same word of the pair and bits 0 and 3 on the other, and every write flips its word
    proc flips_every_write {port found column data_column} {
        global held
        set flipped 1
        foreach access $found {
            set address [lindex $access $column]
            set data [lindex $access $data_column]
            if {[dict get $held $address] != ($data ^ 0xff)} { set flipped 0 }
            dict set held $address $data
        }
        return $flipped
    }
    rename preset preset_word
    proc preset {address value} {
        global held
        dict set held $address $value
        preset_word $address $value
    }
    foreach {pairing second_words} {
        a_odd {8 22 24 6 16 14 18 8 22 24 6 16 14 18 8 22 24}
        same  {4 27 20 11 28 3 30 4 27 20 11 28 3 30 4 27 20}
    } {
        clear_bench
        set held [dict create]
        bench_power_toggle $netlist a 1.8 14 7 $pairing 0 toggle write_write
        set found [accesses a 14 1.8]
        set first_flips [flips_every_write a $found 0 2]
        set second_flips [flips_every_write b $found 1 3]
        set addresses [lmap a $found {lindex $a 1}]
        report [expr {$addresses eq $second_words && $first_flips && $second_flips && [level_at web 20.0] == 1 && [level_at wea 20.0] == 1}] \
            "write_write, $pairing: port b writes $addresses, flips $first_flips and $second_flips"
    }
    rename preset {}
    rename preset_word preset

    # with no read, every word is checked once, before the last accesses start
    foreach {offset wanted} {1.8 164.80 -3.0 161.80} {
        clear_bench
        bench_power_toggle $netlist a $offset 14 7 a_odd 0 toggle write_write
        set words [lsearch -all -inline $plan "word *"]
        set times [lsort -unique [lmap line $words {format %.2f [expr {[lindex $line 1] * 1e9}]}]]
        report [expr {[llength $words] == 32 && $times eq $wanted && [lsearch $plan "level *"] < 0}] \
            "write_write with clkb $offset ns checks [llength $words] words at $times, wanted 32 at $wanted"
    }
    clear_bench
    bench_power_toggle $netlist a 0.0 14 7 a_odd 0 toggle write_write
    set held [lindex [lsearch -all -inline $plan "word *"] 1 2]
    report [expr {$held == 0x55}] "word 1, last written at cycle 14, is checked for $held"

    # both ports reading: port a reads words 0 and 31, which hold complements like 2 and 29
    clear_bench
    bench_power_toggle $netlist a 0.0 4 0 alternate 0 toggle read_read
    set found [accesses a 4 0.0]
    set reads_a [lmap line $plan {expr {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(douta0)" ? [lindex $line 3] : [continue]}}]
    set reads_b [lmap line $plan {expr {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb0)" ? [lindex $line 3] : [continue]}}]
    report [expr {[lmap a $found {lindex $a 0}] eq {0 31 0 31 0 31 0} && $reads_a eq {1 0 1 0 1 0} && $reads_b eq {1 0 1 0 1 0}
        && [level_at wea 20.0] == 0 && [level_at web 20.0] == 0 && [lindex $memory(31) 0] == 0x5a}] \
        "read_read reads words [lmap a $found {lindex $a 0}], douta0 $reads_a, doutb0 $reads_b"

    # shared word: port b reads what port a wrote in the same cycle
    clear_bench
    bench_power_toggle $netlist a 5.0 14 7 shared
    set found [accesses a 14 5.0]
    set reads [lmap line $plan {expr {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb0)" ? [lindex $line 3] : [continue]}}]
    set same [expr {[lmap a $found {lindex $a 0}] eq [lmap a $found {lindex $a 1}]}]
    set checks [lmap line $plan {expr {[lindex $line 0] eq "level" && [lindex $line 2] eq "v(doutb0)" ? [format %.2f [expr {[lindex $line 1] * 1e9}]] : [continue]}}]
    report [expr {$same && $reads eq {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0} && [lindex $checks 0] == 19.5}] \
        "shared: same words $same, doutb0 expected as $reads from [lindex $checks 0] ns"

    foreach {case arguments} {
        "an unknown traffic" {a 1.8 14 7 alternate 0 toggle both}
        "read_read over the flip pattern" {a 0.0 14 7 alternate 0 toggle read_read}
        "reader_din with both ports writing" {a 1.8 14 7 a_odd 1 toggle write_write}
        "reads that hold with both ports writing" {a 1.8 14 7 a_odd 0 hold write_write}
        "both ports writing one word" {a 5.0 14 7 shared 0 toggle write_write}
        "a read of the word just written that overlaps the write" {a 1.0 14 7 shared}
        "a read of the word just written after the next write" {a 9.0 14 7 shared}
        "a read of the word just written ahead of it" {a -5.0 14 7 shared}
        "reads that hold on the word just written" {a 5.0 14 7 shared 0 hold}
    } {
        clear_bench
        report [catch {bench_power_toggle $netlist {*}$arguments}] "$case must fail"
    }

    # COMMAND LINE
    # each new option reaches the pattern, and a garbled one stops the generator
    set root [file normalize [file join $here .. ..]]
    set folder [file join $root build test_gen_bench]
    set script [file join $root scripts gen_bench.tcl]
    set status [catch {exec tclsh $script power_toggle $folder -name case -traffic write_write -pairing a_odd -offset 0 2>@1} output]
    set lines [split [read [set channel [open [file join $folder case.plan]]]] \n]
    close $channel
    report [expr {$status == 0 && [llength [lsearch -all $lines "word *"]] == 32}] "-traffic write_write gives [llength [lsearch -all $lines {word *}]] word checks ($output)"
    set status [catch {exec tclsh $script power_toggle $folder -name case -traffic read_read -flip 0 -cycles 4 -reader_din 1 -reads hold -pairing shared 2>@1} output]
    set lines [split [read [set channel [open [file join $folder case.plan]]]] \n]
    close $channel
    report [expr {$status == 0 && [llength [lsearch -all $lines "level * v(douta0) 1"]] == 6 && [llength [lsearch -all $lines "level * v(doutb0) 1"]] == 6}] \
        "-traffic read_read -reads hold -pairing shared expects both douts at 1 six times each ($output)"
    foreach garbled {{-traffic both} {-pairing diagonal} {-reads maybe} {-reader_din yes} {-traffic}} {
        set status [catch {exec tclsh $script power_toggle $folder -name case {*}$garbled 2>@1} output]
        report [expr {$status != 0}] "power_toggle $garbled must fail, gave '$output'"
    }

    # per-cycle figures: each cycle's own window and the running mean from the first edge
    clear_bench
    dict set options per_cycle 1
    bench_power $netlist 47 3
    set lines [lsearch -all -inline $plan "power *"]
    report [expr {[llength $lines] == 7}] "three cycles give [llength $lines] power lines"
    report [expr {[lsearch -inline $lines "power cycle2_mw *"] eq "power cycle2_mw v(vdd) i(vdd) 2.500000e-08 3.500000e-08"}] \
        "second cycle window is [lsearch -inline $lines {power cycle2_mw *}]"
    report [expr {[lsearch -inline $lines "power mean3_mw *"] eq "power mean3_mw v(vdd) i(vdd) 1.500000e-08 4.500000e-08"}] \
        "running mean of three is [lsearch -inline $lines {power mean3_mw *}]"

    # the same seed draws the same traffic, another seed other traffic
    clear_bench
    bench_power $netlist 47 3
    set first [dict get $transitions addra0]
    clear_bench
    bench_power $netlist 47 3
    report [expr {[dict get $transitions addra0] eq $first}] "seed 47 repeats its draw"
    clear_bench
    bench_power $netlist 59 3
    report [expr {[dict get $transitions addra0] ne $first}] "seed 59 draws other traffic"

    # supply branches of the split copy
    clear_bench
    dict set options split [file join $cases_power probes_good.txt]
    bench_power_toggle $netlist a 0.0 2
    report [expr {[lsearch -inline $plan "power split.sequencer_mw *"] eq "power split.sequencer_mw v(vdd) i(v.xdut.vsplit_sequencer) 2.500000e-08 4.500000e-08" && $top eq "tiadp10_split"}] \
        "branch line is '[lsearch -inline $plan {power split.sequencer_mw *}]' on $top"
    report [expr {"i(v.xdut.xporta.xy.vsplit_y_line)" in $saved}] "branch currents are saved"
    foreach name {probes_garbled.txt probes_empty.txt no_such_file.txt} {
        clear_bench
        dict set options split [file join $cases_power $name]
        report [catch {bench_power_toggle $netlist a 0.0 2}] "branch list $name must fail"
    }
    # RETENTION AND WAKE
    # the time of a pin's first change to a value after from
    proc change_at {pin value from} {
        global transitions
        foreach change [lsort -real -index 0 [dict get $transitions $pin]] {
            lassign $change time level
            if {$time > $from && $level == $value} { return $time }
        }
        return {}
    }
    # stimulus times go out to the femtosecond, plan times to seven digits
    proc near {a b {tolerance 1e-9}} { return [expr {$a ne "" && abs($a - $b) < $tolerance}] }

    # retention: sleep_req 0.2 ns after the clk edge at 25 ns, the current over the two cycles before
    # it, and port edges 2 ns behind clk, so the edge at 47 ns samples ready and the read at 57 ns
    # is the first one taken and the last edge of the run
    clear_bench
    set end [bench_retention $netlist]
    report [expr {[near [change_at sleep_req 0 1.0] 25.2] && [near [change_at clka 1 40.0] 47.0] && [near [change_at clkb 1 40.0] 47.0]
        && [near [change_at clka 1 47.0] 57.0] && [change_at clka 1 57.0] eq "" && [near $end 67.0]}] \
        "retention: sleep_req falls at [change_at sleep_req 0 1.0], clka rises at [change_at clka 1 40.0] and [change_at clka 1 47.0], the run ends at $end"
    report [expr {[lsearch -inline $plan "current *"] eq "current iddq_ua i(vdd) 5.000000e-09 2.500000e-08"}] "retention: [lsearch -inline $plan {current *}]"
    set moved {}
    foreach pin [dict keys $transitions] {
        if {[string match clk* $pin]} { continue }
        foreach {time level} [pwl $pin $end] {
            set time [string trimright $time n]
            if {$time > 0.0 && $time < 25.0} { lappend moved $pin }
        }
    }
    report [expr {[llength $moved] == 0}] "retention: no input but the clocks changes inside the current's window, moved: [lsort -unique $moved]"
    set required [lsearch -all -inline $plan "require *"]
    report [expr {$required eq {{require 5.650000e-08 v(xdut.xporta.xctrl.ready_sync) 1} {require 5.650000e-08 v(xdut.xportb.xctrl.ready_sync) 1}}}] \
        "retention: landing checks $required"
    set checks [lsort -unique [lmap line [lsearch -all -inline $plan "level *"] { lindex $line 1 }]]
    set cells [lsort -unique [lmap line [lsearch -all -inline $plan "word *"] { lindex $line 1 }]]
    report [expr {$checks eq {6.650000e-08} && $cells eq {6.670000e-08} && [llength [lsearch -all $plan "word *"]] == 32}] \
        "retention: reads checked at $checks s and all 32 words at $cells s"

    # wake: sleep_req falls the searched phase ahead of the clk edge at 25 ns, far enough ahead of
    # it that only the gate latch's setup decides, and no edge lies between the two
    clear_bench
    set end [bench_wake $netlist]
    set fall [change_at sleep_req 0 1.0]
    set edge [change_at clk 1 24.0]
    report [expr {[near $edge 25.0] && [near [expr {$fall - $edge}] $wake_request_ns] && $fall < $edge - 0.1 && $fall > $edge - 0.5}] \
        "wake: sleep_req falls at $fall, [format %.6f [expr {$fall - $edge}]] ns from the clk edge at $edge"
    report [expr {[llength [dict get $transitions sleep_req]] == 2}] "wake: sleep_req changes [dict get $transitions sleep_req]"

    # both port clocks rise the searched phase after the clk edge at 45 ns, near ready's rise about
    # 1.47 ns after that edge at ss; the first read is checked 9.5 ns after the edge that it is
    # taken at, two port cycles later
    set ready_edge [change_at clk 1 44.0]
    set sampling [change_at clka 1 44.0]
    report [expr {[near $ready_edge 45.0] && [near [expr {$sampling - $ready_edge}] $wake_port_ns] && $sampling > $ready_edge + 1.0 && $sampling < $ready_edge + 1.7}] \
        "wake: clka rises at $sampling, [format %.6f [expr {$sampling - $ready_edge}]] ns after the clk edge at $ready_edge"
    report [expr {[near [change_at clkb 1 44.0] $sampling] && [near [change_at clka 1 $sampling] [expr {$sampling + 10.0}]]}] \
        "wake: clkb rises with clka, and clka again 10 ns later"
    set first_read [expr {$sampling + 20.0}]
    set checks [lsort -unique [lmap line [lsearch -all -inline $plan "level *"] { lindex $line 1 }]]
    report [expr {[near $end [expr {$first_read + 10.0}]] && [llength $checks] == 1 && [near [expr {[lindex $checks 0] * 1e9}] [expr {$first_read + 9.5}] 1e-4]
        && [change_at clka 1 $first_read] eq ""}] "wake: the first read at $first_read ns is checked at $checks s and is the last edge before the end at $end ns"

    # the run must show that the phases landed, and the delay counts from the one sleep_req fall
    set required [lsearch -all -inline $plan "require *"]
    report [expr {[lindex $required 0] eq "require 3.450000e-08 v(xdut.retain) 1" && [llength $required] == 5}] "wake: landing checks [lindex $required 0] and [expr {[llength $required] - 1}] more"
    set synchronisers [lmap line [lrange $required 1 end] { list [format %.3f [expr {[lindex $line 1] * 1e9 - $sampling}]] [lindex $line 3] }]
    report [expr {$synchronisers eq {{9.500 0} {9.500 0} {19.500 1} {19.500 1}}}] "wake: each synchroniser low 9.5 ns and high 19.5 ns after the sampling edge: $synchronisers"
    set delay [lsearch -inline $plan "delay twake_ns *"]
    report [expr {[lindex $delay 2] eq "v(sleep_req)" && [lindex $delay 3] eq "fall" && [lindex $delay 4] < $fall * 1e-9 && [lindex $delay 4] > $fall * 1e-9 - 2e-9
        && [near [expr {[lindex $delay 5] * 1e9}] [expr {$first_read + 9.5}] 1e-4]}] "wake: twake_ns counts from [lindex $delay 4] to [lindex $delay 5] s"
} else {
    report 0 "$netlist is missing; run make first"
}

# a word preset twice would hold both nodes of a cell
clear_bench
preset 3 0x0f
report [catch {preset 3 0xf0}] "a word preset twice must fail"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
