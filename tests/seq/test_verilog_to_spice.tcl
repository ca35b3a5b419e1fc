set converter scripts/verilog_to_spice.tcl
set cases     tests/cases
set output    build/cases

# CASES
# Each bad netlist must stop the converter with the given message and
# leave no output behind.
set bad_cases {
  garbled          "expected ')'"
  truncated        "unexpected end of file"
  unknown_cell     "unknown cell 'sky130_fd_sc_hd__inv_9'"
  unknown_pin      "unknown pin 'Z'"
  unconnected_pin  "pin B of sky130_fd_sc_hd__nand2_1 (_0_) is unconnected"
  port_short       "assign joins ports"
  constant_output  "is tied to a constant"
  unknown_constant "constant '1'bx' cannot be tied"
}

set passed 0
set failed 0

proc report {ok what} {
  global passed failed
  if {$ok} {
    incr passed
  } else {
    incr failed
    puts "FAIL: $what"
  }
}

proc convert {name} {
  global converter cases output
  set spice $output/verilog_to_spice_$name.spice
  set status [catch {exec tclsh $converter $cases/verilog_to_spice_$name.v $spice} message]
  return [list $status $message $spice]
}

if {![file exists $converter]} {
  puts "FAIL: $converter not found, run from the project root"
  puts "0 passed, 1 failed"
  exit 1
}
file mkdir $output

# BAD NETLISTS
foreach {name expected} $bad_cases {
  lassign [convert $name] status message spice
  report [expr {$status != 0}] "$name converted without error"
  report [expr {[string first $expected $message] >= 0}] "$name gave '$message', expected '$expected'"
  report [expr {![file exists $spice]}] "$name left $spice behind"
}

# GOOD NETLIST
lassign [convert good] status message spice
report [expr {$status == 0}] "good netlist failed: $message"
if {$status == 0} {
  set channel [open $spice r]
  set text [read $channel]
  close $channel
  foreach line {
    ".subckt pair a b y z vdd vss"
    "x_0_ a vdd vss vss vdd vdd mid_0 sky130_fd_sc_hd__nand2_1"
    "xgate_1 mid_0 b vss vss vdd vdd y sky130_fd_sc_hd__nor2_1"
    "x_2_ mid_0 vss vss vdd vdd z sky130_fd_sc_hd__inv_1"
    "cwire_mid_0 mid_0 vss 2f"
    ".ends pair"
  } {
    report [expr {[string first $line $text] >= 0}] "good netlist lacks '$line'"
  }
  report [expr {[string first "cwire_y " $text] < 0}] "good netlist loads port y as an internal net"
  report [expr {[string first "spare" $text] < 0}] "good netlist keeps the alias 'spare'"
}

# SUMMARY
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
