#!/usr/bin/env tclsh
# Writes the stimulus of a transistor bench (FOLDER/BENCH.stim.spice) and the plan that
# scripts/measure.tcl holds its samples to (FOLDER/BENCH.plan).
# usage: gen_bench.tcl BENCH FOLDER

set input_pins {clka ena wea addra0 addra1 addra2 addra3 addra4 dina0 dina1 dina2 dina3 dina4 dina5 dina6 dina7
    clkb enb web addrb0 addrb1 addrb2 addrb3 addrb4 dinb0 dinb1 dinb2 dinb3 dinb4 dinb5 dinb6 dinb7 clk rst_n sleep_req}
set output_pins {douta0 douta1 douta2 douta3 douta4 douta5 douta6 douta7
    doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 ready}
set macro_pins {clka ena wea addra0 addra1 addra2 addra3 addra4 dina0 dina1 dina2 dina3 dina4 dina5 dina6 dina7
    douta0 douta1 douta2 douta3 douta4 douta5 douta6 douta7
    clkb enb web addrb0 addrb1 addrb2 addrb3 addrb4 dinb0 dinb1 dinb2 dinb3 dinb4 dinb5 dinb6 dinb7
    doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 clk rst_n sleep_req ready vdd vss}

set edge_ns 0.05      ;# source edge ahead of the kit driver
set setup_ns 2.0      ;# inputs change this long before their clock edge
set clock_high_ns 3.0
set period_ns 10.0    ;# sequencer clock, rising at 5 ns + k periods

# STATE
set transitions [dict create]
foreach pin $input_pins { dict set transitions $pin {} }
set plan {}
set saved {v(vdd) i(vdd)}
set initial {}
set guesses {}
set top tiadp10
set supply_ramp 0
set dout_preset {}
set sequencer_state {}
array set memory {}    ;# address -> list of values the word may hold
array set dout {}      ;# port -> dict of bit and the level its output latch holds
# The random row measures 16 cycles: one cycle's power scatters by 3% around the mean, so the
# mean of 16 lies within 1.5% of it at two sigma, well inside the row's margin. The toggle row runs the costliest pattern
# found: the flip pattern of seven words over its whole period of 14 cycles, with clkb 1.8 ns
# behind clka (the worst of the offsets that make power-toggle-cases runs). -flip 0 gives the
# pattern of two words, whose period is two cycles, and -offset 0 the clocks in phase.
set options [dict create name {} seed 47 cycles {} writer a offset {} flip {} pairing alternate reader_din 0 reads toggle traffic write_read per_cycle 0 split {}]
set default_cycles [dict create power 16 power_toggle 14]
set default_flip [dict create power_toggle 7]
set default_offset [dict create power_toggle 1.8]

proc fail {message} {
    puts stderr "gen_bench: $message"
    exit 1
}

# Times go out to the femtosecond, because past 100 ns four digits merge a 50 ps edge into one point.
proc ns {t} { return [format %.6fn $t] }
proc seconds {t} { return [format %.6e [expr {$t * 1e-9}]] }

proc save {vector} {
    global saved
    if {$vector ni $saved} { lappend saved $vector }
}

proc drive {pin t value} {
    global transitions
    if {![dict exists $transitions $pin]} { fail "no input pin $pin" }
    dict lappend transitions $pin [list $t $value]
}

proc drive_bus {prefix width t value} {
    for {set bit 0} {$bit < $width} {incr bit} {
        drive $prefix$bit $t [expr {($value >> $bit) & 1}]
    }
}

proc clock_pulse {pin t {high {}}} {
    global clock_high_ns
    if {$high eq ""} { set high $clock_high_ns }
    drive $pin $t 1
    drive $pin [expr {$t + $high}] 0
}

# CELLS
# Bit i of word w sits in pair i of row w/2, in that pair's cell w%2.
proc real_cell {address bit} {
    global top
    if {$top eq "tiadp10"} { return 1 }
    return [expr {$address / 2 == 15 || $bit == 7}]
}

# The benches simulate Magic's extraction of the drawn array, a flat netlist in which the
# schematic's net xr<row>b<bit>/xcell<c>/q is named xr<row>b<bit>_xcell<c>_q. signoff renames
# the probes written in a deck itself, but not those in the stimulus files written here.
proc array_net {row bit net} {
    return xdut.xarray.xr${row}b${bit}_$net
}

proc cell_nodes {address bit} {
    set row [expr {$address / 2}]
    set cell [expr {$address % 2}]
    return [list v([array_net $row $bit xcell${cell}_q]) v([array_net $row $bit xcell${cell}_qn])]
}

proc real_mask {address} {
    set mask 0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[real_cell $address $bit]} { set mask [expr {$mask | (1 << $bit)}] }
    }
    return $mask
}

# Preset by the operating point. Only the low node is held, so the latch settles at
# whatever rail the corner gives it. The high node gets a nodeset at vdd, which only guides
# the first Newton steps; without it the full array needs minutes of gmin stepping.
proc preset {address value} {
    global initial guesses memory
    if {[info exists memory($address)]} { fail "word $address is preset twice" }
    set memory($address) [list $value]
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![real_cell $address $bit]} { continue }
        lassign [cell_nodes $address $bit] q qn
        if {($value >> $bit) & 1} {
            lappend initial "$qn=0"
            lappend guesses "$q={vdd}"
        } else {
            lappend initial "$q=0"
            lappend guesses "$qn={vdd}"
        }
    }
}

# Sequencer state by the operating point: the flip-flop whose Q is the named state bit
# holds 1 and every other one 0. The nodes are the slave latch of the kit's dfrtp_1.
proc preset_sequencer {state_bit netlist} {
    global initial
    if {[catch {open $netlist r} channel]} { fail "cannot read $netlist" }
    set text [read $channel]
    close $channel
    set flops 0
    set found 0
    foreach line [split $text "\n"] {
        if {![string match x* $line] || ![string match *dfr* [lindex $line end]]} { continue }
        if {[lindex $line end] ne "sky130_fd_sc_hd__dfrtp_1"} { fail "sequencer flip-flop [lindex $line 0] is [lindex $line end], not dfrtp_1" }
        set instance [lindex $line 0]
        set q [lindex $line end-1]
        incr flops
        if {$q eq $state_bit} {
            incr found
            lappend initial "v(xdut.xseq.$instance.a_1283_21)=0"
        } else {
            lappend initial "v(xdut.xseq.$instance.a_1108_47)=0"
        }
    }
    if {$flops == 0 || $found != 1} { fail "no single sequencer flip-flop drives $state_bit in $netlist" }
}

