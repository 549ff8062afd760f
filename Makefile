SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:
.SECONDEXPANSION:

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# A cell is drawn once its folder holds its generator call.
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/uxt_*/uxt_*.tcl)))))
LAYOUT := $(wildcard layout/*.tcl)

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

# The kit's technology LEF with our relaxed rules: the router's copy and
# the copy that a GDS is written from.
KIT_TLEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
TLEF := build/lef/uxtaper_route.tlef build/lef/uxtaper_layout.tlef

# Every step reports its wall and CPU time and when it started, so that
# the budget and the idle cores can be read from any log of make check.
timed = TIMEFORMAT="make $@: %R s wall, %U s user, %S s sys, from $$(date +%s.%N)"; time

.PHONY: all netlists layouts gds lef views sizing test check power clean

all: views

# SCHEMATIC NETLISTS
netlists: $(SPICE)

build/spice/%.spice: cells/$$*/$$*.sch
	@mkdir -p build/spice $(HOME)/.xschem
	@$(timed) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set lvs_netlist 1; set top_subckt 1" \
		-o build/spice -N $*.spice $< > build/spice/$*.xschem.txt 2>&1
	@grep -q "^.subckt $* " $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }

# LAYOUTS
# One Magic run a cell writes its .mag, GDS and LEF together.
layouts gds lef: $(GDS)

build/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT)
	@mkdir -p build/mag build/gds build/lef
	@$(timed) CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl > build/mag/$*.magic.txt 2>&1 \
		|| { cat build/mag/$*.magic.txt; exit 1; }
	@test -s build/lef/$*.lef

build/lef/%.lef: build/gds/%.gds
	@test -s $@

# STRUCTURES
# Rings from structures/ring.tcl: the netlist of cell instances that LVS
# compares with, and one Magic run a ring for its .mag, GDS and LEF.
RINGS := uxt_inv_1 uxt_inv_2 uxt_inv_4 uxt_inv_8 uxt_inv_16 uxt_buf_4 uxt_buf_8 uxt_clkbuf_8 uxt_clkbuf_16
RING_NAMES := $(RINGS:uxt_%=uxt_ring_%)
STRUCTURE_SPICE := $(RING_NAMES:%=build/spice/%.spice)
STRUCTURE_GDS := $(RING_NAMES:%=build/gds/%.gds)
STRUCTURE_LEF := $(RING_NAMES:%=build/lef/%.lef)
STRUCTURE_CODE := structures/ring.tcl structures/floorplan.tcl

.PHONY: structures

build/spice/uxt_ring_%.spice: $(STRUCTURE_CODE) $(SPICE)
	@$(timed) tclsh structures/ring.tcl uxt_$* $@

build/gds/uxt_ring_%.gds: structures/build.tcl $(STRUCTURE_CODE) layout/magic.tcl $(GDS)
	@mkdir -p build/mag
	@$(timed) RINGS=uxt_$* magic -dnull -noconsole -rcfile $(MAGICRC) structures/build.tcl > build/mag/uxt_ring_$*.magic.txt 2>&1 \
		|| { cat build/mag/uxt_ring_$*.magic.txt; exit 1; }
	@test -s build/lef/uxt_ring_$*.lef

build/lef/uxt_ring_%.lef: build/gds/uxt_ring_%.gds
	@test -s $@

# Chains from structures/chain.tcl: for each stated load the chain that the
# chooser builds and the rejected one, each with its netlist of cell
# instances, its Verilog model and one Magic run for its views. The
# chooser reads the committed typical Liberty.
CHAIN_LOADS := 100ff 300ff 1000ff
CHAINS := $(foreach load,$(CHAIN_LOADS),uxt_chain_$(load) uxt_chain_$(load)_alternate)
CHAIN_CODE := structures/chain.tcl structures/walk.tcl lib/uxtaper__tt_025C_1v80.lib
STRUCTURE_SPICE += $(CHAINS:%=build/spice/%.spice)
STRUCTURE_GDS += $(CHAINS:%=build/gds/%.gds)
STRUCTURE_LEF += $(CHAINS:%=build/lef/%.lef)
CHAIN_VERILOG := $(CHAINS:%=build/verilog/%.v)
CHAIN_EXTRACTED := $(CHAINS:%=build/extracted/%.spice)

