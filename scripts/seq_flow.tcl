# The kit's Liberty stops at 1.60 V, 1.95 V and 100 C, the points nearest the specification's
# 1.62 V, 1.98 V and 125 C. The slow corner is therefore timed with the worse of
# sky130_fd_sc_hd__ss_n40C_1v60.lib and sky130_fd_sc_hd__ss_100C_1v60.lib, and the fast corner
# with the worse of sky130_fd_sc_hd__ff_n40C_1v95.lib and sky130_fd_sc_hd__ff_100C_1v95.lib,
# because either temperature can be the worse one at a given supply. Each is loaded alone in
# OpenSTA on the routed design, with max RC parasitics at slow and min RC at fast.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set work    build/flow
set results $work/results/sky130hd/seq/base
set reports $work/reports/sky130hd/seq/base
set logs    $work/logs/sky130hd/seq/base
set timing  $work/timing
set sdc     flow/seq/constraint.sdc
set corners {
    slow max {ss_n40C_1v60 ss_100C_1v60}
    fast min {ff_n40C_1v95 ff_100C_1v95}
}

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        if {[file exists $log]} {
            set channel [open $log]
            set lines [split [string trimright [read $channel]] \n]
            close $channel
            puts stderr [join [lrange $lines end-19 end] \n]
        }
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

proc read_report {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The last value that pattern captures in text
proc last_figure {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {![llength $found]} {
        fail "cannot read $what"
    }
    return [lindex $found end]
}

proc slack {text name what} {
    set value [last_figure $text "^$name = (\\S+)$" $what]
    if {![string is double -strict $value] || abs($value) > 1e20} {
        fail "$what reads '$value'"
    }
    return $value
}

foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($variable)]} {
        fail "$variable is not set"
    }
}
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules   $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# FLOW
# The flow's make must not inherit variables given on the project's make command line
foreach variable {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($variable)
}
foreach folder {results logs reports objects timing} {
    file delete -force $work/$folder
}
file mkdir $timing
run $work/flow.log make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/seq/config.mk \
    WORK_HOME=$root/$work finish
if {![file isfile $results/6_final.odb]} {
    fail "$results/6_final.odb is missing"
}
set netlist [read_report $results/6_final.v]
foreach pattern {lpflow probe clkdly dlygate dlymetal} {
    if {[regexp -- "sky130_fd_sc_hd__\\w*$pattern" $netlist cell]} {
        fail "the routed design holds $cell, a cell that the restrictions exclude"
    }
}

# ROUTING VIOLATIONS
# Both reports are empty when clean, so each count is held against the route log's own
set route_log [read_report $logs/5_2_route.log]
set drc [regexp -all -line {^\s*violation type:} [read_report $reports/5_route_drc.rpt]]
set drc_logged [last_figure $route_log {Number of violations = (\d+)\.} "the router's violation count"]
if {$drc != $drc_logged} {
    fail "5_route_drc.rpt lists $drc violations against $drc_logged in the route log"
}
set antenna [regexp -all -line {^\s*Net[: ]} [read_report $reports/drt_antennas.log]]
set antenna_logged [last_figure $route_log {Found (\d+) net violations\.} "the antenna count"]
if {$antenna != $antenna_logged} {
    fail "drt_antennas.log lists $antenna nets against $antenna_logged in the route log"
}

# PARASITICS
# Via resistance comes from the platform's setRC.tcl, as in the flow's own extraction
foreach rc {max min} {
    write_text $timing/extract_$rc.tcl [subst -nocommands {
read_db $results/6_final.odb
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.$rc.calibre
write_spef $timing/$rc.spef
}]
    run $timing/extract_$rc.log openroad -no_splash -threads 1 -exit $timing/extract_$rc.tcl
    if {![regexp {\*D_NET} [read_report $timing/$rc.spef]]} {
        fail "$timing/$rc.spef holds no net"
    }
}

# TIMING
foreach {corner rc libraries} $corners {
    set worst($corner) {}
    foreach library $libraries {
        set script $timing/$library.tcl
        write_text $script [subst -nocommands {
read_liberty $kit_lib/sky130_fd_sc_hd__$library.lib
read_verilog $results/6_final.v
link_design tiadp10_seq
read_spef $timing/$rc.spef
set ::clock_tree_built 1
source $sdc
set_propagated_clock [all_clocks]
# A load that the SDC sets after the parasitics reaches the reduced nets only when they are read again
read_spef $timing/$rc.spef

if {![check_setup -verbose]} {
    error "check_setup found unclocked or unconstrained logic"
}
set registers [llength [all_registers -edge_triggered]]
if {[llength [all_registers -clock clk -edge_triggered]] != \$registers} {
    error "some of the \$registers registers are not clocked by clk"
}
set_disable_timing -from CLK -to GCLK [get_cells clock_gate]
set bypassing [llength [all_registers -clock clk -edge_triggered]]
unset_disable_timing -from CLK -to GCLK [get_cells clock_gate]
if {\$bypassing} {
    error "\$bypassing registers get clk other than through clock_gate"
}

# Drivers without parasitics, less the tree's load cells, whose outputs are left open
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts \$annotation
foreach line [split \$annotation \\n] {
    set pin [string trim \$line]
    if {[regexp {^\\S+/\\S+$} \$pin] && [[get_pins \$pin] net] ne "NULL"} {
        error "\$pin drives a net without parasitics"
    }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 3
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
}]
        run $timing/$library.log sta -no_splash -exit $script
        set report [read_report $timing/$library.log]
        set setup [slack $report setup_slack "setup slack at $library"]
        set hold [slack $report hold_slack "hold slack at $library"]
        puts [format "%s: setup %.3f ns, hold %.3f ns" $library $setup $hold]
        lappend worst($corner) $setup $hold
    }
}

puts "violations = [expr {$drc + $antenna}]"
puts [format "slack_slow_ns = %.3f" [tcl::mathfunc::min {*}$worst(slow)]]
puts [format "slack_fast_ns = %.3f" [tcl::mathfunc::min {*}$worst(fast)]]