# Each port's copy of ready at 1, as a clock edge in ACTIVE leaves it. The copy is the kit's
# dfrtp_1. Both latches are set, because the master follows ready while the clock is low.
proc preset_ready_sync {} {
    global initial
    foreach port {a b} {
        lappend initial "v(xdut.xport$port.xctrl.xready.a_543_47)=0"
        lappend initial "v(xdut.xport$port.xctrl.xready.a_1283_21)=0"
    }
}

# Output latch of a port preset to a value, so the first read moves every bit.
proc preset_dout {port value} {
    global initial dout_preset dout
    lappend dout_preset $port
    set dout($port) {}
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set dout($port) $bit [expr {($value >> $bit) & 1}]
        if {($value >> $bit) & 1} {
            lappend initial "v(xdut.xport$port.xctrl.qb$bit)=0"
        } else {
            lappend initial "v(xdut.xport$port.xctrl.ql$bit)=0"
        }
    }
}

# ACCESSES
# op is read, write or idle. A write is taken as done; expect_written checks it.
proc access {port t op {address 0} {data 0}} {
    global setup_ns memory
    set change [expr {$t - $setup_ns}]
    drive en$port $change [expr {$op ne "idle"}]
    drive we$port $change [expr {$op eq "write"}]
    drive_bus addr$port 5 $change $address
    drive_bus din$port 8 $change $data
    clock_pulse clk$port $t
    if {$op eq "write"} { set memory($address) [list $data] }
}

proc expect_read {port t address} {
    global memory plan dout
    set values $memory($address)
    if {[llength $values] != 1} { fail "word $address is not known at [ns $t]" }
    set value [lindex $values 0]
    set mask [real_mask $address]
    set dout($port) {}
    for {set bit 0} {$bit < 8} {incr bit} {
        if {!(($mask >> $bit) & 1)} { continue }
        save v(dout$port$bit)
        lappend plan "level [seconds $t] v(dout$port$bit) [expr {($value >> $bit) & 1}]"
        dict set dout($port) $bit [expr {($value >> $bit) & 1}]
    }
}

# the port's output holds its last read, as a level, across [from, to]; for the port's own writes
proc expect_hold {port from to} {
    global plan dout
    if {![info exists dout($port)] || [dict size $dout($port)] == 0} { fail "dout$port is not known at [ns $from]" }
    dict for {bit value} $dout($port) {
        save v(dout$port$bit)
        lappend plan "hold [seconds $from] [seconds $to] v(dout$port$bit) $value"
    }
}

proc expect_level {t node value} {
    global plan
    save $node
    lappend plan "level [seconds $t] $node $value"
}

# every real cell of the listed words, or of all words
proc expect_cells {t {addresses {}}} {
    global memory plan
    if {[llength $addresses] == 0} { set addresses [lsort -integer [array names memory]] }
    foreach address $addresses {
        set values $memory($address)
        set mask [real_mask $address]
        if {$mask == 0xff} {
            set pairs {}
            for {set bit 0} {$bit < 8} {incr bit} {
                set nodes [cell_nodes $address $bit]
                foreach node $nodes { save $node }
                lappend pairs $nodes
            }
            lappend plan "word [seconds $t] [list $values] $pairs"
            continue
        }
        if {[llength $values] != 1} { fail "word $address is not known at [ns $t]" }
        for {set bit 0} {$bit < 8} {incr bit} {
            if {!(($mask >> $bit) & 1)} { continue }
            lassign [cell_nodes $address $bit] q qn
            save $q
            save $qn
            lappend plan "cell [seconds $t] $q $qn [expr {([lindex $values 0] >> $bit) & 1}]"
        }
    }
}

proc sequencer_clock {from to} {
    global period_ns
    for {set t 5.0} {$t < $to} {set t [expr {$t + $period_ns}]} {
        if {$t >= $from && $t + $period_ns / 2 + 0.1 < $to} { clock_pulse clk $t [expr {$period_ns / 2}] }
    }
}

# Supply ramp with rst_n low, reset released before the edge at 15 ns. WAKE follows at
# 15 ns and ACTIVE at 25 ns, so a port clock edge at 30 ns samples ready high.
proc reset_start {ramp} {
    global supply_ramp
    set supply_ramp $ramp
    drive rst_n 0 0
    drive rst_n 12.0 1
    drive sleep_req 0 0
    return 30.0
}

proc random_byte {} { return [expr {int(rand() * 256)}] }

# BENCHES
proc bench_pattern {} {
    global top
    set top tiadp10
    expr {srand(11)}
    set cycle 6.0
    set ready_edge [reset_start 5.0]
    for {set address 0} {$address < 32} {incr address} { set ::memory($address) {0 255} }

    # idle cycles from the end of reset, as a master's clock runs; the port takes accesses from
    # the edge after the one that samples ready high
    for {set t 12.0} {$t <= $ready_edge} {set t [expr {$t + $cycle}]} {
        access a $t idle
        access b $t idle
    }
    set start [expr {$ready_edge + $cycle}]
    for {set step 0} {$step < 16} {incr step} {
        set t [expr {$start + $step * $cycle}]
        access a $t write $step [random_byte]
        access b $t write [expr {16 + $step}] [random_byte]
    }
    for {set step 0} {$step < 16} {incr step} {
        set t [expr {$start + (16 + $step) * $cycle}]
        access a $t read [expr {16 + $step}]
        access b $t read $step
        expect_read a [expr {$t + $cycle - 0.3}] [expr {16 + $step}]
        expect_read b [expr {$t + $cycle - 0.3}] $step
    }
    set end [expr {$start + 32 * $cycle}]
    sequencer_clock 0 $end
    return $end
}

# RETENTION AND WAKE
# Both runs start in RETAIN on the settled rail, with every clock at 100 MHz and both ports
# reading at each edge, port A word 31 and port B word 0. Port A's output latch holds the
# complement of word 31, so the first read moves every bit.
proc retention_start {netlist} {
    global top
    set top tiadp10
    expr {srand(31)}
    for {set address 0} {$address < 32} {incr address} { preset $address [random_byte] }
    preset_sequencer retain $netlist
    set first_a [lindex $::memory(31) 0]
    preset_dout a [expr {$first_a ^ 0xff}]
    drive rst_n 0 1
    drive sleep_req 0 1

    # the read's inputs from the start, so none moves inside the current's window
    foreach {port address} {a 31 b 0} {
        drive en$port 0 1
        drive_bus addr$port 5 0 $address
    }
    return $first_a
}

proc retention_reads {phase end} {
    for {set t [expr {5.0 + $phase}]} {$t < $end} {set t [expr {$t + 10.0}]} {
        access a $t read 31
        access b $t read 0
    }
}