structures: $(STRUCTURE_SPICE) $(STRUCTURE_GDS) $(CHAIN_VERILOG)

build/spice/uxt_chain_%.spice: $(CHAIN_CODE) $(SPICE)
	@$(timed) tclsh structures/chain.tcl spice uxt_chain_$* $@

build/verilog/uxt_chain_%.v: $(CHAIN_CODE)
	@$(timed) tclsh structures/chain.tcl verilog uxt_chain_$* $@

build/gds/uxt_chain_%.gds: structures/build.tcl $(STRUCTURE_CODE) $(CHAIN_CODE) structures/chain_floorplan.tcl layout/magic.tcl $(GDS)
	@mkdir -p build/mag
	@$(timed) CHAINS=uxt_chain_$* magic -dnull -noconsole -rcfile $(MAGICRC) structures/build.tcl > build/mag/uxt_chain_$*.magic.txt 2>&1 \
		|| { cat build/mag/uxt_chain_$*.magic.txt; exit 1; }
	@test -s build/lef/uxt_chain_$*.lef

build/lef/uxt_chain_%.lef: build/gds/uxt_chain_%.gds
	@test -s $@

# COMMITTED VIEWS
# The Liberty keeps the time of its build, because the chains read it.
views: netlists layouts structures liberty verilog $(TLEF)
	@$(timed) { mkdir -p lef lib verilog && rm -f lef/uxt_*.lef lef/*.tlef lib/uxtaper__*.lib verilog/uxt_chain_*.v \
		&& cp $(LEF) $(STRUCTURE_LEF) $(TLEF) lef/ && cp -p build/lib/uxtaper__*.lib lib/ \
		&& cp build/verilog/uxtaper.v $(CHAIN_VERILOG) verilog/; }

# SIZING RUNS
# The ngspice runs on schematic netlists that set the widths in doc/cells.md.
# A cell is sized before it is drawn, so every schematic is netlisted here.
SCHEMATICS := $(sort $(notdir $(basename $(wildcard cells/uxt_*/uxt_*.sch))))

