# yacrdl: build the cell library's views and sign them off. `make` is the main job; `make test` is CI's.
PYTHON ?= python3
CELLS := crdl_xor2_1
SOURCES := $(filter-out yacrdl/block.py,$(wildcard yacrdl/*.py yacrdl/layout/*.py)) tech/template.toml
DECK_SOURCES := yacrdl/bench.py benches/chain_state.toml signoff/yacrdl.toml $(wildcard cells/*/ck_phases.toml)
# A cell's family: its name without the drive suffix.
family = $(patsubst %_1,%,$(patsubst %_2,%,$1))

JOBS ?= 4
LIBS := lib/yacrdl_typ_1p20V_25C.lib lib/yacrdl_slow_1p08V_125C.lib

.PHONY: all views signoff test unit loop-ci lib lib-check extracted-check update-lef update-decks pin-access block block-sta block-function clean
.DELETE_ON_ERROR:

all: views block-sta signoff

views: $(CELLS:%=build/cdl/%.cdl) $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) reports/layout_paths.md build/benches/precharge.sp build/verilog/crdl_xor2.v

.SECONDEXPANSION:
build/gds/%.gds: $$(wildcard cells/$$(call family,$$*)/*) $(SOURCES)
	$(PYTHON) -m yacrdl.cli gds $*

# The sized CDL from the hand CDL and the loop's chosen point; signoff compares it with the committed one.
build/cdl/%.cdl: $$(wildcard cells/$$(call family,$$*)/$$(call family,$$*).cdl cells/$$(call family,$$*)/chosen.toml) $(SOURCES)
	$(PYTHON) -m yacrdl.cli sized $* build/cdl

build/lef/%.lef: build/gds/%.gds
	$(PYTHON) -m yacrdl.cli lef $*

reports/layout_paths.md: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/cdl/%.cdl) tech/template.toml build/pin_access/report.txt
	$(PYTHON) -m yacrdl.cli paths $(CELLS) --pin-access build/pin_access/report.txt

# The precharge bench over every cell of signoff/yacrdl.toml that precharges on CK.
build/benches/precharge.sp: $(DECK_SOURCES)
	$(PYTHON) -m yacrdl.cli decks build/benches

# Liberty at both corners on the netlist that signoff extracts, then the specify block of each Verilog
# model from the typ file. Committed and not run in CI; CI's signoff arcs check simulates it again.
lib: $(CELLS:%=build/gds/%.gds)
	signoff extract signoff/yacrdl.toml $(CELLS)
	$(PYTHON) -m yacrdl.characterise lib $(CELLS) --jobs $(JOBS) --report reports/liberty.md
	$(PYTHON) -m yacrdl.characterise specify $(CELLS)

# The committed Liberty against fresh runs on this build's extraction, every arc at two grid points:
# signoff's arcs check simulates only the arcs whose outputs start at a rail.
lib-check: $(CELLS:%=build/gds/%.gds)
	signoff extract signoff/yacrdl.toml $(CELLS)
	$(PYTHON) -m yacrdl.characterise check $(CELLS) --jobs $(JOBS)

# The hand decks on the extraction that lib-check leaves: two energy entries and a source pin's
# capacitance against the committed Liberty.
extracted-check:
	$(PYTHON) -m pytest -q tests/extracted

# The Verilog model with its specify block from the committed Liberty; signoff compares it.
build/verilog/crdl_xor2.v: cells/crdl_xor2/crdl_xor2.v cells/crdl_xor2/liberty.toml $(LIBS) yacrdl/characterise.py
	$(PYTHON) -m yacrdl.characterise specify crdl_xor2_1 --out build/verilog

# The detailed router's pin access on every built LEF, each cell placed between kit cells in CoreSite
# rows with the ORFS platform's tracks. Its table goes into the report "Layout paths", so `make` runs it.
pin-access: build/pin_access/report.txt

# Two of the seven x offsets to the platform's tracks in an R0 and an MX row keep CI's run to minutes;
# every offset, PIN_ACCESS_PHASES=7, took 27 min on an earlier LEF of crdl_xor2_1 and 28 s on the 23-site
# cell with MP8.
PIN_ACCESS_PHASES ?= 2
export PIN_ACCESS_PHASES

# A pin in a layout:pin_access row of signoff/pending is a known miss; any other miss fails.
build/pin_access/report.txt: $(CELLS:%=build/lef/%.lef) flow/pin_access.tcl
	rm -rf build/pin_access
	mkdir -p build/pin_access
	PIN_ACCESS_LEFS="$(CELLS:%=build/lef/%.lef)" openroad -exit -no_init -log build/pin_access/openroad.log \
		flow/pin_access.tcl > /dev/null || { tail -n 20 build/pin_access/openroad.log; exit 1; }
	$(PYTHON) -m yacrdl.pin_access build/pin_access/report.txt --pending signoff/pending

# The committed LEF and deck are the built ones; signoff's rebuilt check compares them.
update-lef: $(CELLS:%=build/lef/%.lef)
	cp $^ lef/

update-decks: build/benches/precharge.sp
	cp $^ benches/

# THE ROUTED BLOCK
# ORFS runs from its own Makefile in build/block/orfs, so nothing is written under $FLOW_HOME. Each run
# starts clean, because ORFS does not track its configuration. The final database, GDS, SPEF and
# netlist are copied to build/block/.
BLOCK_CORES ?= 2
BLOCK_WORK := $(CURDIR)/build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/crdl_block/base
BLOCK_FINAL := build/block/6_final.odb build/block/6_final.gds build/block/6_final.spef build/block/6_final.v
ORFS = $(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES)

block: $(BLOCK_FINAL)

BLOCK_SOURCES := $(addprefix flow/block/,config.mk crdl_block.v constraint.sdc synth.tcl keep.tcl release.tcl delay_calc.tcl)

$(BLOCK_FINAL) &: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) $(BLOCK_SOURCES) $(LIBS)
	$(PYTHON) -m yacrdl.block check
	rm -rf build/block
	mkdir -p $(BLOCK_WORK)
	$(ORFS) finish > build/block/flow.txt 2>&1 || { tail -n 30 build/block/flow.txt; exit 1; }
	cp $(BLOCK_FINAL:build/block/%=$(BLOCK_RESULTS)/%) build/block/

# Static timing of the routed block at both corners, on the SPEF that ORFS extracts with the platform's
# rules, then the table for the report "Routed block"; each violation kind is a row of signoff/pending.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
BLOCK_CORNERS := typ_1p20V_25C slow_1p08V_125C

block-sta: $(BLOCK_FINAL)
	rm -rf build/block/sta
	mkdir -p build/block/sta
	for corner in $(BLOCK_CORNERS); do \
		BLOCK_STA_CORNER=$$corner BLOCK_STA_DIR=build/block/sta BLOCK_STA_SDC=flow/block/constraint.sdc \
		BLOCK_STA_ODB=build/block/6_final.odb BLOCK_STA_SPEF=build/block/6_final.spef \
		BLOCK_STA_LIBS="$(KIT_LIB)/sg13g2_stdcell_$$corner.lib lib/yacrdl_$$corner.lib" \
		openroad -exit -no_init -threads 1 -log build/block/sta/$$corner.log flow/block/sta.tcl > /dev/null \
		|| { tail -n 20 build/block/sta/$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m yacrdl.block sta --dir build/block/sta --pending signoff/pending --out build/block/sta/table.md

# The block's function at transistor level: every cell of a flat netlist as its extraction, both corners
# at once, one ngspice thread each. BLOCK_NETLIST=build/blocksim/flat.v runs it on the hand netlist.
BLOCK_NETLIST ?= build/block/6_final.v
block-function: $(BLOCK_NETLIST) $(CELLS:%=build/gds/%.gds)
	cells=$$($(PYTHON) -m yacrdl.blocksim cells $(BLOCK_NETLIST)) && signoff extract signoff/yacrdl.toml $$cells
	$(PYTHON) -m yacrdl.blocksim run $(BLOCK_NETLIST) --jobs 2
	$(PYTHON) -m yacrdl.blocksim check build/blocksim --pending signoff/pending

KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
build/blocksim/flat.v: flow/block/crdl_block.v lib/yacrdl_typ_1p20V_25C.lib
	mkdir -p build/blocksim
	yosys -q -p "read_liberty -lib $(KIT_LIBERTY); read_liberty -lib lib/yacrdl_typ_1p20V_25C.lib; \
		read_verilog $<; hierarchy -top crdl_block; flatten; write_verilog -noattr $@"

signoff: views $(BLOCK_FINAL)
	signoff run signoff/yacrdl.toml

unit:
	$(PYTHON) -m pytest -q tests --ignore=tests/extracted

# The loop on a small draw, twice with the same seed: the two records must be equal (DR-10).
# Both runs take the same command, so the records' header lines are equal too. Both phase ends are
# 5 ns, the shortest CK phases crdl_xor2_1 claims: the check is that a run repeats, and the 50 ns end
# would take most of CI's time.
LOOP_CI := --n 2 --k 1 --high-ns 5 5 --low-ns 5 5 --out build/loop_ci/run
loop-ci:
	rm -rf build/loop_ci
	$(PYTHON) -m yacrdl.loop crdl_xor2_1 $(LOOP_CI)
	mv build/loop_ci/run build/loop_ci/first
	$(PYTHON) -m yacrdl.loop crdl_xor2_1 $(LOOP_CI)
	mv build/loop_ci/run build/loop_ci/second
	cmp build/loop_ci/first/crdl_xor2_1/records.csv build/loop_ci/second/crdl_xor2_1/records.csv
	cmp build/loop_ci/first/crdl_xor2_1/pareto.csv build/loop_ci/second/crdl_xor2_1/pareto.csv

test: unit all lib-check extracted-check loop-ci block-function

clean:
	rm -rf build