# sleep_req falls just after the edge at 25 ns, so the current is taken over two whole clk cycles
# in RETAIN. WAKE follows at 35 ns and ACTIVE at 45 ns. The port clocks run 2 ns behind clk, so
# their edge at 47 ns samples ready high at every corner and the read at 57 ns is the first one
# taken. Every cell and both ports' first reads are checked at the end.
proc bench_retention {netlist} {
    global plan
    retention_start $netlist
    drive sleep_req 25.2 0
    set end 67.0
    retention_reads 2.0 $end
    foreach port {a b} { lappend plan "require [seconds 56.5] v(xdut.xport$port.xctrl.ready_sync) 1" }
    expect_read a 66.5 31
    expect_read b 66.5 0
    expect_cells 66.7
    sequencer_clock 0 $end

    save v(xdut.vdda)
    save v(xdut.xporta.xctrl.ready_sync)
    save v(xdut.xportb.xctrl.ready_sync)
    lappend plan "value vdda_retain_v v(xdut.vdda) [seconds 1.0]"
    lappend plan "current iddq_ua i(vdd) [seconds 5.0] [seconds 25.0]"
    # the wake that the data go through, for probing
    save v(sleep_req)
    save v(ready)
    return $end
}

# Wake-up at its worst phases, found at ss, 1.62 V, -40 C by make wake-phases (note on wake-up at
# its worst phase), as source times against the source of a sequencer clk edge. sleep_req falls
# 10 ps after the balance point of the sequencer's gate latch, the earliest fall that the edge at
# 25 ns still misses, so WAKE follows at 35 ns and ACTIVE at 45 ns. Both port clocks rise 10 ps
# ahead of the synchronisers' balance point against ready's rise after 45 ns, the latest edge that
# still reads ready low, so the next edge samples it and the first read is taken two port cycles
# after the rise. Each 10 ps guard keeps its latch from hanging at the balance point, where the
# sequencer's gated clock came up to 4.4 ns late. This run's 200 ps maximum step puts ready later
# than the searches' 10 ps step does, so its edge after 45 ns reads ready low with room to spare.
set wake_request_ns -0.292443
set wake_port_ns 1.239605

proc bench_wake {netlist} {
    global plan wake_request_ns wake_port_ns
    set first_a [retention_start $netlist]
    set request [expr {25.0 + $wake_request_ns}]
    drive sleep_req $request 0
    set end [expr {75.0 + $wake_port_ns}]
    retention_reads $wake_port_ns $end

    # phases landed: the edge at 25 ns missed the request, and each port read ready low at its
    # edge after 45 ns and high at the edge after that
    set sampling [expr {45.0 + $wake_port_ns}]
    foreach {t node value} [list 34.5 v(xdut.retain) 1 \
        [expr {$sampling + 9.5}] v(xdut.xporta.xctrl.ready_sync) 0 [expr {$sampling + 9.5}] v(xdut.xportb.xctrl.ready_sync) 0 \
        [expr {$sampling + 19.5}] v(xdut.xporta.xctrl.ready_sync) 1 [expr {$sampling + 19.5}] v(xdut.xportb.xctrl.ready_sync) 1] {
        save $node
        lappend plan "require [seconds $t] $node $value"
    }

    set check [expr {$end - 0.5}]
    expect_read a $check 31
    expect_read b $check 0
    sequencer_clock 0 $end

    save v(xdut.vdda)
    save v(sleep_req)
    save v(ready)
    set pairs {}
    for {set bit 0} {$bit < 8} {incr bit} { lappend pairs [list v(douta$bit) [expr {($first_a >> $bit) & 1}]] }
    lappend plan "value vdda_retain_v v(xdut.vdda) [seconds 1.0]"
    lappend plan "delay twake_ns v(sleep_req) fall [seconds [expr {$request - 1.0}]] [seconds $check] $pairs"
    return $end
}

# Port A writes random words while port B reads random words, from data preset by the
# operating point and the sequencer in ACTIVE. One cycle settles and the rest are measured.
proc bench_power {netlist seed cycles} {
    global top
    set top tiadp10
    expr {srand($seed)}
    for {set address 0} {$address < 32} {incr address} { preset $address [random_byte] }
    preset_sequencer ready $netlist
    preset_ready_sync
    drive rst_n 0 1
    drive sleep_req 0 0

    # The last access starts at the end of the window and is not checked. Each measured cycle
    # holds the input change of the next access, so the window needs it.
    set first 5.0
    set count [expr {$cycles + 2}]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set t [expr {$first + 10.0 * $cycle}]
        set write_address [expr {int(rand() * 32)}]
        set read_address [expr {int(rand() * 32)}]
        if {$read_address == $write_address} { set read_address [expr {($read_address + 1) % 32}] }
        access b $t read $read_address
        if {$cycle < $count - 1} { expect_read b [expr {$t + 9.5}] $read_address }
        access a $t write $write_address [random_byte]
    }
    return [power_window [expr {$first + 10.0}] $cycles 0.0]
}

