export DESIGN_NAME = rt_sequencer
export PLATFORM    = ihp-sg13g2

SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
# flow/run.py writes the hook scripts into the run folder, because ORFS sources them from files.
SEQUENCER_HOOKS = $(WORK_HOME)/hooks

# SOURCES AND CONSTRAINTS
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/rt_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this copy of the path.
export SEQUENCER_SDC      = $(SDC_FILE)

# LIBERTY
# The platform's Liberty copies are an older revision than the kit's, so every view is taken from the kit, as the
# timing report reads it.
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core corners lie on multiples of 3.36 um, where the site width (0.48 um) and the track pitch (0.42 um) meet,
# so that the tracks fall on the cells' pins. The stock power ring needs the 20 um margin and a core of 100 um
# or more.
export DIE_AREA    = 0 0 168 168
export CORE_AREA   = 20.16 20.16 147.84 147.84
export MAKE_TRACKS = $(SEQUENCER_HOOKS)/make_tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_HOOKS)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(SEQUENCER_HOOKS)/fastroute.tcl
# Decap cells are left out of the fill.
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
