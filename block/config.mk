# The block in ORFS. make block sets PLATFORM_DIR (a copy of sky130hd under build/block)
# and WORK_HOME.
export DESIGN_NAME = at_block
export PLATFORM = sky130hd

LIB_DIR = $(DESIGN_DIR)/../lib
AT_CELLS = at_einvp_1 at_mux2i_1 at_mux4_2 at_dfxtp_ov_1

# the structural netlist goes in as it is: Yosys's check -assert stops on the
# tri-state bus (DR-2)
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/at_block.v
export SDC_FILE = $(DESIGN_DIR)/at_block.sdc

# our committed LEF and Liberty, and the GDS that Magic writes
export ADDITIONAL_LEFS = $(AT_CELLS:%=$(LIB_DIR)/%.lef)
export ADDITIONAL_GDS = $(AT_CELLS:%=$(LIB_DIR)/%.gds)
export ADDITIONAL_LIBS = $(LIB_DIR)/at_sc_tt.lib
export ADDITIONAL_SITES = unithddbl

# timed and repaired at two corners: tt, and ff at 1.95 V and 100 C, where at_dfxtp_ov_1's hold (its overlap
# TOV) is longest against its CLK-to-Q, with the kit's ff_100C_1v95 Liberty where it lies in the kit
KIT_LIB_DIR = $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = tt ff
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(LIB_DIR)/at_sc_tt.lib
export FF_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib $(LIB_DIR)/at_sc_ff.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# the bus net is kept from repair, and no port gets a buffer: bus must reach its port as it is
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1

# clock tree: at_dfxtp_ov_1's CLK pin is 12.7 fF and its Liberty stops at 0.16 ns. With the
# platform's clkbuf_4 its CLK rose in 0.36 ns; with clkbuf_8, whose leaves each took eight
# flops, in up to 0.20 ns. clkbuf_16 drives the same leaves.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_16