# Every address, din and dout bit toggles each cycle on both ports, and each port's Y line
# switches on every access. The writer alternates between words 0 and 31 and the reader
# between words 2 and 29, in rows that neither port shares. With flip set to 3 or 7, the writer
# cycles through that many words instead, so din still toggles every cycle and each write flips
# every cell of its word. The words of an odd period are written with alternating data, at the
# cost of some address-bit toggles (10 in 3 cycles, 30 in 7, against 5 a cycle).
#
# pairing sets which word of its pair each port selects, and so which Y lines switch together.
# ay1 and by0 are neighbouring tracks (87 fF), so the pairing and the clock offset decide how
# often that coupling is charged.
#   alternate  the second port moves to the other word of its pair on every access
#   same       the second port follows the writer onto the same word of its pair
#   opposite   the second port takes the other word of the pair from the writer
#   a_odd      port A stays on odd words and port B on even ones (ay1 and by0 every cycle)
#   a_even     port A stays on even words and port B on odd ones
#   shared     the second port takes the writer's own word of that cycle
# The reader picks from four words in rows 1 and 14 by the word of the pair and by the cycle,
# so its address still toggles in four or five bits. With reads set to toggle, words 2 and 3
# hold one value and words 28 and 29 its complement, so dout toggles in every bit; with hold,
# all four hold the same value. With reader_din set, the reader's din toggles in every bit
# as well, which reaches its data registers, clocked only by writes.
#
# traffic sets what the two ports do. write_read is the pattern above. In write_write the
# second port writes too, on the writer's address with bit 2 inverted where both ports take
# the same word of their pairs and with bits 0 and 3 inverted where they take different ones,
# so the ports never share a word. In read_read the writer's port reads its two words instead,
# which hold complementary values as the reader's do. A shared word is read only outside the
# overlap of the two accesses (1.1 ns at ss), so the read starts 1.5 to 8.5 ns after the write.
proc bench_power_toggle {netlist writer offset cycles {flip 0} {pairing alternate} {reader_din 0} {reads toggle} {traffic write_read}} {
    global top
    set top tiadp10
    if {$writer ni {a b}} { fail "no port $writer" }
    if {$reads ni {toggle hold}} { fail "reads must toggle or hold, not $reads" }
    if {$reader_din ni {0 1}} { fail "reader_din must be 0 or 1, not $reader_din" }
    switch -- $traffic {
        write_read  { set operations {write read} }
        write_write { set operations {write write} }
        read_read   { set operations {read read} }
        default     { fail "no traffic $traffic" }
    }
    set second [expr {$writer eq "a" ? "b" : "a"}]
    set ports [list $writer $second]
    if {$traffic eq "read_read" && $flip != 0} { fail "reads flip no cell, so read_read takes the two-word pattern (flip 0), not $flip" }
    if {$traffic eq "write_write" && ($reader_din || $reads ne "toggle")} { fail "with both ports writing, reader_din and reads have no port to act on" }
    if {$pairing eq "shared" && $traffic eq "write_write"} { fail "both ports writing one word is a collision" }
    if {$pairing eq "shared" && $traffic eq "write_read"} {
        if {$offset < 1.5 || $offset > 8.5} { fail "a read of the word just written must start 1.5 to 8.5 ns after the write, not $offset" }
        if {$reads ne "toggle"} { fail "a read of the word just written takes its data, which toggles" }
    }

    # WRITER WORDS
    # Rows 0, 15, 8, 7, 12, 3 and 13 toggle every row bit they can around an odd cycle.
    set writer_words {
        any  {0 {0 31} 3 {0 31 6} 7 {0 31 16 15 24 7 26}}
        odd  {0 {1 31} 3 {1 31 7} 7 {1 31 17 15 25 7 27}}
        even {0 {0 30} 3 {0 30 6} 7 {0 30 16 14 24 6 26}}
    }
    switch -- $pairing {
        alternate - same - opposite - shared { set kind any }
        a_odd  { set kind [expr {$writer eq "a" ? "odd" : "even"}] }
        a_even { set kind [expr {$writer eq "a" ? "even" : "odd"}] }
        default { fail "no word pairing $pairing" }
    }
    if {![dict exists $writer_words $kind $flip]} { fail "no flip pattern of period $flip" }
    set words [dict get $writer_words $kind $flip]
    set period [expr {$flip ? 2 * $flip : 2}]
    if {$cycles % $period} { fail "the toggle pattern is measured over whole periods of $period cycles, not $cycles" }

    # SECOND PORT WORDS
    # reads keyed by the word of the pair and the cycle's parity
    set reader_words [dict create {0 0} 2 {1 1} 29 {1 0} 3 {0 1} 28]
    set plan_words {}
    for {set cycle 0} {$cycle < $period} {incr cycle} {
        set first_address [lindex $words [expr {$cycle % [llength $words]}]]
        set first_word [expr {$first_address % 2}]
        switch -- $pairing {
            alternate     { set word [expr {$cycle % 2}] }
            same - shared { set word $first_word }
            opposite      { set word [expr {1 - $first_word}] }
            a_odd         { set word [expr {$second eq "b" ? 0 : 1}] }
            a_even        { set word [expr {$second eq "b" ? 1 : 0}] }
        }
        if {$pairing eq "shared"} {
            set second_address $first_address
        } elseif {$traffic eq "write_write"} {
            set second_address [expr {$first_address ^ ($word == $first_word ? 4 : 9)}]
        } else {
            set second_address [dict get $reader_words [list $word [expr {$cycle % 2}]]]
        }
        if {$pairing ne "shared" && $second_address in $words} { fail "port $second takes word $second_address, which port $writer takes" }
        lappend plan_words [list $first_address $second_address]
    }

    # PRESETS
    # Each written word starts with the complement of its first write, so the two-word pattern
    # writes what its words hold after the settling cycles and an odd period flips every cell.
    # A read word in rows 0 to 7 holds read_data and one in rows 8 to 15 its complement.
    expr {srand(53)}
    set data 0x55
    set read_data 0xa5
    set fixed [dict create]
    for {set cycle 0} {$cycle < $period} {incr cycle} {
        set value [expr {$cycle % 2 ? $data ^ 0xff : $data}]
        foreach address [lindex $plan_words $cycle] operation $operations {
            if {[dict exists $fixed $address]} { continue }
            if {$operation eq "write"} {
                dict set fixed $address [expr {$value ^ 0xff}]
            } elseif {$reads eq "toggle" && $address >= 16} {
                dict set fixed $address [expr {$read_data ^ 0xff}]
            } else {
                dict set fixed $address $read_data
            }
        }
    }
    for {set address 0} {$address < 32} {incr address} {
        if {[dict exists $fixed $address]} {
            preset $address [dict get $fixed $address]
        } else {
            preset $address [random_byte]
        }
    }
    # Each reading port's output latch holds the complement of its first read, and each writing
    # port's holds 0x00, which its own writes must leave alone.
    foreach port $ports address [lindex $plan_words 0] operation $operations {
        if {$operation ne "read"} {
            preset_dout $port 0x00
            continue
        }
        set first_read [expr {$pairing eq "shared" && $traffic eq "write_read" ? $data : [dict get $fixed $address]}]
        preset_dout $port [expr {$first_read ^ 0xff}]
    }
    preset_sequencer ready $netlist
    preset_ready_sync
    drive rst_n 0 1
    drive sleep_req 0 0

    # Two cycles settle, so the measured window holds whole periods of the pattern. One more
    # access on each port follows the window, so that the window holds the same part of every
    # period of both ports whatever the clock offset. Every cell is checked before the last
    # accesses start, and each writing port's dout through the window.
    set first 5.0
    set count [expr {$cycles + 3}]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set t [expr {$first + 10.0 * $cycle}]
        set value [expr {$cycle % 2 ? $data ^ 0xff : $data}]
        set starts [list $t [expr {$t + $offset}]]
        if {$cycle == $count - 1} { expect_cells [expr {$t + min($offset, 0.0) - 0.2}] }
        foreach port $ports start $starts address [lindex $plan_words [expr {$cycle % $period}]] operation $operations {
            set din [expr {$operation eq "write" || $reader_din ? $value : 0}]
            access $port $start $operation $address $din
        }
        # checked 0.5 ns before the port's next edge, so that its next read cannot have
        # reached dout whatever the offset
        if {$cycle == $count - 1} { continue }
        foreach port $ports start $starts address [lindex $plan_words [expr {$cycle % $period}]] operation $operations {
            if {$operation eq "read"} { expect_read $port [expr {$start + 9.5}] $address }
        }
    }
    foreach port $ports operation $operations {
        if {$operation eq "write"} { expect_hold $port [expr {$first + 20.0}] [expr {$first + 20.0 + 10.0 * $cycles}] }
    }
    return [power_window [expr {$first + 20.0}] $cycles [expr {max($offset, 0.0)}]]
}

