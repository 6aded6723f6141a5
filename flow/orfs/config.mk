export DESIGN_NAME = code_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/code_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/orfs/constraint.sdc

# liberty from the kit, as in the project's own synthesis
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# floorplan
# the stock grid's TopMetal1 strap pair needs a core about 54 um wide, and its
# rings take the 17.5 um margin
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/orfs/make_tracks.tcl

# clock tree
# the liberty fanout limit of 8 also binds the tree, so leaves take 8 sinks at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/orfs/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/orfs/pre_route.tcl

# plain fillers only, because the kit's decap cells are a known sign-off trap
# (signoff help closing, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
