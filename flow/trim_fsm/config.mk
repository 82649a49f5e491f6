# decml trim FSM through the stock flow on sg13g2_stdcell (benches/trim_flow.py runs it).
# Comments stand on their own lines: make keeps the blanks before a trailing one in the value.
TRIM_DIR  := $(abspath $(dir $(DESIGN_CONFIG)))
TRIM_ROOT := $(abspath $(TRIM_DIR)/../..)

export DESIGN_NAME     = trim_fsm
export DESIGN_NICKNAME = trim_fsm
export PLATFORM        = ihp-sg13g2

# SystemVerilog through slang (built into Yosys)
export VERILOG_FILES      = $(TRIM_ROOT)/rtl/trim_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TRIM_DIR)/trim_fsm.sdc

# Both Liberty corners in every repair (the stock flow repairs one otherwise); margins in ns
# cover the step from placement and global-route estimates to the extracted wires
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Floorplan: 2,390 um2 of cells (synthesis) in an 80 x 79 um core, 38% used; the core's corner
# on the 0.48 x 0.42 track grid (37 sites, 42 tracks) and 17.6 um in, past the platform's rings
export DIE_AREA  = 0 0 115.68 114.66
export CORE_AREA = 17.76 17.64 97.92 97.02
# placement at 60% density: room for the router around the flops
export PLACE_DENSITY = 0.60

export MAKE_TRACKS   = $(TRIM_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_DIR)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too; root buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill after detailed routing: fillers only, with the rails alone; the decaps' Metal1 inside the
# cell would meet routes that the router, already done, never saw
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
