#!/usr/bin/env tclsh
# The model bench. At the corner that signoff names (SIGNOFF_* in the environment) it measures
# each term of the timed model in block runs, runs the model in Icarus with those terms, and
# prints the model's read clock-to-Q error against a read of the extracted array at the same
# corner; at tt it also prints the error of the model with its own defaults. Run from the
# project's root; every file it writes goes to SIGNOFF_DIR.
#
# Block runs (benches/model/*.sp, each under the corner's header and signoff's netlist):
#   cell       I_cell, the read current of one pair, bit-line halfway down the needed split
#   bitline    C_bl, a bit-line with the extracted wiring of ablb7 and its column's devices
#   read_path  one port's path with lumped extracted loads: T_CLK, T_SAE, T_SENSE, T_OUT,
#              T_WL, T_WL_OFF, T_IDLE and, from a write before the read, T_FLIP
# Reference: the macro with the extracted array_crit reads word 30 (build/bench/model_ref.*),
# measured by scripts/measure.tcl as the access bench measures read_cq.

set split_min_mv 104.0   ;# 2 x 27 mV (3-sigma sense offset) + 50 mV of coupled aggressor edges

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

# PARSING
# Capacitance of a net in an extracted netlist, in fF: every capacitor with the net on either
# side, coupling counted to vss. Values are plain numbers in farads or carry a SPICE suffix.
proc net_capacitance {path net} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set total 0.0
    set count 0
    while {[gets $channel line] >= 0} {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} { continue }
        if {$a ne $net && $b ne $net} { continue }
        if {$a eq $b} { continue }
        set total [expr {$total + [spice_number $value]}]
        incr count
    }
    close $channel
    if {$count == 0} { fail "no capacitor on net $net in $path" }
    return [expr {$total * 1e15}]
}

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        fail "'$text' is not a number"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# The measures that an ngspice log prints as "name = value ...". A measure that ngspice could
# not take is printed as failed, or not at all; either fails the bench when it is asked for.
proc measures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            if {![string is double -strict $value]} { continue }
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

proc measure {found name run} {
    if {![dict exists $found $name]} { fail "run $run gave no value for $name" }
    return [dict get $found $name]
}

# The figures that scripts/measure.tcl or the Icarus bench print, one "name = value" a line
proc figure {text name where} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "$where printed no $name"
    }
    return $value
}

# MODEL ARITHMETIC
# split at sae in mV: uA x ns / fF = V
proc split_mv {i_cell_ua t_dev_ns c_bl_ff} {
    if {$c_bl_ff <= 0} { fail "C_bl of $c_bl_ff fF" }
    return [expr {1000.0 * $i_cell_ua * $t_dev_ns / $c_bl_ff}]
}

# The read's edges come in order within its own access. A later edge measured before an
# earlier one means that the run's measures caught another access, as when the write before
# the read is still in flight after 10 ns.
proc check_terms {terms} {
    foreach name {t_clk_ns t_sae_ns t_sense_ns t_out_ns t_wl_ns t_flip_ns} {
        if {[dict get $terms $name] <= 0} { fail "run read_path: $name = [dict get $terms $name] is not positive" }
    }
    foreach {earlier later} {t_wl_ns t_wl_off_ns t_wl_ns t_sae_ns t_wl_off_ns t_idle_ns} {
        if {[dict get $terms $later] <= [dict get $terms $earlier]} {
            fail "run read_path: $later = [dict get $terms $later] is not after $earlier = [dict get $terms $earlier]"
        }
    }
}

proc error_pct {model reference} {
    if {$reference <= 0} { fail "reference clock-to-Q of $reference ns" }
    return [expr {100.0 * abs($model - $reference) / $reference}]
}

# KIT CELLS
# Every kit cell that the decks use must come from signoff's netlist, where each is Magic's
# extraction of the kit's layout. A cell missing there would fall back to no netlist at all, or
# to the kit's SPICE library without junction areas or wiring, so the bench refuses it.
proc missing_kit_cells {texts netlist} {
    set defined {}
    foreach {match name} [regexp -all -inline -nocase {\.subckt\s+(sky130_fd_sc_hd__\S+)} [read_file $netlist]] {
        lappend defined [string tolower $name]
    }
    set missing {}
    foreach text $texts {
        foreach name [regexp -all -inline -nocase {sky130_fd_sc_hd__[a-z0-9_]+} $text] {
            set name [string tolower $name]
            if {$name ni $defined && $name ni $missing} { lappend missing $name }
        }
    }
    return [lsort $missing]
}

