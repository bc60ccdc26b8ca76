export PROCESS = ihp-sg13g2

# views
export TECH_LEF = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/hvsite.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF),$(wildcard $(PLATFORM_DIR)/lef/*.lef))
export LIB_FILES = $(PLATFORM_DIR)/lib/andrive_typ_3p3V_25C.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# the flow's own RC data for this kit
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# cells
export DONT_USE_CELLS =
export FILL_CELLS = hvfill_1 hvfill_2
export TIEHI_CELL_AND_PORT = hvtie HI
export TIELO_CELL_AND_PORT = hvtie LO
export MIN_BUF_CELL_AND_PORTS = hvbuf_4 A X
export ABC_DRIVER_CELL = hvbuf_4
export ABC_LOAD_IN_FF = 20

# floorplan
export PLACE_SITE = hvsite
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# route
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
