# make rows sets PLATFORM_DIR (a copy of sky130hd under build/rows) and WORK_HOME
export DESIGN_NAME = rows
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/rows.v
export SDC_FILE = $(DESIGN_DIR)/rows.sdc

export ADDITIONAL_LEFS = $(DESIGN_DIR)/../../lib/at_einvp_1.lef $(DESIGN_DIR)/../../lib/at_mux2i_1.lef \
                        $(DESIGN_DIR)/../../lib/at_mux4_2.lef
export ADDITIONAL_SITES = unithddbl

# floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# Our cells have no Liberty yet, so timing-driven placement would see broken paths, and its
# remove_buffers pass and the port buffers would change the netlist we want placed.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
