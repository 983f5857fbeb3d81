# ebret: `make` builds every cell's views into build/; `make check` runs every test and check and
# ends with signoff, whole. Targets name the files they make.
CELLS := INV_X1 CE2_X1 CECG2_X1 HLRFF_X1 FILL_X1 FILL_X2 FILL_X4
SITE := ebret_site
EBRET := target/release/ebret
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
STAGE := bash scripts/stage.sh
SOURCES := Cargo.toml Cargo.lock $(wildcard crates/*/Cargo.toml crates/*/src/*.rs)
TECH := tech/sg13g2.toml tech/template.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef

.PHONY: all check test views clean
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

# committed abstracts; signoff's rebuilt compares them with build/lef
views: $(LEF)
	cp $(LEF) lef/

# on a failure the report's lines of the failing cells are printed, not only make's error
build/taps/report.txt: $(GDS) $(CELLS:%=cells/%.cdl) scripts/tap_devices.py
	@mkdir -p build/taps
	@if $(STAGE) tap-devices $(PYTHON_EXE) scripts/tap_devices.py --jobs $(JOBS) --gds 'build/gds/{cell}.gds' --cdl 'cells/{cell}.cdl' $(CELLS) > $@.part; then \
	  mv $@.part $@; cat $@; \
	else \
	  echo "tap-devices failed; the failing cells' lines of $@.part:"; \
	  awk '/^== /{show = / FAIL /} show || /^FAIL |^tap_devices:/' $@.part; exit 1; \
	fi

test: $(EBRET)
	$(STAGE) cargo-test cargo test --release --locked
	$(STAGE) script-tests $(PYTHON_EXE) -m pytest -q -p no:cacheprovider tests

check: test all build/taps/report.txt
	$(STAGE) signoff signoff run signoff/ebret.toml

clean:
	rm -rf build
