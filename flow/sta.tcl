# One corner a session, so that the clock latencies belong to that corner alone.
read_db $::env(CONTROL_ODB)
foreach lib $::env(CONTROL_LIBS) {
  read_liberty $lib
}
set ::clock_tree_built 1
read_sdc $::env(CONTROL_SDC)
read_spef $::env(CONTROL_SPEF)

# SLACK
puts "corner = $::env(CONTROL_CORNER)"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

# FANOUT
proc sinks {net} {
  set pins {}
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal]} {
      lappend pins $iterm
    }
  }
  return $pins
}

proc fanout {net} {
  set count [llength [sinks $net]]
  foreach bterm [$net getBTerms] {
    if {[$bterm getIoType] eq "OUTPUT"} {
      incr count
    }
  }
  return $count
}

# Walks a clock net through buffers, inverters and clock gates down to the
# register clock pins, and returns the registers and the largest fanout.
proc clock_tree {net} {
  set registers 0
  set widest [fanout $net]
  foreach iterm [sinks $net] {
    set instance [$iterm getInst]
    set master [[$instance getMaster] getName]
    set pin [[$iterm getMTerm] getName]
    set next ""
    if {[regexp {^sg13g2_(buf|inv)_} $master]} {
      set next [[$instance findITerm [expr {[string match *inv* $master] ? "Y" : "X"}]] getNet]
    } elseif {[string match *lgcp* $master] && $pin eq "CLK"} {
      set next [[$instance findITerm GCLK] getNet]
    } elseif {$pin eq "CLK"} {
      incr registers
    }
    # The tree builder adds dummy loads (clkload*) with open outputs.
    if {$next ne "" && $next ne "NULL"} {
      lassign [clock_tree $next] below wide
      incr registers $below
      set widest [expr {max($widest, $wide)}]
    }
  }
  return [list $registers $widest]
}

set block [ord::get_db_block]
set widest 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {POWER GROUND}} {
    set widest [expr {max($widest, [fanout $net])}]
  }
}
puts "max_fanout = $widest"

lassign [clock_tree [[$block findBTerm clk] getNet]] registers wide
puts "clock_registers = $registers"
puts "clock_max_fanout = $wide"
lassign [clock_tree [[[$block findInst slot_gate] findITerm GCLK] getNet]] registers wide
puts "slot_clock_registers = $registers"
puts "slot_clock_max_fanout = $wide"

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