# The power of the measured cycles, from one clock edge to the edge after the last, with the
# sequencer clock running. The run goes on until the clock pulses after the window have ended,
# lag being the latest port's delay behind the window's edges. With per_cycle set, each cycle's power and the running mean are
# printed as well; with a list of branches, the power of each branch over the whole window.
proc power_window {from cycles lag} {
    global plan options clock_high_ns
    set to [expr {$from + 10.0 * $cycles}]
    set end [expr {$to + $lag + $clock_high_ns + 1.0}]
    sequencer_clock 0 $end
    lappend plan "power power_mw v(vdd) i(vdd) [seconds $from] [seconds $to]"
    if {[dict get $options per_cycle]} {
        for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
            set start [expr {$from + 10.0 * ($cycle - 1)}]
            set stop [expr {$from + 10.0 * $cycle}]
            lappend plan "power cycle${cycle}_mw v(vdd) i(vdd) [seconds $start] [seconds $stop]"
            lappend plan "power mean${cycle}_mw v(vdd) i(vdd) [seconds $from] [seconds $stop]"
        }
    }
    set probes [dict get $options split]
    if {$probes ne ""} {
        global top
        set top tiadp10_split
        if {[catch {open $probes r} channel]} { fail "cannot read $probes" }
        set lines [split [read $channel] \n]
        close $channel
        set branches 0
        foreach line $lines {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
            if {[llength $line] != 2} { fail "$probes: '$line' is not a label and a vector" }
            lassign $line label vector
            save $vector
            lappend plan "power split.${label}_mw v(vdd) $vector [seconds $from] [seconds $to]"
            incr branches
        }
        if {$branches == 0} { fail "$probes lists no branch" }
    }
    return $end
}

# Sequencer in ACTIVE and both ports idle by the operating point, for benches whose subject
# is not reset. The go flip-flop of each port is the kit's dfrtp_2, with dfrtp_1's nodes.
proc active_start {netlist} {
    global initial
    preset_sequencer ready $netlist
    preset_ready_sync
    foreach port {a b} { lappend initial "v(xdut.xport$port.xctrl.xgo.a_1108_47)=0" }
    drive rst_n 0 1
    drive sleep_req 0 0
    return 5.0
}

# opposite data in the two words of every row, row 15 holding 0x00 and 0xff
proc opposite_rows {} {
    for {set row 0} {$row < 15} {incr row} {
        set value [expr {rand() < 0.5 ? 0x00 : 0xff}]
        preset [expr {2 * $row}] $value
        preset [expr {2 * $row + 1}] [expr {$value ^ 0xff}]
    }
    preset 30 0x00
    preset 31 0xff
}

# Internal nodes of every real pair at the level that pulls the cells of one word hardest,
# on both ports: 0 V against a stored 1 and vdd against a stored 0. This stands for the end
# of a long dwell on the other word, with the floating nodes leaked up from the bit-lines.
proc preset_internal_against {word} {
    global initial memory
    for {set row 0} {$row < 16} {incr row} {
        set address [expr {2 * $row + $word}]
        set value [lindex $memory($address) 0]
        for {set bit 0} {$bit < 8} {incr bit} {
            if {![real_cell $address $bit]} { continue }
            set high [expr {($value >> $bit) & 1}]
            foreach true {ta tb} complement {ca cb} {
                lappend initial "v([array_net $row $bit $true])=[expr {$high ? 0 : {{vdd}}}]"
                lappend initial "v([array_net $row $bit $complement])=[expr {$high ? {{vdd}} : 0}]"
            }
        }
    }
}

