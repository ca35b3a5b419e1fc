set kit_spice   $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set kit_verilog $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
set wire_load   2f
array set rail_of {VPWR vdd VPB vdd VGND vss VNB vss}

proc fail {message} {
  puts stderr "verilog_to_spice: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# KIT CELLS
proc read_kit_pins {path} {
  global kit_pins
  set text [string map {"\n+" " "} [read_text $path]]
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
      set kit_pins($cell) [regexp -all -inline {\S+} $pins]
    }
  }
}

proc read_kit_directions {path} {
  global kit_direction
  set text [string map {endmodule \x01} [read_text $path]]
  foreach body [split $text \x01] {
    if {![regexp {module\s+(\S+)\s*\(} $body -> cell]} continue
    foreach {-> direction names} [regexp -all -inline {(input|output|inout)\s+([^;]+);} $body] {
      foreach name [split $names ","] {
        set kit_direction($cell,[string trim $name]) $direction
      }
    }
  }
}

# TOKENS
# Each token is {kind text line}. Comments are dropped and anything outside
# the structural subset written by Yosys stops the conversion.
proc tokenize {text} {
  set tokens {}
  set position 0
  set line 1
  set length [string length $text]
  while {$position < $length} {
    set rest [string range $text $position end]
    if {[regexp {\A\s+} $rest space]} {
      set kind space
      set token $space
    } elseif {[string match "//*" $rest]} {
      set end [string first "\n" $rest]
      if {$end < 0} {set end [string length $rest]}
      set kind space
      set token [string range $rest 0 [expr {$end - 1}]]
    } elseif {[string match "/\\**" $rest]} {
      set end [string first "*/" $rest 2]
      if {$end < 0} {fail "line $line: unterminated comment"}
      set kind space
      set token [string range $rest 0 [expr {$end + 1}]]
    } elseif {[regexp {\A\(\*} $rest]} {
      fail "line $line: attributes are not supported"
    } elseif {[regexp {\A\\(\S+)} $rest token name]} {
      set kind name
    } elseif {[regexp {\A[A-Za-z_][A-Za-z0-9_$]*} $rest token]} {
      set kind name
    } elseif {[regexp {\A[0-9]+'[sS]?[bBhHdDoO][0-9A-Za-z_?]+} $rest token]} {
      set kind constant
    } elseif {[regexp {\A[0-9]+} $rest token]} {
      set kind integer
    } elseif {[regexp {\A[()\[\]{},;.=:#]} $rest token]} {
      set kind punct
    } else {
      fail "line $line: unexpected character '[string index $rest 0]'"
    }
    if {$kind ne "space"} {
      if {$kind eq "name" && [string index $token 0] eq "\\"} {
        lappend tokens [list name [string range $token 1 end] $line]
      } else {
        lappend tokens [list $kind $token $line]
      }
    }
    incr line [regexp -all "\n" $token]
    incr position [string length $token]
  }
  lappend tokens [list end "" $line]
  return $tokens
}

# PARSER
set tokens {}
set cursor 0

proc peek {} {
  global tokens cursor
  return [lindex $tokens $cursor]
}

proc next_token {} {
  global tokens cursor
  set token [lindex $tokens $cursor]
  if {[lindex $token 0] eq "end"} {
    fail "line [lindex $token 2]: unexpected end of file"
  }
  incr cursor
  return $token
}

proc expect {text} {
  set token [next_token]
  if {[lindex $token 1] ne $text || [lindex $token 0] ni {punct name}} {
    fail "line [lindex $token 2]: expected '$text', found '[lindex $token 1]'"
  }
}

proc expect_kind {kind} {
  set token [next_token]
  if {[lindex $token 0] ne $kind} {
    fail "line [lindex $token 2]: expected $kind, found '[lindex $token 1]'"
  }
  return [lindex $token 1]
}

proc at {text} {
  set token [peek]
  return [expr {[lindex $token 1] eq $text && [lindex $token 0] in {punct name}}]
}

proc parse_range {} {
  expect "\["
  set msb [expect_kind integer]
  expect ":"
  set lsb [expect_kind integer]
  expect "\]"
  return [list $msb $lsb]
}

proc range_bits {name msb lsb} {
  set bits {}
  set step [expr {$msb >= $lsb ? -1 : 1}]
  for {set i $msb} {1} {incr i $step} {
    lappend bits "$name\[$i\]"
    if {$i == $lsb} break
  }
  return $bits
}

# Bits of a declared net, most significant first
proc net_bits {name line} {
  global declared
  if {![info exists declared($name)]} {
    fail "line $line: undeclared net '$name'"
  }
  set range $declared($name)
  if {$range eq ""} {
    return [list $name]
  }
  return [range_bits $name {*}$range]
}

proc constant_bits {text line} {
  if {![regexp {^([0-9]+)'[bB]([01_]+)$} $text -> width digits]} {
    fail "line $line: constant '$text' cannot be tied"
  }
  set digits [string map {_ ""} $digits]
  if {[string length $digits] > $width} {
    fail "line $line: constant '$text' is wider than its size"
  }
  set digits [string repeat 0 [expr {$width - [string length $digits]}]]$digits
  set bits {}
  foreach digit [split $digits ""] {
    lappend bits "'$digit"
  }
  return $bits
}

# An expression becomes a list of bits: net bits, or '0 and '1
proc parse_expression {} {
  set token [next_token]
  lassign $token kind text line
  if {$kind eq "constant"} {
    return [constant_bits $text $line]
  }
  if {$kind eq "punct" && $text eq "\{"} {
    set bits {}
    while 1 {
      lappend bits {*}[parse_expression]
      if {[at ","]} {
        next_token
        continue
      }
      expect "\}"
      return $bits
    }
  }
  if {$kind ne "name"} {
    fail "line $line: cannot read expression at '$text'"
  }
  if {![at "\["]} {
    return [net_bits $text $line]
  }
  next_token
  set high [expect_kind integer]
  set low $high
  if {[at ":"]} {
    next_token
    set low [expect_kind integer]
  }
  expect "\]"
  set all [net_bits $text $line]
  set bits [range_bits $text $high $low]
  foreach bit $bits {
    if {$bit ni $all} {
      fail "line $line: '$bit' is outside the declared range"
    }
  }
  return $bits
}

proc parse_declaration {keyword} {
  global declared direction
  lassign [peek] kind text line
  set range ""
  if {[at "\["]} {
    set range [parse_range]
  }
  set name [expect_kind name]
  expect ";"
  if {[info exists declared($name)] && $declared($name) ne $range} {
    fail "line $line: '$name' declared with two widths"
  }
  set declared($name) $range
  if {$keyword in {input output}} {
    if {$range ne ""} {
      fail "line $line: vector port '$name' is not supported"
    }
    set direction($name) $keyword
  }
}

proc parse_instance {cell} {
  global instances
  lassign [peek] kind text line
  if {[at "#"]} {
    fail "line $line: parameters on '$cell' are not supported"
  }
  set name [expect_kind name]
  expect "("
  set connections {}
  if {![at ")"]} {
    while 1 {
      expect "."
      set pin [expect_kind name]
      expect "("
      if {[at ")"]} {
        fail "line $line: pin $pin of $name is unconnected"
      }
      set bits [parse_expression]
      expect ")"
      if {[llength $bits] != 1} {
        fail "line $line: pin $pin of $name takes [llength $bits] bits"
      }
      if {[dict exists $connections $pin]} {
        fail "line $line: pin $pin of $name connected twice"
      }
      dict set connections $pin [lindex $bits 0]
      if {[at ","]} {
        next_token
        continue
      }
      break
    }
  }
  expect ")"
  expect ";"
  lappend instances [list $name $cell $connections $line]
}

proc parse_module {} {
  global module_name ports assigns
  expect "module"
  set module_name [expect_kind name]
  expect "("
  set ports {}
  if {![at ")"]} {
    while 1 {
      lappend ports [expect_kind name]
      if {[at ","]} {
        next_token
        continue
      }
      break
    }
  }
  expect ")"
  expect ";"
  while 1 {
    lassign [next_token] kind text line
    if {$kind eq "name" && $text eq "endmodule"} break
    if {$kind ne "name"} {
      fail "line $line: unexpected '$text'"
    }
    switch -- $text {
      input - output - wire {
        parse_declaration $text
      }
      inout - reg - parameter - localparam - always - initial - supply0 - supply1 - tri {
        fail "line $line: '$text' is not supported"
      }
      assign {
        set target [parse_expression]
        expect "="
        set source [parse_expression]
        expect ";"
        if {[llength $target] != [llength $source]} {
          fail "line $line: assign joins [llength $target] bits to [llength $source]"
        }
        lappend assigns [list $target $source $line]
      }
      default {
        parse_instance $text
      }
    }
  }
  if {[lindex [peek] 0] ne "end"} {
    fail "line [lindex [peek] 2]: only one module per netlist is supported"
  }
}

# NET MERGING
proc find {bit} {
  global parent
  if {![info exists parent($bit)]} {
    set parent($bit) $bit
  }
  while {$parent($bit) ne $bit} {
    set parent($bit) $parent($parent($bit))
    set bit $parent($bit)
  }
  return $bit
}

proc join_bits {a b} {
  global parent
  set root_a [find $a]
  set root_b [find $b]
  if {$root_a ne $root_b} {
    set parent($root_b) $root_a
  }
}

proc spice_name {bit} {
  set name [string map {"\[" _ "\]" ""} $bit]
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# MAIN
if {$argc != 2} {
  fail "usage: tclsh [info script] NETLIST.v OUTPUT.spice"
}
lassign $argv input output
file delete -force $output

read_kit_pins $kit_spice
read_kit_directions $kit_verilog

set assigns {}
set instances {}
set tokens [tokenize [read_text $input]]
parse_module

foreach port $ports {
  if {![info exists direction($port)]} {
    fail "port '$port' has no direction"
  }
}
foreach name [array names direction] {
  if {$name ni $ports} {
    fail "'$name' is declared $direction($name) but is not in the port list"
  }
}

# Every declared bit and both constants start as their own net
foreach name [array names declared] {
  foreach bit [net_bits $name 0] {
    find $bit
  }
}
find '0
find '1
foreach item $assigns {
  lassign $item target source line
  foreach to $target from $source {
    if {[string index $to 0] eq "'"} {
      fail "line $line: assign to a constant"
    }
    join_bits $to $from
  }
}

# Each merged net takes the name of its port or rail
foreach bit [array names parent] {
  set root [find $bit]
  if {$bit in $ports} {
    if {[info exists net_port($root)]} {
      fail "assign joins ports '$net_port($root)' and '$bit', which a subcircuit cannot short"
    }
    set net_port($root) $bit
  }
}
foreach constant {'0 '1} rail {vss vdd} {
  set root [find $constant]
  if {[info exists net_port($root)]} {
    fail "port '$net_port($root)' is tied to a constant, which a subcircuit cannot short"
  }
  if {[info exists net_rail($root)]} {
    fail "the two constants are joined"
  }
  set net_rail($root) $rail
}
foreach bit [array names parent] {
  set root [find $bit]
  if {[info exists net_port($root)]} {
    set net_name($root) $net_port($root)
  } elseif {[info exists net_rail($root)]} {
    set net_name($root) $net_rail($root)
  } elseif {![info exists net_name($root)] || [string compare $bit $net_name($root)] < 0} {
    set net_name($root) $bit
  }
}

# CELLS
set drivers [dict create]
set loads [dict create]
foreach port $ports {
  if {$direction($port) eq "input"} {
    dict lappend drivers [find $port] "input $port"
  } else {
    dict lappend loads [find $port] "output $port"
  }
}
set cell_lines {}
set used_names [dict create]
foreach item $instances {
  lassign $item name cell connections line
  if {![info exists kit_pins($cell)]} {
    fail "line $line: unknown cell '$cell' ($name)"
  }
  dict for {pin bit} $connections {
    if {[info exists rail_of($pin)]} {
      fail "line $line: supply pin $pin of $name is connected in the netlist"
    }
    if {$pin ni $kit_pins($cell)} {
      fail "line $line: unknown pin '$pin' on $cell ($name)"
    }
  }
  set nodes {}
  foreach pin $kit_pins($cell) {
    if {[info exists rail_of($pin)]} {
      lappend nodes $rail_of($pin)
      continue
    }
    if {![dict exists $connections $pin]} {
      fail "line $line: pin $pin of $cell ($name) is unconnected"
    }
    if {![info exists kit_direction($cell,$pin)]} {
      fail "line $line: pin $pin of $cell has no direction in the kit"
    }
    set root [find [dict get $connections $pin]]
    switch -- $kit_direction($cell,$pin) {
      input {dict lappend loads $root "$name.$pin"}
      output {dict lappend drivers $root "$name.$pin"}
      default {fail "line $line: pin $pin of $cell is bidirectional"}
    }
    lappend nodes [spice_name $net_name($root)]
  }
  set instance x[spice_name $name]
  set key [string tolower $instance]
  if {[dict exists $used_names $key]} {
    fail "line $line: instance name $instance is not unique"
  }
  dict set used_names $key $instance
  lappend cell_lines "$instance [join $nodes] $cell"
}

# Check drivers, and that names stay distinct in case-blind SPICE
set internal_nets {}
foreach root [lsort [array names net_name]] {
  if {$root ne [find $root]} continue
  set node [spice_name $net_name($root)]
  set driver_list [expr {[dict exists $drivers $root] ? [dict get $drivers $root] : {}}]
  set load_list [expr {[dict exists $loads $root] ? [dict get $loads $root] : {}}]
  if {[info exists net_rail($root)]} {
    if {[llength $driver_list] > 0} {
      fail "net $node is driven by [join $driver_list {, }] and tied to $net_rail($root)"
    }
    continue
  }
  if {[llength $driver_list] > 1} {
    fail "net $node has several drivers: [join $driver_list {, }]"
  }
  if {[llength $driver_list] == 0 && [llength $load_list] > 0} {
    fail "net $node is undriven but feeds [join $load_list {, }]"
  }
  set used [expr {[llength $driver_list] > 0 || [info exists net_port($root)]}]
  if {!$used} continue
  set key [string tolower $node]
  if {$key in {vdd vss}} {
    fail "net $node collides with a rail name"
  }
  if {[info exists node_of($key)]} {
    fail "nets $node_of($key) and $net_name($root) both map to node $node"
  }
  set node_of($key) $net_name($root)
  if {![info exists net_port($root)]} {
    lappend internal_nets $node
  }
}

# WRITE
set lines {}
lappend lines "* $module_name, written by [info script] from $input"
lappend lines ".subckt $module_name [join $ports] vdd vss"
lappend lines "* CELLS"
lappend lines {*}$cell_lines
lappend lines ""
lappend lines "* WIRE LOADS"
lappend lines "* 2 fF per internal net, about 10 um of routing each"
foreach node [lsort $internal_nets] {
  lappend lines "cwire_$node $node vss $wire_load"
}
lappend lines ".ends $module_name"

file mkdir [file dirname $output]
set channel [open $output.partial w]
puts $channel [join $lines "\n"]
close $channel
file rename -force $output.partial $output
