# ------------------------------------------------------------------------------------------------
# config.mk: OpenROAD-flow-scripts platform for the ebret row template
# ------------------------------------------------------------------------------------------------
# scripts/platform.sh copies this file into build/platform/ebret with the kit's technology LEF,
# KLayout technology and RC files and the library's built views. PLATFORM stays ihp-sg13g2,
# because the flow takes the GDS layer map from its own platform of that name.

# ------------------------------------------------------------------------------------------------
# Technology and library views
# ------------------------------------------------------------------------------------------------
export PROCESS           = ihp-sg13g2
export TECH_LEF          = $(PLATFORM_DIR)/lef/ebret_tech.lef
export SC_LEF            = $(PLATFORM_DIR)/lef/ebret_cells.lef
export TYP_LIB_FILES     = $(PLATFORM_DIR)/lib/ebret_typ_1p20V_25C.lib
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/ebret_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/ebret_fast_1p32V_m40C.lib
export LIB_FILES         = $(TYP_LIB_FILES)
export GDS_FILES         = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export DONT_USE_CELLS    =

# Fillers only. Every ebret cell carries its own well and substrate rings, so there is no tap cell.
export FILL_CELLS        = FILL_X4 FILL_X2 FILL_X1

# ------------------------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------------------------
export PLACE_SITE        = ebret_site
export MAKE_TRACKS       = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL       = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL          ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V      ?= Metal2
export IO_PLACER_H      ?= Metal3
export PLACE_DENSITY    ?= 0.60

# ------------------------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------------------------
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL      = $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE  = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES          = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
