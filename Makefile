# ------------------------------------------------------------------------------------------------
# Makefile: builds, checks and sign-off of the ebret cells
# ------------------------------------------------------------------------------------------------
# `make check` is the test command and ends with signoff, whole.
CELLS := INV_X1 CE2_X1 CECG2_X1 HLRFF_X1 FILL_X1 FILL_X2 FILL_X4
HARDENED := HLRFF_X1
SITE := ebret_site
EBRET := target/release/ebret

# ------------------------------------------------------------------------------------------------
# Python: build/venv, over a Python with the klayout module
# ------------------------------------------------------------------------------------------------
# Recipes run the venv's python by its absolute path, because signoff's bench commands and fault
# copies run `ebret seu` under $PYTHON_EXE from other folders. The venv is made before any goal,
# over $PYTHON_EXE when given, else over the first python3 that imports klayout.db. A given
# PYTHON_EXE that is another clone's build/venv is used as it is: a fault copy inherits the outer
# run's venv that way.
VENV         := $(CURDIR)/build/venv
PYTHON_GIVEN := $(filter-out $(VENV)/bin/python3 build/venv/bin/python3 ./build/venv/bin/python3,$(PYTHON_EXE))
PYTHON_FOUND  = $(shell for p in python3 /usr/bin/python3; do "$$p" -c 'import klayout.db' 2>/dev/null && command -v "$$p" && break; done)
.DEFAULT_GOAL := all

ifneq ($(filter %/build/venv/bin/python3,$(PYTHON_GIVEN)),)
override PYTHON_EXE := $(PYTHON_GIVEN)
else
override PYTHON_EXE := $(VENV)/bin/python3
ifneq ($(MAKECMDGOALS),clean)
include $(VENV)/ebret.mk
endif
endif
export PYTHON_EXE

# a venv left half made has no pip of its own (the base's pip still answers), so it is made again
$(VENV)/ebret.mk: tests/requirements.txt
	@base='$(or $(PYTHON_GIVEN),$(PYTHON_FOUND))'; \
	test -n "$$base" || { echo "venv: no Python with the klayout module; set PYTHON_EXE" >&2; exit 1; }; \
	"$$base" -c 'import klayout.db' || { echo "venv: $$base has no klayout module" >&2; exit 1; }; \
	if ! { test -x $(VENV)/bin/pip && $(VENV)/bin/python3 -m pip --version >/dev/null 2>&1; }; then \
	  echo "venv: $(VENV) over $$base"; \
	  rm -rf $(VENV) && "$$base" -m venv --system-site-packages $(VENV); \
	fi
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r tests/requirements.txt
	$(VENV)/bin/python3 -c 'import klayout.db, pytest, matplotlib'
	@echo '# build/venv holds tests/requirements.txt over a Python with klayout' > $@

