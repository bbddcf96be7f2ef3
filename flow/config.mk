# jerram_bist on the kit's standard cells through the stock OpenROAD flow
export DESIGN_NAME = jerram_bist
export DESIGN_NICKNAME = jerram_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(JERRAM_ROOT)/rtl/jerram_bist.sv
export SDC_FILE = $(JERRAM_ROOT)/flow/jerram_bist.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# standby leakage
# Area-driven synthesis, and placement without timing-driven buffering, leave fewer
# cells to leak; the half-cycle paths keep their slack without them.
export ABC_AREA = 1
export GPL_TIMING_DRIVEN = 0

# The controller drives the macro's own nets, so its ports need no buffers, and the
# strongest cells leak several times a small one's. The delay gates leak about three
# times buf_1 (Liberty), and the flow took them as fanout buffers.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS = sg13g2_buf_16 sg13g2_buf_8 sg13g2_inv_16 sg13g2_inv_8 sg13g2_mux2_2 \
                        sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# hold repair on BIST_START
export POST_GLOBAL_PLACE_TCL = $(JERRAM_ROOT)/flow/start_buffer.tcl

# floorplan
# The stock power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(JERRAM_ROOT)/flow/tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2

# route
export FASTROUTE_TCL = $(JERRAM_ROOT)/flow/fastroute.tcl

# Decap cells leak (decap_8 about 0.8 nW at typical), so the gaps get empty fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
