# ------------------------------------------------------------------------------------------------
# steps_off.tcl: flow steps the release-1 library cannot take
# ------------------------------------------------------------------------------------------------
# The flow calls these commands with no switch to leave them out, so this hook, sourced before
# each step that calls them, turns each into a line in the log.
proc ebret_step_off {command reason} {
  if {[info commands ebret_off_$command] eq ""} {
    rename $command ebret_off_$command
    proc $command {args} "puts \"ebret: $command is off, $reason\""
  }
}

# With no buffer in the library the resizer and clock-tree synthesis stop the flow (RSZ-0022,
# RSZ-0110). Remove these once BUF_X2 and INV_X4 are in the library.
foreach command {repair_design repair_timing clock_tree_synthesis} {
  ebret_step_off $command "the library has no buffer"
}

# eliminate_dead_logic takes the second three-state driver of a net for an unused output. It
# removed every stage's hold C-element, and the inverter that fed the last one, from a netlist
# whose D nets each have two CECG2_X1 drivers.
ebret_step_off eliminate_dead_logic "it removes the second driver of a three-state net"