sizing: $(SCHEMATICS:%=build/spice/%.spice)
	@mkdir -p build/sizing
	@echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/sizing/models.spice
	@cp build/sizing/models.spice build/sizing/models_tt.spice
	@echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss" > build/sizing/models_ss.spice
	@$(timed) for bench in cells/*/fall.spice cells/*/ramps_*.spice cells/*/balance.spice cells/*/sweep.spice cells/*/capture*.spice; do \
		echo "$$bench"; ngspice -b $$bench > build/sizing/$$(basename $$(dirname $$bench))_$$(basename $$bench .spice).txt 2>&1 || exit 1; \
		grep -E "^load" build/sizing/$$(basename $$(dirname $$bench))_$$(basename $$bench .spice).txt || exit 1; \
	done

# CHECKS
# make check runs as many steps at once as make -j allows. The signoff run
# is the longest step, so it starts as soon as the views, the block and the
# chains' extractions are built, and the other checks go on beside it in
# the order of check's prerequisites. The bank's analog run waits for the
# Liberty, so that it does not hold back the views. The chain bench reads
# the rejected chain's extraction beside the built one's, which signoff
# passes it. The comparison with the kit runs outside make check (README).
.PHONY: unit-tests check-power check-yield signoff-run

test:
	@$(timed) tclsh tests/all.tcl

unit-tests: views $$(EXTRACTED) $(CHAIN_EXTRACTED)
	@$(timed) tclsh tests/all.tcl

check-power: views
	@$(MAKE) --no-print-directory power

check-yield: views block
	@$(MAKE) --no-print-directory yield

signoff-run: views block $(CHAIN_EXTRACTED)
	@$(timed) signoff run signoff/uxtaper.toml

check: signoff-run unit-tests check-power check-yield bank-analog-ci

# POWER REPORT
# OpenSTA's timing and power reports on the bank from the committed views at
# every corner, as a user's flow would read them.
power:
	@$(timed) tclsh char/power.tcl block/uxt_bank.v uxt_bank build/power

# YIELD CHECK
# The relaxed-rule deck on every built GDS. Structures and the block append
# their GDS to YIELD_GDS. The check builds nothing, so a missing GDS fails.
YIELD_GDS += $(GDS) $(STRUCTURE_GDS)
DEMO := build/yield-demo

.PHONY: yield yield-demo

yield:
	@$(timed) tclsh rules/yield.tcl $(YIELD_GDS)

# The first yield fault in a copy of the project: signoff's DRC and LVS pass
# on it and the yield check of the cells must fail. The copy leaves out
# build/ and .git, so the block is not built there.
yield-demo:
	@$(timed) { \
		rm -rf $(DEMO) && mkdir -p $(DEMO); \
		rsync -a --exclude=/build --exclude=/.git ./ $(DEMO)/; \
		patch -s -d $(DEMO) -p1 < tests/faults/one_cut_removed.patch; \
		$(MAKE) -C $(DEMO) --no-print-directory -j3 netlists layouts > $(DEMO).build.txt 2>&1; \
		(cd $(DEMO) && signoff run signoff/uxtaper.toml --only drc,lvs -v) > $(DEMO).signoff.txt 2>&1 \
			|| { cat $(DEMO).signoff.txt; exit 1; }; \
		grep -E "^(PASS|OPEN|FAIL) |uxt_inv_1:|^SIGNOFF" $(DEMO).signoff.txt; \
		if (cd $(DEMO) && tclsh rules/yield.tcl $(GDS)) > $(DEMO).yield.txt 2>&1; then \
			echo "yield-demo: the yield check passed on the faulted copy"; exit 1; \
		fi; \
		grep "^yield: " $(DEMO).yield.txt; \
		grep -q "^yield: uxt_inv_1 has 1 marker of cuts.diff" $(DEMO).yield.txt \
			|| { echo "yield-demo: the yield check did not mark the removed licon"; exit 1; }; }

# CHARACTERISATION
# Liberty of every drawn cell at the corners of the locked limits, merged in
# the order of CELLS, and Verilog models from the typical Liberty. liberty
# characterises only what is stale; char does every cell again, or one cell
# at one corner with CELL= and CORNER=, and merges.
WORKERS ?= $(shell nproc)
TYPICAL := tt_025C_1v80
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: extracted liberty verilog char

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	@$(timed) signoff extract signoff/uxtaper.toml $*

liberty: extracted
	@$(timed) tclsh char/char.tcl -workers $(WORKERS) $(CELLS)

verilog: liberty
	@$(timed) tclsh char/lib2v.tcl build/lib/uxtaper__$(TYPICAL).lib build/verilog/uxtaper.v

char: extracted
	@$(timed) tclsh char/char.tcl -force -workers $(WORKERS) $(if $(CELL),-only "$(CELL)") \
		$(if $(CORNER),-corners "$(CORNER)") $(CELLS)

# KIT COMPARISON
# The kit's cells of the same function and drive, extracted from the kit's
# GDS by signoff with study/kit.toml into a folder of their own, run beside
# ours on one bench. The study fails while uxt_inv_8 or uxt_inv_16 has more
# resistance from pin A to its gates than the kit's cell.
KIT_PAIRS := inv_1 inv_2 inv_4 inv_8 inv_16 buf_4 buf_8 clkbuf_8 clkbuf_16 nand2_1
KIT_EXTRACTED := $(KIT_PAIRS:%=build/study/kit/sky130_fd_sc_hd__%.spice)
COMPARE_WORKERS ?= 2

.PHONY: compare

$(KIT_EXTRACTED) &: study/kit.toml
	@mkdir -p build/study/kit
	@$(timed) signoff extract study/kit.toml --to build/study/kit

compare: $(EXTRACTED) $(KIT_EXTRACTED)
	@$(timed) tclsh study/compare.tcl -workers $(COMPARE_WORKERS)


# TAPER STUDY
# The stage delay of uxt_inv_1, uxt_inv_4 and uxt_inv_16 against fanout at
# both corners, six ngspice sessions two at a time. It writes doc/taper.svg
# and build/study/taper/table.md, the table of doc/taper.md, and prints its
# CPU time. signoff runs the same sessions as the bench taper.
TAPER_CELLS := uxt_inv_1 uxt_inv_4 uxt_inv_16

.PHONY: taper

taper: $(TAPER_CELLS:%=build/extracted/%.spice)
	@$(timed) tclsh study/taper.tcl

# ROUTED BLOCK
# uxt_bank from the drawn cells: the Verilog writer and its bench, then
# OpenROAD places and routes it and Magic writes its GDS. The committed
# Verilog is a view, and the block is built before signoff judges it.
BLOCK := build/block
YIELD_GDS += $(BLOCK)/uxt_bank.gds

.PHONY: block bank-bench bank-view

block: bank-bench $(BLOCK)/uxt_bank.gds

bank-bench: $(BLOCK)/uxt_bank.v
	@$(timed) tclsh block/bench.tcl $< $(BLOCK)/bench $(CELLS)

bank-view: $(BLOCK)/uxt_bank.v
	@$(timed) cp $< block/uxt_bank.v

views: bank-view

$(BLOCK)/uxt_bank.v: block/bank.tcl structures/ring.tcl $(LEF)
	@$(timed) tclsh block/bank.tcl $@ $(CELLS)

$(TLEF) &: block/techlef.tcl layout/rules.tcl layout/rulebook.tcl
	@$(timed) tclsh block/techlef.tcl $(KIT_TLEF) $(TLEF)

# The flow and the GDS script read every LEF and layout of build/, the
# structures' too, so under make -j they wait for all of them.
$(BLOCK)/uxt_bank.odb: block/flow.tcl $(BLOCK)/uxt_bank.v $(TLEF) $(LEF) $(STRUCTURE_LEF)
	@$(timed) openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.txt 2>&1 || { tail -30 $(BLOCK)/flow.txt; exit 1; }
	@grep "^block:" $(BLOCK)/flow.txt
	@grep "^Total wire length =" $(BLOCK)/flow.txt | tail -1 | sed "s/^/block: /"

$(BLOCK)/uxt_bank.gds: block/gds.tcl $(BLOCK)/uxt_bank.odb $(TLEF) $(GDS) $(STRUCTURE_GDS)
	@$(timed) magic -dnull -noconsole -rcfile $(MAGICRC) block/gds.tcl > $(BLOCK)/gds.txt 2>&1 \
		|| { tail -30 $(BLOCK)/gds.txt; exit 1; }

# BANK IN NGSPICE
# signoff extract gives the routed bank's netlist with parasitics through
# block/analog_bank.toml, because signoff/uxtaper.toml holds the bank only
# under [routed]. Each address then runs once in ngspice at tt, and
# bank-analog runs them all, about 139 CPU-min. One run costs 4 to 14
# CPU-min and holds 3.3 GB, so make check runs address 6 alone, the
# cheapest ring that meets its limit, the restored buffer ring of uxt_buf_8.
BANK_ANALOG := $(BLOCK)/analog
BANK_ANALOG_CI := 6

.PHONY: bank-analog bank-analog-ci

$(BANK_ANALOG)/uxt_bank.schematic.spice: block/analog.tcl $(BLOCK)/uxt_bank.v $(SPICE)
	@$(timed) tclsh block/analog.tcl -schematic $(BLOCK)/uxt_bank.v $@

$(BANK_ANALOG)/uxt_bank.spice: block/analog_bank.toml $(BANK_ANALOG)/uxt_bank.schematic.spice $(BLOCK)/uxt_bank.gds
	@$(timed) signoff extract block/analog_bank.toml uxt_bank --to $(BANK_ANALOG) --out $(BANK_ANALOG)/signoff

# The walk on the bank's wiring reads the built typical Liberty.
bank-analog: $(BANK_ANALOG)/uxt_bank.spice $(BLOCK)/uxt_bank.gds liberty
	@$(timed) tclsh block/analog.tcl

bank-analog-ci: $(BANK_ANALOG)/uxt_bank.spice $(BLOCK)/uxt_bank.gds liberty
	@$(timed) tclsh block/analog.tcl $(BANK_ANALOG_CI)


clean:
	rm -rf build
