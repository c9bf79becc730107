#!/usr/bin/env tclsh
# usage: tclsh verilog_to_spice.tcl CELLS.spice NETLIST.v OUTPUT.spice

set ports {clk en rst_n clk_sw pre_en run pgood}
set supply {VPWR vd VPB vd VGND gnd VNB gnd}

proc fail {message} {
  puts stderr "verilog_to_spice: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  return $text
}

if {[llength $argv] != 3} { fail "usage: verilog_to_spice.tcl CELLS.spice NETLIST.v OUTPUT.spice" }
lassign $argv cell_path netlist_path output_path

# pin order of every kit cell
set cell_text [string map {"\n+" " "} [read_text $cell_path]]
foreach line [split $cell_text "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    set cell_pins($name) [regexp -all -inline {\S+} $pins]
  }
}
if {![array size cell_pins]} { fail "no subcircuits in $cell_path" }

# statements of the structural netlist
set text [read_text $netlist_path]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text

proc clean {token} {
  set token [string trim $token]
  if {[string index $token 0] eq "\\"} { set token [string range $token 1 end] }
  set name [regsub -all {[^A-Za-z0-9_]} [string trimright $token "\]"] _]
  if {$name eq ""} { fail "empty name" }
  return $name
}

proc net_name {token} {
  global source_of
  set token [string trim $token]
  if {[regexp {^1'[bh]0$} $token]} { return gnd }
  if {[regexp {^1'[bh]1$} $token]} { return vd }
  if {[regexp {[{}',]} $token]} { fail "cannot map net expression '$token'" }
  set name [clean $token]
  if {$name in {vd gnd} || [string match spare_* $name]} { fail "net $token clashes with a reserved name" }
  if {[info exists source_of($name)] && $source_of($name) ne $token} {
    fail "nets $source_of($name) and $token both become $name"
  }
  set source_of($name) $token
  return $name
}

set module ""
set alias [dict create]
set instances {}
foreach statement [split $text ";"] {
  set statement [string trim [regsub -all {\s+} $statement " "]]
  if {$statement eq ""} continue
  if {[regexp {^module (\S+?) ?\((.*)\)$} $statement -> module port_list]} {
    set declared [lsort [lmap port [split $port_list ,] {string trim $port}]]
    if {$declared ne [lsort $ports]} { fail "module ports are '$declared', expected '$ports'" }
    continue
  }
  if {[regexp {^(endmodule )?(input|output|inout|wire) } $statement]} {
    if {[regexp {^endmodule} $statement]} { fail "more than one module in $netlist_path" }
    continue
  }
  if {[regexp {^endmodule$} $statement]} continue
  if {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
    dict set alias [net_name $left] [net_name $right]
    continue
  }
  if {[regexp {^(\S+) (\\\S+|\S+) ?\((.*)\)$} $statement -> type name connections]} {
    lappend instances $type [clean $name] $connections
    continue
  }
  fail "cannot parse statement '$statement'"
}
if {$module eq ""} { fail "no module in $netlist_path" }
if {$module ne "lifcap_sequencer"} { fail "module is $module, expected lifcap_sequencer" }

# direct nets join two names, and a supply or port name is kept
proc root {net} {
  global parent
  while {[info exists parent($net)]} { set net $parent($net) }
  return $net
}
proc rank {net} {
  global ports
  if {$net in {vd gnd}} { return 2 }
  if {$net in $ports} { return 1 }
  return 0
}
dict for {left right} $alias {
  set left [root $left]
  set right [root $right]
  if {$left eq $right} continue
  if {[rank $left] && [rank $right]} { fail "$left and $right are joined without a cell" }
  if {[rank $left] > [rank $right]} {
    set parent($right) $left
  } else {
    set parent($left) $right
  }
}

# one subcircuit call per cell
set lines {}
set used_names {}
set spare 0
foreach {type name connections} $instances {
  if {![info exists cell_pins($type)]} { fail "cell $type of instance $name is not in $cell_path" }
  set pin_net [dict create]
  foreach {-> pin net} [regexp -all -inline {\.(\w+) ?\(([^()]*)\)} $connections] {
    if {[dict exists $pin_net $pin]} { fail "pin $pin of $name is connected twice" }
    if {[string trim $net] eq ""} {
      set net spare_[incr spare]
    } else {
      set net [root [net_name $net]]
    }
    dict set pin_net $pin $net
  }
  foreach {pin net} $supply {
    if {[dict exists $pin_net $pin]} { fail "supply pin $pin of $name is connected in the netlist" }
    dict set pin_net $pin $net
  }
  set nodes {}
  foreach pin $cell_pins($type) {
    if {![dict exists $pin_net $pin]} { fail "pin $pin of $name ($type) is not connected" }
    lappend nodes [dict get $pin_net $pin]
    dict unset pin_net $pin
  }
  if {[dict size $pin_net]} { fail "$type has no pin [dict keys $pin_net] used by $name" }
  set instance X$name
  if {$instance in $used_names} { fail "instance name $instance is not unique" }
  lappend used_names $instance
  lappend lines "$instance [join $nodes] $type"
}
if {![llength $lines]} { fail "no cells in $netlist_path" }

set channel [open $output_path w]
puts $channel "* generated by synth/verilog_to_spice.tcl from [file tail $netlist_path]"
puts $channel ".subckt lifcap_sequencer [join $ports] vd gnd"
puts $channel [join $lines "\n"]
puts $channel ".ends"
close $channel
