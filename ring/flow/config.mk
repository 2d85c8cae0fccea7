# ---------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings for the ring ro11
# ---------------------------------------------------------------------------

RING_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RING_DIR  := $(patsubst %/,%,$(dir $(RING_FLOW)))

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME = ro11
export PLATFORM    = sky130hd

# Yosys deletes a design without outputs, so the netlist goes to the
# floorplan as written and synthesis is skipped.
export SYNTH_NETLIST_FILES = $(RING_DIR)/ro11.v
export SDC_FILE            = $(RING_FLOW)/constraint.sdc
export POST_SYNTH_TCL      = $(RING_FLOW)/post_synth.tcl

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The platform's power grid needs a core of 28.8 um or more each way (strap
# offset 13.6 um and strap width 15.2 um in all), far more than the eleven
# cells need.
export DIE_AREA      = 0 0 45 45
export CORE_AREA     = 5 5 40 40
export PLACE_DENSITY = 0.60

# ---------------------------------------------------------------------------
# No netlist changes
# ---------------------------------------------------------------------------
# REMOVE_ABC_BUFFERS replaces the floorplan's timing repair by a buffer
# removal, which finds none here. The repair_design of the placement cannot
# be turned off, and the dont_touch marks of post_synth.tcl keep it away.
export SKIP_REPAIR_TIE_FANOUT       = 1
export REMOVE_ABC_BUFFERS           = 1
export DONT_BUFFER_PORTS            = 1
export GPL_TIMING_DRIVEN            = 0
export GPL_ROUTABILITY_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING       = 1
export SKIP_INCREMENTAL_REPAIR      = 1
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT  = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