JOBS ?= $(shell nproc)
STAGE := bash scripts/stage.sh
SOURCES := Cargo.toml Cargo.lock $(wildcard crates/*/Cargo.toml crates/*/src/*.rs)
TECH := tech/sg13g2.toml tech/template.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef

# Liberty per corner and Verilog with specify delays from the typ Liberty
CHARACTERISED := INV_X1 CE2_X1 CECG2_X1 HLRFF_X1
LIB_typ  := build/lib/ebret_typ_1p20V_25C.lib
LIB_slow := build/lib/ebret_slow_1p08V_125C.lib
LIB_fast := build/lib/ebret_fast_1p32V_m40C.lib
LIBS     := $(LIB_typ) $(LIB_slow) $(LIB_fast)
VERILOG  := $(CELLS:%=build/verilog/%.v)
CHAR_INPUTS := $(CHARACTERISED:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CELLS:%=cells/%.cdl) \
               $(CELLS:%=cells/%.v) tech/char.toml scripts/char.py scripts/seu.py signoff/ebret.limits.toml $(EBRET)

.PHONY: all check test fault-patches views liberty compare spacing energy seu-all seu-kit block block-sim measured clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF)

$(EBRET): $(SOURCES)
	$(STAGE) cargo-build cargo build --release --locked
	@touch $@

# one ebret call writes a cell's GDS, LEF and CDL together
build/gds/%.gds build/lef/%.lef build/cdl/%.cdl: cells/%.sym cells/%.cdl $(TECH) $(EBRET)
	$(EBRET) build cells/$*.sym -o build

build/lef/$(SITE).lef: $(TECH) $(EBRET)
	$(EBRET) site -o build

# committed views; signoff's rebuilt compares them with build/lef, build/lib and build/verilog
views: $(LEF) $(LIBS) $(VERILOG)
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# each corner with every worker, or with a third of them where make check runs the three side by
# side: ngspice processes beyond the cores cost core time and save no wall time
CHAR_JOBS ?= $(JOBS)

$(LIB_typ): $(CHAR_INPUTS)
	$(STAGE) char-typ $(EBRET) char --corner typ --jobs $(CHAR_JOBS)

$(LIB_slow): $(CHAR_INPUTS)
	$(STAGE) char-slow $(EBRET) char --corner slow --jobs $(CHAR_JOBS)

$(LIB_fast): $(CHAR_INPUTS)
	$(STAGE) char-fast $(EBRET) char --corner fast --jobs $(CHAR_JOBS)

# the typ characterisation writes the Verilog too
$(VERILOG): $(LIB_typ)
	@test -f $@ || { echo "$@ missing after ebret char --corner typ"; exit 1; }

liberty: $(LIBS) $(VERILOG)

# the typ Liberty against the kit's, outside check
build/compare/kit_typ.md: $(LIB_typ) scripts/compare_kit.py
	@mkdir -p build/compare
	$(PYTHON_EXE) scripts/compare_kit.py > $@.part && mv $@.part $@ && cat $@

compare: build/compare/kit_typ.md

# on a failure the report's lines of the failing cells are printed, not only make's error
build/taps/report.txt: $(GDS) $(CELLS:%=cells/%.cdl) scripts/tap_devices.py
	@mkdir -p build/taps
	@if $(STAGE) tap-devices $(PYTHON_EXE) scripts/tap_devices.py --jobs $(JOBS) --gds 'build/gds/{cell}.gds' --cdl 'cells/{cell}.cdl' $(CELLS) > $@.part; then \
	  mv $@.part $@; cat $@; \
	else \
	  echo "tap-devices failed; the failing cells' lines of $@.part:"; \
	  awk '/^== /{show = / FAIL /} show || /^FAIL |^tap_devices:/' $@.part; exit 1; \
	fi

# redundant-spacing rule of tech/redundant_spacing.toml on each hardened cell
build/spacing/%.csv: build/gds/%.gds cells/%.cdl cells/%.seu tech/redundant_spacing.toml scripts/redundant_spacing.py
	$(STAGE) spacing-$* $(PYTHON_EXE) scripts/redundant_spacing.py $*

spacing: $(HARDENED:%=build/spacing/%.csv)

# extracted netlists, as signoff extracts them for its benches
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/ebret.toml $* --out build/extract/$*

build/extracted/sg13g2_dfrbpq_1.spice:
	signoff extract signoff/ebret.toml sg13g2_dfrbpq_1 --out build/extract/sg13g2_dfrbpq_1

# dynamic hold of HLRFF_X1 at ff 1.32 V and ss 1.08 V, 125 C; sh -c keeps the stage line out of
# the figures file
build/dynamic_hold/HLRFF_X1.txt: build/extracted/HLRFF_X1.spice build/extracted/INV_X1.spice scripts/dynamic_hold.py scripts/seu.py
	@mkdir -p build/dynamic_hold
	$(STAGE) dynamic-hold sh -c '$(PYTHON_EXE) scripts/dynamic_hold.py HLRFF_X1 --jobs $(JOBS) > $@.part'
	@mv $@.part $@; cat $@

# keeperless drift of HLRFF_X1's Q against the hiz_hold bench's hold
build/keeper_drift/report.txt: build/extracted/HLRFF_X1.spice build/extracted/INV_X1.spice benches/hiz_hold.sp signoff/ebret.limits.toml scripts/keeper_drift.py
	@mkdir -p build/keeper_drift
	$(STAGE) keeper-drift sh -c '$(PYTHON_EXE) scripts/keeper_drift.py > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

# keeper loop's critical charge on Q at slow, 125 C, against the hiz_hold bench's disturbance
build/keeper_charge/report.txt: build/extracted/HLRFF_X1.spice build/extracted/INV_X1.spice benches/hiz_hold.sp signoff/ebret.limits.toml scripts/keeper_charge.py scripts/keeper_drift.py
	@mkdir -p build/keeper_charge
	$(STAGE) keeper-charge sh -c '$(PYTHON_EXE) scripts/keeper_charge.py --jobs $(JOBS) > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

# HLRFF_X1's Liberty leakage in every state at typ, slow and fast against gear transients of its own
build/leakage_check/HLRFF_X1.txt: $(LIBS) build/extracted/HLRFF_X1.spice tech/char.toml scripts/leakage_check.py scripts/char.py
	$(STAGE) leakage-check $(PYTHON_EXE) scripts/leakage_check.py HLRFF_X1 --jobs $(JOBS)

# HLRFF_X1's setup and hold of the Liberty's slowest CLK column against converged searches of its own
build/constraint_check/HLRFF_X1.txt: $(LIBS) build/extracted/HLRFF_X1.spice tech/char.toml scripts/constraint_check.py scripts/char.py
	@mkdir -p build/constraint_check
	$(STAGE) constraint-check sh -c '$(PYTHON_EXE) scripts/constraint_check.py HLRFF_X1 --jobs $(JOBS) > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

# energy per cycle beside the kit flip-flop at typ, as signoff's energy bench runs it, and its
# idle figure against a hand sum of C V^2 over the clock nets
build/energy/report.txt: build/extracted/HLRFF_X1.spice build/extracted/INV_X1.spice build/extracted/sg13g2_dfrbpq_1.spice \
                         scripts/energy.py scripts/seu.py signoff/ebret.limits.toml
	@mkdir -p build/energy
	$(STAGE) energy sh -c '$(PYTHON_EXE) scripts/energy.py --jobs 3 > $@.part'
	@mv $@.part $@; cat $@

build/energy/hand.txt: build/energy/report.txt build/extracted/HLRFF_X1.spice cells/HLRFF_X1.seu scripts/energy_hand.py scripts/hand.py
	$(STAGE) energy-hand sh -c '$(PYTHON_EXE) scripts/energy_hand.py > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

energy: build/energy/hand.txt

# strikes outside CI: every pair of HLRFF_X1's nodes, and the kit flip-flop's single nodes
seu-all: $(EBRET) build/extracted/HLRFF_X1.spice build/extracted/INV_X1.spice build/spacing/HLRFF_X1.csv
	$(STAGE) seu-all $(EBRET) seu HLRFF_X1 --corner typ --pairs all --no-singles --jobs $(JOBS)

seu-kit: $(EBRET) build/extracted/sg13g2_dfrbpq_1.spice build/extracted/INV_X1.spice
	$(STAGE) seu-kit $(EBRET) seu sg13g2_dfrbpq_1 --corner typ --no-seu --clock clkneg --clock clkpos \
	  --tie RESET_B=1 --pairs none --jobs $(JOBS)

# ------------------------------------------------------------------------------------------------
# Block: the release-1 shift register through OpenROAD-flow-scripts
# ------------------------------------------------------------------------------------------------
PLATFORM      := build/platform/ebret
BLOCK         := build/block/shift8
BLOCK_SOURCES := block/shift8/config.mk block/shift8/constraint.sdc block/shift8/steps_off.tcl block/shift8/shift8.v

# The kit's flow platform with the built LEF and GDS and the committed Liberty. The committed
# Liberty lets the flow run beside characterisation, and signoff's rebuilt holds it equal to the
# built one; block_timing.py reads the built Liberty.
COMMITTED_LIBS := $(LIBS:build/lib/%=lib/%)

$(PLATFORM)/config.mk: scripts/platform.sh $(wildcard block/platform/*) $(LEF) $(COMMITTED_LIBS) $(GDS)
	bash scripts/platform.sh $(PLATFORM) build lib

$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.v $(BLOCK)/6_final.spef &: $(PLATFORM)/config.mk $(BLOCK_SOURCES) scripts/block_flow.sh
	$(STAGE) block-flow bash scripts/block_flow.sh shift8 $(JOBS)

# cell count, area, route and antenna figures of the flow's run
$(BLOCK)/report.txt: $(BLOCK)/6_final.odb scripts/block_report.py signoff/pending
	$(STAGE) block-report sh -c '$(PYTHON_EXE) scripts/block_report.py > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

# the source and the routed netlist in Icarus against the bench's reference model
build/block_sim/report.txt: $(BLOCK_SOURCES) $(BLOCK)/6_final.v block/shift8/shift8_tb.v $(CELLS:%=verilog/%.v) scripts/block_sim.sh
	@mkdir -p build/block_sim
	$(STAGE) block-sim sh -c '{ bash scripts/block_sim.sh build/block_sim/source && \
	  bash scripts/block_sim.sh --netlist $(BLOCK)/6_final.v build/block_sim/routed; } > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

# least clock period per corner from OpenSTA, and the longest from HLRFF_X1's dynamic hold
build/block_timing/report.txt: $(BLOCK)/6_final.v $(BLOCK)/6_final.spef $(LIBS) build/dynamic_hold/HLRFF_X1.txt scripts/block_timing.py
	@mkdir -p build/block_timing
	$(STAGE) block-timing sh -c '$(PYTHON_EXE) scripts/block_timing.py > $@.part; status=$$?; cat $@.part; exit $$status'
	@mv $@.part $@

# CE2_X1 enable filter on the routed block in ngspice at typ, slow and fast (three cores), and
# beside it the tests that need the routed block, one of which plants a bypassed filter in a copy
# of the routed netlist (one core)
build/enable_filter/report.txt: $(BLOCK)/6_final.v $(BLOCK)/6_final.spef $(CHARACTERISED:%=build/extracted/%.spice) \
                                $(CHARACTERISED:%=cells/%.cdl) signoff/ebret.limits.toml scripts/enable_filter.py \
                                scripts/keeper_drift.py scripts/seu.py tests/test_enable_filter.py
	@mkdir -p build/enable_filter
	$(STAGE) enable-filter sh -c '$(PYTHON_EXE) -m pytest -q -p no:cacheprovider -m routed tests/test_enable_filter.py \
	  > build/enable_filter/planted.txt 2>&1 & planted=$$!; \
	  $(PYTHON_EXE) scripts/enable_filter.py > $@.part; status=$$?; \
	  wait $$planted || status=1; cat $@.part build/enable_filter/planted.txt; exit $$status'
	@mv $@.part $@

block: $(BLOCK)/report.txt build/block_sim/report.txt build/block_timing/report.txt build/enable_filter/report.txt

block-sim: build/block_sim/report.txt

# every fault patch must still apply to the sources, since a stale patch plants nothing
FAULT_PATCHES ?= $(wildcard tests/faults/*.patch)
fault-patches:
	@for p in $(FAULT_PATCHES); do \
	  patch -p1 --dry-run --batch --fuzz=0 -s < $$p > /dev/null || { echo "fault patch $$p does not apply to the sources"; exit 1; }; \
	  echo "fault patch $$p applies"; \
	done

# the script tests build and extract cells of their own from the built GDS
test: fault-patches $(EBRET) $(GDS)
	$(STAGE) cargo-test cargo test --release --locked
	$(STAGE) script-tests $(PYTHON_EXE) -m pytest -q -p no:cacheprovider -m "not routed" tests

# After the tests and the extractions, one make runs the three Liberty corners with their leakage
# and constraint checks, the hold reports, the energy bench and the block side by side, since none of them keeps
# every core busy alone. The script tests run before it, because their tools' time-outs are in
# seconds.
MEASURED := liberty build/leakage_check/HLRFF_X1.txt build/constraint_check/HLRFF_X1.txt build/dynamic_hold/HLRFF_X1.txt \
            build/keeper_drift/report.txt build/keeper_charge/report.txt build/energy/hand.txt block

measured:
	$(MAKE) --no-print-directory -j4 --output-sync=target CHAR_JOBS=$(shell echo $$(( ($(JOBS) + 2) / 3 ))) $(MEASURED)

# signoff runs the strike benches, which drive D and CLK through the extracted INV_X1; their run
# counts and core-minutes are in the benches' logs
check: test all build/taps/report.txt spacing $(CHARACTERISED:%=build/extracted/%.spice) build/extracted/sg13g2_dfrbpq_1.spice measured
	$(STAGE) signoff signoff run signoff/ebret.toml
	@echo "strike benches, runs and core-minutes by stage:"
	@grep -h " runs, " build/signoff/ebret/spec/seu_*/*/command.log

clean:
	rm -rf build