proc read_file {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# RUNS
# One ngspice run in SIGNOFF_DIR. A run fails on a non-zero exit, on any error that ngspice
# prints, or when it never reaches the end of its transient.
proc run_deck {name body params} {
    global dir header netlist levels
    set deck "* model block run $name, written by scripts/model_bench.tcl\n"
    append deck ".include $header\n.include $netlist\n"
    foreach level $levels { append deck ".include [file normalize $level]\n" }
    dict for {param value} $params { append deck ".param $param=$value\n" }
    append deck [read_file $body]
    write_file [file join $dir $name.sp] $deck
    set status [catch {exec ngspice -b [file join $dir $name.sp] >& [file join $dir $name.log]}]
    set log [read_file [file join $dir $name.log]]
    if {$status} { fail "ngspice stopped on run $name (see $name.log)" }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|measure.*failed} $line]} {
            fail "run $name: [string trim $line]"
        }
    }
    return $log
}

# The model in Icarus on the reference read: the terms given as parameters of the testbench, or
# none with MODEL_DEFAULTS, where the testbench leaves the model's own defaults in place
proc model_tcq {parameters defines name} {
    global dir
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$defines -o [file join $dir $name.vvp]]
    dict for {parameter value} $parameters { lappend command -Ptb_model_tcq.$parameter=$value }
    lappend command benches/model/tb_model_tcq.sv model/tiadp10.sv rtl/tiadp10_seq.sv \
        $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
    if {[catch {exec {*}$command} message]} { fail "iverilog: $message" }
    if {[catch {exec vvp -n [file join $dir $name.vvp]} simulated]} { fail "vvp: $simulated" }
    write_file [file join $dir $name.log] $simulated
    return [figure $simulated tcq_ns "the model ($name)"]
}

# MAIN
if {[info exists ::model_bench_test]} { return }
foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists ::env($key)] || $::env($key) eq ""} { fail "$key is not set; signoff runs this bench" }
}
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set levels {spice/dp10_cell.spice spice/dp10_pair.spice spice/periphery.spice spice/port_ctrl.spice
    build/spice/tiadp10_seq.spice build/spice/tiadp10_crit.spice}
foreach path [list {*}$levels build/bench/model_ref.stim.spice build/bench/model_ref.plan] {
    if {![file readable $path]} { fail "$path is missing; run make all" }
}

# LOADS FROM THE EXTRACTED ARRAY
set loads [dict create]
foreach {param net} {c_bl_t_ff abl7 c_bl_c_ff ablb7 c_wl_ff awl15 c_y0_ff ay0 c_y1_ff ay1} {
    dict set loads $param [format %.3f [net_capacitance $netlist $net]]
}

