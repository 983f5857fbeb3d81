# ------------------------------------------------------------------------------------------------
# config.mk: the release-1 shift register through OpenROAD-flow-scripts
# ------------------------------------------------------------------------------------------------
export DESIGN_NAME     = shift8
export DESIGN_NICKNAME = shift8
export PLATFORM        = ihp-sg13g2
export PLATFORM_DIR   ?= $(EBRET_ROOT)/build/platform/ebret

# A structural netlist, read as it is. Yosys's ABC cannot map to a library whose only logic cell
# is INV_X1 ("ABC: Error: Current library is not available").
export SYNTH_NETLIST_FILES = $(EBRET_ROOT)/block/shift8/shift8.v
export VERILOG_FILES       = $(EBRET_ROOT)/block/shift8/shift8.v
export SDC_FILE            = $(EBRET_ROOT)/block/shift8/constraint.sdc

# Core corner on a multiple of the site (0.48 um) and of the row height (6.30 um), so that the
# platform's tracks fall on the cells' own.
export DIE_AREA  = 0 0 88.32 88.20
export CORE_AREA = 12.00 12.60 76.32 75.60

# ------------------------------------------------------------------------------------------------
# Steps switched off
# ------------------------------------------------------------------------------------------------
# The library has no buffer, tie or clock cell yet, so the resizer and clock-tree synthesis have
# nothing to insert (RSZ-0022, RSZ-0110), and the block is timed with an ideal clock.
# eliminate_dead_logic removed the second three-state driver of every D net. The hook
# block/shift8/steps_off.tcl turns repair_design, repair_timing, clock_tree_synthesis and
# eliminate_dead_logic into lines in the log.
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export PRE_FLOORPLAN_TCL                = $(EBRET_ROOT)/block/shift8/steps_off.tcl
export PRE_RESIZE_TCL                   = $(EBRET_ROOT)/block/shift8/steps_off.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(EBRET_ROOT)/block/shift8/steps_off.tcl
export PRE_CTS_TCL                      = $(EBRET_ROOT)/block/shift8/steps_off.tcl

# No diode cell in the library, so antenna repair has nothing to insert. The flow still checks
# antennas after routing, and a violation found is listed in signoff/pending.
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT  = 1

# one seed
export OR_SEED = 1
