export DESIGN_NAME = wt_decoder
export DESIGN_NICKNAME = wt_decoder
export PLATFORM = ihp-sg13g2

LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(LOGIC_DIR)/wt_decoder.sv
export SDC_FILE = $(LOGIC_DIR)/wt_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, the views that the timing check reads afterwards
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of about 100 um and 20 um around it
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# plain fill, without the decap cells that the platform adds
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
