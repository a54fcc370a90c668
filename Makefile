# attest-rows: build the at_ cell library, check it and test it.
#   make signoff   build every cell from source and run the sign-off
#   make test      run the tests
#   make check     attest-rows grid and lef on our cells
#   make liberty   characterise the cells at tt, ss and ff into build/views, and write Verilog from the tt Liberty
#   make views     (developers) copy regenerated schematics, sticks and views into the committed folders
#   make compare   our cells against the kit's in ngspice, into reports/kit_compare.txt
#   make pictures  PNGs of our cells beside the kit's, into build/pictures
#   make overlap-sf  the overlap bench of at_dfxtp_ov_1 at the sf corner, into build/overlap/sf
#   make overlap-corners  the overlap bench of at_dfxtp_ov_1 over every process corner, temperature, supply
#                  and CLK slew, with a chain run at each, into reports/overlap_corners.txt
#   make race      the eight-flop register against OpenSTA at tt, ss and ff, into reports/race_chain.txt
#   make sizing    the joint sizing of at_dfxtp_ov_1 at the binding points of SWEEP, into reports/overlap_sizing.txt
#   make stick-cost  each cell's stick step alone with two search processes, into reports/stick_cost.txt
#   make mux4-sweep  at_mux4_2's first-level widths on its schematic, into reports/mux4_sweep.txt
#   make rows      place a small block with at_mux4_2 in ORFS (build/rows) and check that it keeps to even rows
#   make block     route the block of block/ in ORFS (build/block), with its even-row and CLK slew checks
#   make block-picture  draw the routed block into doc/block.png