set texts {}
foreach path [list {*}[glob benches/model/*.sp] {*}$levels build/bench/model_ref.stim.spice] {
    lappend texts [read_file $path]
}
set missing [missing_kit_cells $texts $netlist]
if {[llength $missing] > 0} { fail "kit cells not in signoff's netlist, so not extracted: [join $missing {, }]; list them in the bench's cell" }

# BLOCK RUNS
set cell [measures [run_deck cell benches/model/cell.sp [dict create split_min_mv $split_min_mv]]]
set i_cell_ua [measure $cell i_cell_ua cell]

set bitline [measures [run_deck bitline benches/model/bitline.sp [dict create c_bl_wire_ff [dict get $loads c_bl_c_ff]]]]
set c_bl_ff [measure $bitline c_bl_ff bitline]

set path [measures [run_deck read_path benches/model/read_path.sp $loads]]
set terms [dict create]
foreach name {t_clk_ns t_sae_ns t_sense_ns t_out_ns t_wl_ns t_wl_off_ns t_idle_ns t_flip_ns split_mv} {
    dict set terms $name [measure $path $name read_path]
}
check_terms $terms

# REFERENCE: THE EXTRACTED ARRAY
set reference_body [file join $dir reference_body.sp]
write_file $reference_body "[read_file build/bench/model_ref.stim.spice]
.options klu
.control
set num_threads=1
run
linearize \$checked
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata [file join $dir samples.txt] \$checked
rusage all
.endc
.end
"
run_deck reference $reference_body {}
if {[catch {exec tclsh scripts/measure.tcl build/bench/model_ref.plan [file join $dir samples.txt]} measured]} {
    fail "the reference read could not be measured: $measured"
}
if {[figure $measured errors "the reference read"] != 0} { fail "the reference read returned wrong data:\n$measured" }
if {[figure $measured compared "the reference read"] == 0} { fail "the reference read compared nothing" }
set tcq_extracted [figure $measured tcq_ns "the reference read"]

# THE MODEL IN ICARUS
set parameters [dict create \
    T_CLK_NS [dict get $terms t_clk_ns] T_SAE_NS [dict get $terms t_sae_ns] \
    T_SENSE_NS [dict get $terms t_sense_ns] T_OUT_NS [dict get $terms t_out_ns] \
    T_WL_NS [dict get $terms t_wl_ns] T_WL_OFF_NS [dict get $terms t_wl_off_ns] \
    T_IDLE_NS [dict get $terms t_idle_ns] T_FLIP_NS [dict get $terms t_flip_ns] \
    C_BL_FF $c_bl_ff I_CELL_UA $i_cell_ua V_SPLIT_MIN_MV $split_min_mv]
set tcq_model [model_tcq $parameters {} model_tcq]

# The model's own defaults are the tt terms, so at tt the model also reads with no term given.
# That catches defaults left behind when the circuits or their view move the transistors' read.
set defaults_corner tt
if {$::env(SIGNOFF_CORNER) eq $defaults_corner} {
    set tcq_defaults [model_tcq {} {-DMODEL_DEFAULTS} model_tcq_defaults]
}

# FIGURES
# each term is printed under a line that names the block run that gave it
set t_dev [expr {[dict get $terms t_sae_ns] - [dict get $terms t_wl_ns]}]
set split_model [split_mv $i_cell_ua $t_dev $c_bl_ff]
set c_wire [dict get $loads c_bl_c_ff]
puts "terms of the model at corner $::env(SIGNOFF_CORNER)"
foreach {name source} {
    t_clk_ns    "run read_path: clock pin to go"
    t_sae_ns    "run read_path: go to sae"
    t_sense_ns  "run read_path: sae to the sense output at 50 percent"
    t_out_ns    "run read_path: sense output to dout at 90 percent"
    t_wl_ns     "run read_path: go to word line 15 at 50 percent"
    t_wl_off_ns "run read_path: go to the word line's fall, write"
    t_idle_ns   "run read_path: go to the fall of t3"
    t_flip_ns   "run read_path, write: word line at 50 percent to the cell flipped"
} {
    puts $source
    puts [format "%s = %.4f" $name [dict get $terms $name]]
}
puts "run cell: read current with the bit-line halfway down the needed split"
puts [format "i_cell_ua = %.3f" $i_cell_ua]
puts "run bitline: extracted wiring of ablb7 ($c_wire fF), 16 X devices and the column's devices"
puts [format "c_bl_ff = %.2f" $c_bl_ff]
puts "model: split at sae, I_cell (T_SAE - T_WL) / C_bl, against the needed $split_min_mv mV"
puts [format "split_model_mv = %.1f" $split_model]
puts "run read_path: split read at sae"
puts [format "split_read_path_mv = %.1f" [expr {abs([dict get $terms split_mv])}]]
puts "model in Icarus: read clock-to-Q with these terms"
puts [format "tcq_model_ns = %.4f" $tcq_model]
puts "run reference: read clock-to-Q of the macro with the extracted array_crit"
puts [format "tcq_extracted_ns = %.4f" $tcq_extracted]
puts [format "tcq_error_pct = %.3f" [error_pct $tcq_model $tcq_extracted]]
if {[info exists tcq_defaults]} {
    puts "model in Icarus with its own defaults, the $defaults_corner terms"
    puts [format "tcq_defaults_ns = %.4f" $tcq_defaults]
    puts [format "tcq_defaults_error_pct = %.3f" [error_pct $tcq_defaults $tcq_extracted]]
}
