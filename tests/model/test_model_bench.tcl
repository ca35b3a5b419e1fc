# The model bench's own measurement code: capacitance read from a netlist, measures read from an
# ngspice log, the split equation, the error against the reference, and the missing kit cells.
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases model_bench]]
set model_bench_test 1
set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "nokit"}]
source [file normalize [file join $here .. .. scripts model_bench.tcl]]

# the bench exits on a fault; here it raises an error instead
proc fail {message} { error $message }

set passed 0
set failed 0

proc report {ok what} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL: $what" }
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc near {a b} { return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-12)}] }

# CAPACITANCE
# abl7: 10 fF to ablb7, 0.075 fF to awl15 written with abl7 second, 12.5 fF to vss
set c [net_capacitance [file join $cases array.spice] abl7]
report [near $c 22.575] "abl7 gives $c fF, expected 22.575"
# ablb7: 10 fF from abl7 and 0.02p to vss written with the net second
set c [net_capacitance [file join $cases array.spice] ablb7]
report [near $c 30.0] "ablb7 gives $c fF, expected 30"
report [fails {net_capacitance [file join $cases array.spice] bbl7}] "a net with no capacitor is refused"
report [fails {net_capacitance [file join $cases garbled.spice] abl7}] "a garbled value is refused"
report [fails {net_capacitance [file join $cases absent.spice] abl7}] "a missing netlist is refused"

# MEASURES
set log [read_file [file join $cases read_path.log]]
set found [measures $log]
report [near [measure $found t_clk_ns read_path] 0.51382] "t_clk_ns reads [dict get $found t_clk_ns]"
report [near [measure $found wl_write read_path] 3.431648e-09] "wl_write keeps its exponent"
report [fails {measure $found t_sense_ns read_path}] "a failed measure is refused"
report [fails {measure $found t_out_ns read_path}] "an absent measure is refused"
report [expr {![dict exists $found total]}] "rusage lines are not measures"

# FIGURES
report [near [figure "errors = 0\ntcq_ns = 2.3842\n" tcq_ns reference] 2.3842] "tcq_ns read from measure.tcl's output"
report [fails {figure "errors = 0\n" tcq_ns reference}] "a missing figure is refused"
report [fails {figure "tcq_ns = abc\n" tcq_ns reference}] "a garbled figure is refused"
report [fails {figure "old_tcq_ns = 2.0\n" tcq_ns reference}] "a figure is matched by its whole name"

# SPLIT
# 92 uA for 0.34 ns into 57.5 fF is 544 mV
report [near [split_mv 92.0 0.34 57.5] 544.0] "split of 92 uA, 0.34 ns, 57.5 fF gives [split_mv 92.0 0.34 57.5] mV"
report [near [split_mv 92.0 0.68 57.5] 1088.0] "twice the time gives twice the split"
report [expr {[split_mv 92.0 -0.34 57.5] < 0}] "sae ahead of the word line gives a negative split"
report [fails {split_mv 92.0 0.34 0}] "no bit-line capacitance is refused"

# ERROR
# the reference is the denominator, so the two orders differ
report [near [error_pct 2.3 2.0] 15.0] "model 2.3 against 2.0 gives [error_pct 2.3 2.0]%"
report [near [error_pct 2.0 2.3] [expr {30.0 / 2.3}]] "model 2.0 against 2.3 gives [error_pct 2.0 2.3]%"
report [near [error_pct 1.7 2.0] 15.0] "a model below the reference counts as much as one above"
report [fails {error_pct 2.0 0}] "a reference of zero is refused"
report [fails {error_pct 2.0 -1.0}] "a negative reference is refused"

# TERMS IN ORDER
set good [dict create t_clk_ns 0.5 t_sae_ns 1.2 t_sense_ns 0.2 t_out_ns 0.4 t_wl_ns 0.85 t_wl_off_ns 1.6 t_idle_ns 2.8 t_flip_ns 0.34]
report [expr {![fails {check_terms $good}]}] "terms of a whole read are taken"
report [fails {check_terms [dict replace $good t_idle_ns -1.96]}] "a lockout measured on the access before is refused"
report [fails {check_terms [dict replace $good t_sae_ns 0.8]}] "sae ahead of the word line is refused"
report [fails {check_terms [dict replace $good t_wl_off_ns 0.85]}] "a word line that falls as it rises is refused"
report [fails {check_terms [dict replace $good t_sense_ns 0]}] "a sense time of zero is refused"

# KIT CELLS
# cells.spice defines inv_2 and buf_4; every other kit cell named in a deck is missing
set text "xdrive a vss vss vb vb b sky130_fd_sc_hd__inv_1\nxd2 a vss vss vb vb c sky130_fd_sc_hd__inv_2\n"
set missing [missing_kit_cells [list $text "xb a vss vss vb vb d SKY130_FD_SC_HD__BUF_4"] [file join $cases cells.spice]]
report [expr {$missing eq "sky130_fd_sc_hd__inv_1"}] "inv_1 alone is missing, got '$missing'"
set missing [missing_kit_cells [list "x1 a b sky130_fd_sc_hd__nand2_1" $text] [file join $cases cells.spice]]
report [expr {$missing eq "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1"}] "both missing cells are named, got '$missing'"
report [expr {[missing_kit_cells [list "xd2 a vss vss vb vb c sky130_fd_sc_hd__inv_2"] [file join $cases cells.spice]] eq ""}] \
    "a deck of defined cells misses nothing"
report [fails {missing_kit_cells [list $text] [file join $cases absent.spice]}] "a missing netlist is refused"

puts "$passed passed, $failed failed"
if {$failed > 0} { exit 1 }