# A writes one word of row 15 while B reads the other, then the roles swap, then both read
# back. A's write of 0x00 beside B's read of 0xff is the coupling worst case. The writing
# port's dout must hold its last read through each write.
proc bench_same_row {netlist} {
    global top
    set top tiadp10_crit
    expr {srand(23)}
    set cycle 10.0
    opposite_rows
    set t [active_start $netlist]
    preset_dout a 0x00
    preset_dout b 0x00
    foreach {writer address data reader other} {
        a 30 0x00 b 31
        a 30 0xc3 b 31
        b 31 0x3c a 30
        b 31 0xff a 30
    } {
        access $writer $t write $address $data
        expect_hold $writer $t [expr {$t + $cycle}]
        access $reader $t read $other
        expect_read $reader [expr {$t + $cycle - 0.3}] $other
        set t [expr {$t + $cycle}]
    }
    access a $t read 31
    access b $t read 30
    expect_read a [expr {$t + $cycle - 0.3}] 31
    expect_read b [expr {$t + $cycle - 0.3}] 30
    set t [expr {$t + $cycle}]
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# clkb against clka with A writing beside B's read, across word-line rise, sense, fall and Y switch
proc bench_offset {netlist} {
    global top
    set top tiadp10_crit
    expr {srand(29)}
    set cycle 10.0
    opposite_rows
    set t [expr {[active_start $netlist] + 2.0}]
    foreach {offset data} {-2.0 0x00 -1.0 0xff 1.0 0x00 2.0 0x00} {
        access a $t write 30 $data
        access b [expr {$t + $offset}] read 31
        expect_read b [expr {$t + $cycle - 0.3}] 31
        set t [expr {$t + $cycle}]
    }
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# Both ports switch onto word 1 of every row on one edge, from internal nodes at their worst
# level, then B's Y line switches onto word 1 while A reads word 31.
proc bench_disturb {netlist} {
    global top
    set top tiadp10_crit
    expr {srand(37)}
    set cycle 10.0
    opposite_rows
    preset_internal_against 1
    set t [active_start $netlist]
    access a $t read 1
    access b $t read 3
    expect_read a [expr {$t + $cycle - 0.3}] 1
    expect_read b [expr {$t + $cycle - 0.3}] 3
    set t [expr {$t + $cycle}]
    expect_cells [expr {$t - 0.3}]

    access b $t read 28
    expect_read b [expr {$t + $cycle - 0.3}] 28
    set t [expr {$t + $cycle}]
    access a $t read 31
    access b [expr {$t + 1.0}] read 29
    expect_read a [expr {$t + $cycle - 0.3}] 31
    expect_read b [expr {$t + $cycle - 0.3}] 29
    set t [expr {$t + $cycle}]
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# A second clka edge while the word line of a write is high, carrying row 7 and a0 = 1.
# The port must ignore it, so every other cell keeps its value.
proc bench_second_edge {netlist} {
    global top
    set top tiadp10_crit
    expr {srand(41)}
    set cycle 10.0
    opposite_rows
    set t [expr {[active_start $netlist] + 2.0}]
    set value [expr {[lindex $::memory(6) 0] ^ 0xff}]
    access a $t write 6 $value
    drive clka [expr {$t + 0.6}] 0
    drive_bus addra 5 [expr {$t + 0.9}] 15
    drive_bus dina 8 [expr {$t + 0.9}] [expr {$value ^ 0xff}]
    clock_pulse clka [expr {$t + 1.4}] 1.0
    set t [expr {$t + $cycle}]
    access a $t read 6
    expect_read a [expr {$t + $cycle - 0.3}] 6
    set t [expr {$t + $cycle}]
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# Same word on both ports: the write completes and the overlapping read is undefined and not
# checked; two reads of one word are both checked.
proc bench_collision {netlist} {
    global top
    set top tiadp10_crit
    expr {srand(43)}
    set cycle 10.0
    opposite_rows
    set t [expr {[active_start $netlist] + 2.0}]
    foreach {writer reader offset data} {
        a b  0.0 0x3c
        a b -0.7 0xc3
        b a  0.7 0x3c
        b a  0.0 0xc3
        a b  0.7 0x3c
        b a -0.7 0xc3
    } {
        access $writer $t write 30 $data
        access $reader [expr {$t + $offset}] read 30
        set t [expr {$t + $cycle}]
        expect_cells [expr {$t - 0.3}] 30
    }
    foreach {offset address} {0.0 30 0.7 31 -0.7 30} {
        access a $t read $address
        access b [expr {$t + $offset}] read $address
        expect_read a [expr {$t + $cycle - 0.3}] $address
        expect_read b [expr {$t + $cycle - 0.3}] $address
        set t [expr {$t + $cycle}]
    }
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# Read clock-to-Q and write time on the farthest word, every bit moving, with one
# definition at every corner (see the delay line of scripts/measure.tcl).
proc bench_access {netlist} {
    global top plan
    set top tiadp10_crit
    set cycle 10.0
    preset 30 0x5a
    preset 31 0xa5
    set t [active_start $netlist]

    access a $t write 31 0x5a
    set pairs {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lassign [cell_nodes 31 $bit] q qn
        save $q
        save $qn
        set value [expr {(0x5a >> $bit) & 1}]
        lappend pairs [list $q $value] [list $qn [expr {1 - $value}]]
    }
    save v(clka)
    lappend plan "delay twrite_ns v(clka) rise [seconds [expr {$t - 1.0}]] [seconds [expr {$t + $cycle - 0.5}]] $pairs"
    set t [expr {$t + $cycle}]
    access a $t write 30 0xa5
    set t [expr {$t + $cycle}]
    access a $t read 31
    expect_read a [expr {$t + $cycle - 0.3}] 31
    set t [expr {$t + $cycle}]

    access a $t read 30
    expect_read a [expr {$t + $cycle - 0.3}] 30
    set pairs {}
    for {set bit 0} {$bit < 8} {incr bit} { lappend pairs [list v(douta$bit) [expr {(0xa5 >> $bit) & 1}]] }
    lappend plan "delay tcq_ns v(clka) rise [seconds [expr {$t - 1.0}]] [seconds [expr {$t + $cycle - 0.5}]] $pairs"
    set t [expr {$t + $cycle}]
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# The model bench's transistor reference: the read of the access bench alone. Word 31 is read
# first, as in the access bench, so the read of word 30 finds the internal nodes and bit-lines
# that a read of the other word leaves, and the output latch moves on every bit. Port B's dout
# must hold and both words' cells must keep their data.
proc bench_model_ref {netlist} {
    global top plan
    set top tiadp10_crit
    set cycle 10.0
    preset 30 0xa5
    preset 31 0x5a
    set t [active_start $netlist]
    preset_dout b 0x00
    set start $t
    access a $t read 31
    expect_read a [expr {$t + $cycle - 0.3}] 31
    set t [expr {$t + $cycle}]
    access a $t read 30
    expect_read a [expr {$t + $cycle - 0.3}] 30
    set pairs {}
    for {set bit 0} {$bit < 8} {incr bit} { lappend pairs [list v(douta$bit) [expr {(0xa5 >> $bit) & 1}]] }
    save v(clka)
    lappend plan "delay tcq_ns v(clka) rise [seconds [expr {$t - 1.0}]] [seconds [expr {$t + $cycle - 0.5}]] $pairs"
    set t [expr {$t + $cycle}]
    expect_hold b $start [expr {$t - 0.3}]
    expect_cells [expr {$t - 0.3}]
    sequencer_clock 0 $t
    return $t
}

# Standby supply current of the whole macro in ACTIVE with every clock stopped: random data
# preset, sequencer and ports as an edge in ACTIVE leaves them, inputs held. The mean is taken
# from 10 to 30 ns, once the preset nodes have settled; both douts are held as levels and every
# cell is checked at the end.
proc bench_leakage {netlist} {
    global top plan
    set top tiadp10
    expr {srand(31)}
    for {set address 0} {$address < 32} {incr address} { preset $address [random_byte] }
    active_start $netlist
    preset_dout a 0x96
    preset_dout b 0x69
    lappend plan "current iddq_ua i(vdd) [seconds 10.0] [seconds 30.0]"
    expect_hold a 1.0 29.5
    expect_hold b 1.0 29.5
    expect_cells 29.5
    return 30.0
}

# Writes at sleep entry. Both port clocks run throughout, as a master's would, at 10.2 and 9.8 ns
# against the sequencer's 10 ns, so their phase drifts by 0.4 ns from one trial to the next. A
# port takes a write only if ready was high at its clock edge before, so in each trial that
# edge falls near the ready fall, -0.5 to 0.7 ns from the sequencer edge for A and 1.0 to
# -0.2 ns for B, and the write comes one cycle later. Each trial raises sleep_req for one edge
# and drops it in DRAIN, so the next edge returns to ACTIVE.
proc bench_sleep_entry {netlist} {
    global top clock_high_ns
    set top tiadp10_crit
    preset 30 0x00
    preset 31 0xff
    for {set row 0} {$row < 15} {incr row} {
        preset [expr {2 * $row}] 0x00
        preset [expr {2 * $row + 1}] 0xff
    }
    set first [expr {[active_start $netlist] + 10.0}]
    set trials 4
    # the run must hold the edge at 10 ns after the last trial, which returns to ACTIVE
    set end [expr {$first + 20.0 * ($trials - 1) + 17.0}]

    # rising edges of each port clock; edge 2k samples ready in trial k and edge 2k + 1 writes
    set writes [dict create]
    foreach {port period phase} {a 10.2 -0.5 b 9.8 1.0} {
        set rise [expr {$first + $phase}]
        set count 0
        while {$rise - $period >= 1.0} {
            set rise [expr {$rise - $period}]
            incr count -1
        }
        while {$rise + $clock_high_ns + 0.1 < $end} {
            if {$count > 0 && $count % 2 == 1 && $count < 2 * $trials} {
                dict set writes $port [expr {($count - 1) / 2}] $rise
            } else {
                access $port $rise idle
            }
            set rise [expr {$rise + $period}]
            incr count
        }
    }

    foreach port {a b} {
        save v(clk$port)
        save v(xdut.xport$port.xctrl.ready_sync)
        save v(xdut.xport$port.xctrl.gclk)
    }
    foreach data {0x0f 0xf0 0x3c 0xc3} trial {0 1 2 3} {
        set edge [expr {$first + 20.0 * $trial}]
        drive sleep_req [expr {$edge - 5.0}] 1
        drive sleep_req [expr {$edge + 2.0}] 0
        set old30 $::memory(30)
        set old31 $::memory(31)
        access a [dict get $writes a $trial] write 30 $data
        access b [dict get $writes b $trial] write 31 [expr {$data ^ 0xff}]
        set ::memory(30) [lsort -unique [concat $old30 $::memory(30)]]
        set ::memory(31) [lsort -unique [concat $old31 $::memory(31)]]
        expect_level [expr {$edge + 5.0}] v(ready) 0
        expect_level [expr {$edge + 15.0}] v(ready) 1
        expect_level [expr {$edge + 15.0}] v(xdut.retain) 0
        expect_cells [expr {$edge + 17.0}]
    }
    sequencer_clock 0 $end
    return $end
}

# OUTPUT
proc pwl {pin end} {
    global transitions edge_ns
    set points [list 0 {{vdd}}]
    set level 0
    set t_last 0.0
    foreach change [lsort -real -index 0 [dict get $transitions $pin]] {
        lassign $change t value
        if {$value == $level} { continue }
        if {$t == 0} {
            set points [list 0 [expr {$value ? 0 : {{vdd}}}]]
        } else {
            if {$t < $t_last} { fail "$pin changes twice within an edge at [ns $t]" }
            lappend points [ns $t] [expr {$level ? 0 : {{vdd}}}]
            lappend points [ns [expr {$t + $edge_ns}]] [expr {$value ? 0 : {{vdd}}}]
            set t_last [expr {$t + $edge_ns}]
        }
        set level $value
    }
    if {$t_last > $end} { fail "$pin changes after the end of the run" }
    set previous -1.0
    foreach {t value} $points {
        set t [string trimright $t n]
        if {$t <= $previous} { fail "$pin has a PWL time $t ns that does not increase" }
        set previous $t
    }
    return $points
}

# STACK NODES
# A node between two series devices that are both off floats on leakage. The NAND stacks of
# the write drivers' pull-ups, 16 such nodes, sent the operating point at tt into minutes of
# gmin stepping, and a guess at vss takes it to plain Newton. The same guess on every stack
# node of the decoders and write drivers sent ss into gmin stepping instead, because some of
# them sit a threshold below an upper device that is on, so only the nodes named get one.
# A node counts when it is no port and only sources and drains of devices of one type touch
# it, at least two of them.
proc read_subckts {folder} {
    set subckts [dict create]
    foreach path [lsort [glob -directory $folder *.spice]] {
        set channel [open $path r]
        set lines {}
        foreach line [split [read $channel] \n] {
            if {[string match +* $line] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $channel
        set name {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
            if {[llength $words] == 0} { continue }
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                dict set subckts $name [dict create ports [lrange $words 2 end] devices {} instances {}]
            } elseif {$first eq ".ends"} {
                set name {}
            } elseif {$name ne "" && [string match x* $first]} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} { lappend nodes $word }
                }
                set model [lindex $nodes end]
                if {[regexp {^sky130_fd_pr__([np])fet} $model -> type]} {
                    dict with subckts $name { lappend devices [list {*}[lrange $nodes 0 3] $type] }
                } else {
                    dict with subckts $name { lappend instances [list [lindex $words 0] $model] }
                }
            }
        }
    }
    return $subckts
}

proc stack_nodes {subckts name} {
    set ports [dict get $subckts $name ports]
    set uses [dict create]
    foreach device [dict get $subckts $name devices] {
        lassign $device drain gate source body type
        dict lappend uses $drain "channel $type"
        dict lappend uses $source "channel $type"
        dict lappend uses $gate "gate $type"
    }
    set found {}
    dict for {node use} $uses {
        if {$node in $ports || $node in {vdd vss vdda}} { continue }
        if {[llength $use] >= 2 && [llength [lsort -unique $use]] == 1 && [string match channel* [lindex $use 0]]} {
            lappend found [list $node [lindex $use 0 1]]
        }
    }
    return $found
}

proc stack_guesses {subckts name path patterns} {
    set guesses {}
    foreach found [stack_nodes $subckts $name] {
        lassign $found node type
        foreach pattern $patterns {
            if {[string match $pattern $name.$node]} {
                lappend guesses "v($path.$node)=[expr {$type eq {n} ? 0 : {{vdd}}}]"
                break
            }
        }
    }
    foreach instance [dict get $subckts $name instances] {
        lassign $instance instance_name model
        if {[dict exists $subckts $model]} {
            lappend guesses {*}[stack_guesses $subckts $model $path.$instance_name $patterns]
        }
    }
    return $guesses
}

# One resistor a preset node, to vss for 0 and to vdd for {vdd}, which opens at 1 ps
proc preset_resistors {presets} {
    set lines ""
    set index 0
    foreach preset $presets {
        if {![regexp {^v\(([^()]+)\)=(.+)$} $preset -> node level]} { fail "unreadable preset $preset" }
        switch -- $level {
            0 { set rail vss }
            "{vdd}" { set rail vdd }
            default { fail "preset $preset is neither 0 nor {vdd}" }
        }
        incr index
        append lines "rpreset$index $node $rail r='time < 1e-12 ? 10 : 1e15'\n"
    }
    return $lines
}

proc write_stimulus {path bench end} {
    global input_pins output_pins macro_pins top initial guesses saved supply_ramp dout_preset

    # An output latch that the operating point leaves free settles at its metastable point
    # (0.78 V on both nodes at fs, -40 C), which costs minutes of gmin stepping and starts
    # dout undefined. Every bench that starts from an operating point sets both ports.
    if {$supply_ramp == 0} {
        foreach port {a b} {
            if {$port ni $dout_preset} { preset_dout $port 0x00 }
        }
        set spice_folder [file join [file dirname [file normalize [info script]]] .. spice]
        lappend guesses {*}[stack_guesses [read_subckts $spice_folder] tiadp10 xdut write_driver.nand_*]
    }

    set out [open $path.partial w]
    puts $out "* $bench stimulus, written by scripts/gen_bench.tcl"
    puts $out "* run length [ns $end]"
    puts $out ""
    puts $out "* DEVICE UNDER TEST"
    puts $out "xdut [join $macro_pins] $top"
    puts $out ""
    puts $out "* SUPPLIES"
    puts $out "* the drivers and loads sit on their own supply, so i(vdd) is the macro's alone"
    if {$supply_ramp > 0} {
        puts $out "vdd vdd 0 pwl(0 0 [ns $supply_ramp] {vdd})"
    } else {
        puts $out "vdd vdd 0 {vdd}"
    }
    puts $out "vss vss 0 0"
    puts $out "vbench vbench 0 {vdd}"
    puts $out ""
    puts $out "* INPUT DRIVERS"
    puts $out "* each source is inverted by a kit inverter, which gives the pin a real edge and source impedance"
    foreach pin $input_pins {
        puts $out "v_$pin ${pin}_source 0 pwl([join [pwl $pin $end] { }])"
        puts $out "xdrive_$pin ${pin}_source vss vss vbench vbench $pin sky130_fd_sc_hd__inv_2"
    }
    puts $out ""
    puts $out "* OUTPUT LOADS"
    foreach pin $output_pins {
        puts $out "xload_$pin $pin vss vss vbench vbench ${pin}_load sky130_fd_sc_hd__inv_1"
        puts $out "c_$pin $pin vss 10f \$ 50 um"
    }
    if {[llength $initial] > 0} {
        puts $out ""
        puts $out "* PRESET"
        puts $out "* Each preset node is held through 10 ohm to its level until 1 ps, where .ic would cost"
        puts $out "* about 30 ns per circuit equation for every held node in each operating-point iteration."
        puts -nonewline $out [preset_resistors $initial]
    }
    if {[llength $guesses] > 0} {
        puts $out ""
        puts $out "* OPERATING POINT GUESSES"
        foreach node $guesses { puts $out ".nodeset $node" }
    }
    puts $out ""
    puts $out ".tran 50p [ns $end] 0 200p"
    puts $out ".control"
    puts $out "save [join $saved { }]"
    puts $out "set checked = ( [join $saved { }] )"
    puts $out ".endc"
    close $out
    file rename -force $path.partial $path
}

# sourced by its test without arguments, which then calls the procedures itself
if {[info exists ::gen_bench_test]} { return }
if {$argc < 2 || $argc % 2} {
    puts stderr "usage: gen_bench.tcl BENCH FOLDER ?-name NAME? ?-seed N? ?-cycles N? ?-writer a|b? ?-offset NS? ?-flip 0|3|7? ?-pairing alternate|same|opposite|a_odd|a_even|shared? ?-reader_din 0|1? ?-reads toggle|hold? ?-traffic write_read|write_write|read_read? ?-per_cycle 0|1? ?-split PROBES?"
    exit 2
}
set argv [lassign $argv bench folder]
foreach {option value} $argv {
    set key [string range $option 1 end]
    if {[string index $option 0] ne "-" || ![dict exists $options $key]} { fail "unknown option $option" }
    dict set options $key $value
}
if {[dict get $options cycles] eq "" && [dict exists $default_cycles $bench]} {
    dict set options cycles [dict get $default_cycles $bench]
}
if {[dict get $options offset] eq ""} {
    dict set options offset [expr {[dict exists $default_offset $bench] ? [dict get $default_offset $bench] : 0.0}]
}
if {[dict get $options flip] eq ""} {
    dict set options flip [expr {[dict exists $default_flip $bench] ? [dict get $default_flip $bench] : 0}]
}
foreach key {seed flip per_cycle} {
    if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
        fail "-$key [dict get $options $key] is not a count"
    }
}
set cycles [dict get $options cycles]
if {$cycles ne "" && (![string is integer -strict $cycles] || $cycles < 1)} { fail "-cycles $cycles is not a count of at least 1" }
if {![string is double -strict [dict get $options offset]]} { fail "-offset [dict get $options offset] is not a time" }
if {[dict get $options writer] ni {a b}} { fail "-writer must be a or b" }
set name [dict get $options name]
if {$name eq ""} { set name $bench }
file mkdir $folder
set sequencer_netlist build/spice/tiadp10_seq.spice
switch -- $bench {
    pattern     { set end [bench_pattern] }
    same_row    { set end [bench_same_row $sequencer_netlist] }
    offset      { set end [bench_offset $sequencer_netlist] }
    disturb     { set end [bench_disturb $sequencer_netlist] }
    second_edge { set end [bench_second_edge $sequencer_netlist] }
    collision   { set end [bench_collision $sequencer_netlist] }
    access      { set end [bench_access $sequencer_netlist] }
    model_ref   { set end [bench_model_ref $sequencer_netlist] }
    leakage     { set end [bench_leakage $sequencer_netlist] }
    retention   { set end [bench_retention $sequencer_netlist] }
    wake        { set end [bench_wake $sequencer_netlist] }
    power       { set end [bench_power $sequencer_netlist [dict get $options seed] [dict get $options cycles]] }
    power_toggle {
        set end [bench_power_toggle $sequencer_netlist [dict get $options writer] [dict get $options offset] [dict get $options cycles] \
            [dict get $options flip] [dict get $options pairing] [dict get $options reader_din] [dict get $options reads] \
            [dict get $options traffic]]
    }
    sleep_entry { set end [bench_sleep_entry $sequencer_netlist] }
    default     { fail "unknown bench $bench" }
}
write_stimulus [file join $folder $name.stim.spice] $name $end
set out [open [file join $folder $name.plan] w]
puts $out [string trimright "# written by scripts/gen_bench.tcl $bench [join $argv]"]
foreach line $plan { puts $out $line }
close $out
