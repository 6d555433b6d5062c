export DESIGN_NAME = throic_seq
export PLATFORM = ihp-sg13g2

# the run script copies this folder and the RTL into its run folder and names this file from there
export SEQUENCER_FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(SEQUENCER_FLOW_FOLDER)/throic_seq.sv
export SDC_FILE = $(SEQUENCER_FLOW_FOLDER)/throic_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# IHP's power ring needs the core 20 um inside the die
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and a light layer adjustment route a third faster
export MAKE_TRACKS = $(SEQUENCER_FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_FOLDER)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
