export DESIGN_NAME = kt_ctrl
export DESIGN_NICKNAME = kt_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KT_ROOT)/rtl/kt_ctrl.sv
export SDC_FILE = $(KT_ROOT)/flow/kt_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow: the macro's low supply and cold end; fast: high supply and cold end
KT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 1

# a small block: the stock tree of clkbuf_16 cells took half its power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