CELLS := at_einvp_1 at_mux2i_1 at_mux4_2 at_dfxtp_ov_1
DOUBLE_CELLS := at_mux4_2
DBL := build/dbl
KIT_CELLS := sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__dfxtp_1
CORNERS := tt ss ff
CHAR := $(wildcard char/*.py)
LIBERTY := $(CORNERS:%=build/views/at_sc_%.lib)
VERILOG := $(CELLS:%=build/views/%.v)
GENERATOR := cellgen/__init__.py cellgen/order.py cellgen/place.py cellgen/relax.py cellgen/route.py cellgen/search.py \
  cellgen/channel.py cellgen/stick.py cellgen/spice.py attest_rows/kit.py
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
PYTHON := .venv/bin/python
HDL21_PYTHON := .venv-hdl21/bin/python
export PYTHONPATH := $(CURDIR)
# numba's compiled search and solve, kept out of the source folders
export NUMBA_CACHE_DIR := $(CURDIR)/build/numba

.PHONY: all lib venv netlists sticks layout views extract liberty check test signoff compare pictures rows block block-picture overlap-sf overlap-corners race sizing mux4-sweep stick-cost clean
.DELETE_ON_ERROR:
.SECONDARY:

all: lib

# virtual environments
venv: .venv/stamp .venv-hdl21/stamp

.venv/stamp: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

.venv-hdl21/stamp:
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# make lib writes only under build/ and the uncommitted layouts lib/CELL.mag and lib/CELL.gds
lib: netlists sticks layout $(CELLS:%=build/views/%.lef)

netlists: .venv-hdl21/stamp
	$(HDL21_PYTHON) -m cells.netlists --out build/netlists $(CELLS)

sticks: $(CELLS:%=build/sticks/%.stick)

build/sticks/%.stick: lib/%.spice $(GENERATOR) .venv/stamp
	$(PYTHON) -m cellgen.stick $< --out build/sticks

# the layout is drawn from the committed stick file
layout: $(CELLS:%=lib/%.gds)

build/raw/%.gds: cells/sticks/%.stick cellgen/draw.py $(GENERATOR) .venv/stamp
	$(PYTHON) -m cellgen.draw $< --out build/raw

lib/%.gds: build/raw/%.gds cellgen/magic/import.tcl
	CELL=$* SITE=$(if $(filter $*,$(DOUBLE_CELLS)),unithddbl,unithd) RAW=build/raw OUT=lib magic -dnull -noconsole -rcfile $(MAGICRC) cellgen/magic/import.tcl > build/magic_$*.log 2>&1 || (cat build/magic_$*.log; exit 1)
	test -s $@

build/views/%.lef: lib/%.gds lib/%.spice cellgen/lef.py .venv/stamp
	$(PYTHON) -m cellgen.lef $< --schematic lib/$*.spice --out $@

# developers only: CI never copies into committed folders, so a stale committed file fails there
views: netlists sticks $(CELLS:%=build/views/%.lef) liberty
	cp $(CELLS:%=build/netlists/%.spice) lib/
	cp $(CELLS:%=build/sticks/%.stick) cells/sticks/
	cp $(CELLS:%=build/views/%.lef) lib/
	cp $(LIBERTY) $(VERILOG) lib/

# the kit's counterparts too, for the comparison bench; the block's leaf clock buffer, for the
# second simulation of its CLK slew (tests/test_block_slew_sim.py); clkbuf_8, which drives CLK in
# the overlap flop's corner sweep; and the register bench's clock buffers, driver and receiver
extract: lib
	signoff extract signoff/at_sc.toml $(CELLS) $(KIT_CELLS) sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__clkbuf_8 \
	  sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1

test: lib block $(DBL)/dbl_buf.lef
	$(PYTHON) -m pytest -q tests

# Liberty at each corner from the extracted netlists, one ngspice process per job on every core,
# and the Verilog models from the tt Liberty
liberty: $(LIBERTY) $(VERILOG)

build/views/at_sc_%.lib: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=lib/%.lef) $(CHAR) .venv/stamp
	$(PYTHON) -m char --corner $* --out $@

$(VERILOG) &: build/views/at_sc_tt.lib cellgen/verilog.py char/libread.py
	$(PYTHON) -m cellgen.verilog $< --out build/views $(CELLS)

build/extracted/%.spice:
	@echo "no $@: run 'make extract' first" >&2; exit 1

# the checker on our own library: both must exit 0
check: lib
	.venv/bin/attest-rows grid lib
	.venv/bin/attest-rows lef lib

signoff: extract check liberty block
	signoff run signoff/at_sc.toml

# our cells against the kit's in ngspice at tt, on the current layouts
compare: extract
	$(PYTHON) -m benches.kit_compare --out reports/kit_compare.txt

# the overlap window at the sf corner, which signoff does not run
overlap-sf: extract
	$(PYTHON) -m benches.overlap --corner sf --netlist build/extracted/at_dfxtp_ov_1.spice --out build/overlap/sf

# the eight-flop register against OpenSTA on the committed Liberty at tt, ss and ff, from ramps and kit clock
# buffers, outside CI: tests/test_race.py holds the report to the netlist and the Liberty
race: extract
	$(PYTHON) -m benches.overlap.race --corner tt --corner ss --corner ff --work build/race --out reports/race_chain.txt

# the overlap window over the kit's corners, outside CI: tests/test_overlap_corners.py reruns its worst points
overlap-corners: extract
	$(PYTHON) -m benches.overlap.corners --work build/overlap_corners --out reports/overlap_corners.txt

# the flop's stack, clock inverter NMOS, M6 and M7 resized jointly on its extracted netlist, at the binding
# points of a full corner sweep
SWEEP ?= reports/overlap_corners.txt
sizing: extract
	$(PYTHON) -m benches.overlap.sizing --sweep $(SWEEP) --out reports/overlap_sizing.txt

# each cell's stick step on its own, one after another, with two search processes
stick-cost: .venv/stamp
	$(PYTHON) -m cellgen.cost $(CELLS:%=lib/%.spice) --jobs 2 --work build/stick-cost --out reports/stick_cost.txt

# at_mux4_2's input inverters and S0 gates resized on its schematic, driven by buf_1
mux4-sweep: .venv/stamp
	$(PYTHON) -m benches.mux4_sweep --out reports/mux4_sweep.txt

# our cells beside their kit counterparts, at one scale
pictures: layout .venv/stamp
	$(PYTHON) -m cellgen.pictures $(CELLS:%=lib/%.gds) --kit $(KIT_CELLS) --out build/pictures

# ORFS in folder $(1) on a fresh copy of sky130hd (links followed: its rcx_patterns.rules links
# into sky130hs), with design config $(2), up to target $(3) (the whole flow when empty); its time
# in folder/time.txt. ORFS's own make runs its stages one after another (-j1): under the jobserver
# of make -j it looked for 2_1_floorplan.sdc before the floorplan had written it.
define orfs
rm -rf $(1)
mkdir -p $(1)
cp -rL $(FLOW_HOME)/platforms/sky130hd $(1)/platform
/usr/bin/time -f "%e %U %S" -o $(1)/time.txt $(MAKE) -j1 --no-print-directory -C $(1) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/$(2) WORK_HOME=$(1) PLATFORM_DIR=$(1)/platform NUM_CORES=$(NUM_CORES) \
  $(3) > $(1)/flow.log 2>&1 || { tail -40 $(1)/flow.log; exit 1; }
endef

# floorplan, taps, power grid, global and detailed placement, then the even-row check
ROWS := $(CURDIR)/build/rows
ROWS_DB := $(ROWS)/results/sky130hd/rows/base/3_5_place_dp.odb
NUM_CORES ?= $(shell nproc)

# the generator's double-height test cell (tests/test_double.py)

$(DBL)/dbl_buf.lef: tests/cases/dbl_buf.spice $(GENERATOR) cellgen/draw.py cellgen/lef.py cellgen/magic/import.tcl .venv/stamp
	mkdir -p $(DBL)/raw $(DBL)/lib
	$(PYTHON) -m cellgen.stick $< --out $(DBL)
	$(PYTHON) -m cellgen.draw $(DBL)/dbl_buf.stick --out $(DBL)/raw
	CELL=dbl_buf SITE=unithddbl RAW=$(DBL)/raw OUT=$(DBL)/lib magic -dnull -noconsole -rcfile $(MAGICRC) cellgen/magic/import.tcl > $(DBL)/magic.log 2>&1 || (cat $(DBL)/magic.log; exit 1)
	$(PYTHON) -m cellgen.lef $(DBL)/lib/dbl_buf.gds --schematic $< --out $@

rows: $(CELLS:%=lib/%.lef)
	@test -n "$(FLOW_HOME)" || { echo "rows: FLOW_HOME is not set: it names the OpenROAD flow scripts"; exit 1; }
	$(call orfs,$(ROWS),block/rows/config.mk,$(ROWS_DB))
	@grep -h -E "DPL-0400|multi-height|Placement violations" $(ROWS)/logs/sky130hd/rows/base/3_5_place_dp.log || true
	python3 block/rows/check_rows.py $(ROWS_DB)

# the block: ORFS on a copy of sky130hd, from the structural netlist to GDS, on our committed LEF
# and Liberty and the GDS that Magic writes, timed and repaired at tt and ff; then the even-row check
# after detailed placement and on the routed block, the CLK slew check of every at_dfxtp_ov_1 after
# clock-tree synthesis and on the routed block (there at tt and at ff), and the hold check of the
# routed block at tt and ff, each with its SPEF; the hold gates that the flow put in are counted
# into cost.txt.
BLOCK ?= $(CURDIR)/build/block
BLOCK_RUN := $(BLOCK)/results/sky130hd/at_block/base
BLOCK_SOURCES := block/config.mk block/at_block.v block/at_block.sdc block/keep.tcl block/clk_slew.py block/hold.py \
  block/rows/check_rows.py
CLK_SLEW := $(PYTHON) block/clk_slew.py --platform $(BLOCK)/platform --liberty lib/at_sc_tt.lib --netlist block/at_block.v
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib
CLK_SLEW_FF := $(PYTHON) block/clk_slew.py --platform $(BLOCK)/platform --liberty lib/at_sc_ff.lib \
  --kit-liberty $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib --netlist block/at_block.v
HOLD := $(PYTHON) block/hold.py $(BLOCK_RUN)/6_final.odb --sdc $(BLOCK_RUN)/6_final.sdc --spef $(BLOCK_RUN)/6_final.spef \
  --netlist block/at_block.v
HOLD_TT := --corner tt --liberty $(BLOCK)/platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --liberty lib/at_sc_tt.lib
HOLD_FF := --corner ff --liberty $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib --liberty lib/at_sc_ff.lib

block: $(BLOCK)/6_final.gds

$(BLOCK)/6_final.gds: $(BLOCK_SOURCES) $(CELLS:%=lib/%.lef) $(CELLS:%=lib/%.gds) lib/at_sc_tt.lib lib/at_sc_ff.lib .venv/stamp
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set: it names the OpenROAD flow scripts"; exit 1; }
	$(call orfs,$(BLOCK),block/config.mk,)
	@grep -h -E "DPL-0400" $(BLOCK)/logs/sky130hd/at_block/base/3_5_place_dp.log || true
	python3 block/rows/check_rows.py $(BLOCK_RUN)/3_5_place_dp.odb
	python3 block/rows/check_rows.py $(BLOCK_RUN)/6_final.odb
	$(CLK_SLEW) $(BLOCK_RUN)/4_1_cts.odb --sdc $(BLOCK_RUN)/4_cts.sdc
	$(CLK_SLEW) $(BLOCK_RUN)/6_final.odb --sdc $(BLOCK_RUN)/6_final.sdc --spef $(BLOCK_RUN)/6_final.spef
	$(CLK_SLEW_FF) $(BLOCK_RUN)/6_final.odb --sdc $(BLOCK_RUN)/6_final.sdc --spef $(BLOCK_RUN)/6_final.spef
	$(HOLD) $(HOLD_TT) > $(BLOCK)/hold_tt.txt; status=$$?; cat $(BLOCK)/hold_tt.txt; exit $$status
	$(HOLD) $(HOLD_FF) > $(BLOCK)/hold_ff.txt; status=$$?; cat $(BLOCK)/hold_ff.txt; exit $$status
	awk '{ printf "block: ORFS took %.0f s wall and %.1f core-minutes on %s cores\n", $$1, ($$2 + $$3) / 60, "$(NUM_CORES)" }' \
	  $(BLOCK)/time.txt > $(BLOCK)/cost.txt
	test -s $(BLOCK_RUN)/6_final.v
	echo "block: $$(grep -c -E '^ *sky130_fd_sc_hd__[0-9a-z_]+ +hold[0-9]+ ' $(BLOCK_RUN)/6_final.v) hold gates" >> $(BLOCK)/cost.txt
	cat $(BLOCK)/cost.txt
	cp $(BLOCK_RUN)/6_final.odb $(BLOCK)/6_final.odb
	cp $(BLOCK_RUN)/6_final.gds $@

# developers only: the routed block drawn by KLayout with the platform's layer properties
block-picture: block
	klayout -zz -r block/picture.py -rd gds=$(BLOCK)/6_final.gds -rd lyp=$(BLOCK)/platform/sky130hd.lyp -rd out=doc/block.png

clean:
	rm -rf build $(CELLS:%=lib/%.gds) $(CELLS:%=lib/%.mag)
