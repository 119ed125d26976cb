CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 \
    sky130_fd_sc_hd__lpflow_isobufsrc_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1 \
    sky130_fd_sc_hd__nand2_1
CORNERS := tt
LIBRARY := nuvtro_tt_025C_1v80

BUILD := build
NUVTRO := target/release/nuvtro

export OMP_NUM_THREADS := 1
export CARGO_HOME ?= $(CURDIR)/.cargo-home

# Results depend on one stamp holding the hash of the sources and the fingerprint of the
# kit and ngspice. It is rewritten only when that changes, so an edit (or going back to
# earlier sources, or a kit update) remakes the results and a plain rebuild does not.
SOURCES := Cargo.toml Cargo.lock $(sort $(wildcard src/*.rs src/*/*.rs spice/*.sp))
STAMP := $(BUILD)/stamp/inputs

NETLISTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(BUILD)/netlist/$(corner)/$(cell).spice))
FRAGMENTS := $(foreach cell,$(CELLS),$(BUILD)/lib/tt/$(cell).done)

.PHONY: all test samples unseen chain signoff pending reference venv clean FORCE
.DELETE_ON_ERROR:

all: $(BUILD)/lib/$(LIBRARY).lib $(BUILD)/lib/sample/$(LIBRARY).lib

$(NUVTRO): $(SOURCES)
	cargo build --release --locked
	@touch $@

$(STAMP): FORCE | $(NUVTRO)
	@mkdir -p $(dir $@)
	@{ cat $(SOURCES) | sha256sum; $(NUVTRO) fingerprint; } > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; echo "inputs changed, results will be remade"; fi

FORCE:

# NETLISTS AND DEVICE TABLES

$(BUILD)/netlist/%.spice: $(STAMP)
	$(NUVTRO) netlist --corner $(word 1,$(subst /, ,$*)) --cell $(notdir $*) --out $@

$(BUILD)/devices/tables.done: $(NETLISTS) $(STAMP)
	$(NUVTRO) tables --cache $(BUILD)/devices $(NETLISTS)
	@touch $@

# CHARACTERISATION

$(BUILD)/lib/tt/%.done: $(BUILD)/netlist/tt/%.spice $(BUILD)/devices/tables.done $(STAMP)
	$(NUVTRO) characterise --cell $* --corner tt --netlist $< --cache $(BUILD)/devices --out $(BUILD)/lib/tt
	@touch $@

$(BUILD)/lib/tt/header.lib: $(STAMP)
	@mkdir -p $(dir $@)
	$(NUVTRO) header --corner tt --library $(LIBRARY) --out $@

# A cell that misses leaves a .miss file and no fragment, so the merge leaves it out.
# merge: header, the fragments' templates once each, then the cells
define merge
	@test -n "$(2)" || { echo "no cell fragment for $@" >&2; exit 1; }
	@mkdir -p $(dir $@)
	{ cat $(1); LC_ALL=C grep -h '^    lu_table_template (' $(2) | LC_ALL=C sort -u; \
	  grep -hv '^    lu_table_template (' $(2); echo "}"; } > $@
endef

CELL_LIBS = $(filter-out %/header.lib,$(wildcard $(BUILD)/lib/tt/*.lib))
$(BUILD)/lib/$(LIBRARY).lib: $(BUILD)/lib/tt/header.lib $(FRAGMENTS)
	$(call merge,$<,$(CELL_LIBS))
	@for miss in $(wildcard $(BUILD)/lib/tt/*.miss); do echo "left out: $$(cat $$miss)"; done

# The committed sample holds two cells, so that a diff of it stays readable.
SAMPLE_CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__nand2_1
$(BUILD)/lib/sample/$(LIBRARY).lib: $(BUILD)/lib/tt/header.lib $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/lib/tt/$(cell).done)
	$(call merge,$<,$(wildcard $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/lib/tt/$(cell).lib)))

# CHECKS

unseen: $(BUILD)/devices/tables.done
	$(NUVTRO) unseen --points tests/cases/unseen_points.csv --cache $(BUILD)/devices --out $(BUILD)/unseen

# The chain is a score. It fails on a tool that crashes or prints what it cannot read, never on its errors.
chain: $(BUILD)/lib/$(LIBRARY).lib
	$(NUVTRO) chain --lib $< --netlists $(BUILD)/netlist/tt --case tests/cases/chain --out $(BUILD)/chain

signoff: all
	signoff run signoff/nuvtro.toml

pending: $(NUVTRO)
	$(NUVTRO) pending signoff/pending

# ERROR HISTOGRAMS

REFERENCE_CSV := $(BUILD)/signoff/nuvtro/models/reference.tt.csv
PYTHON := .venv/bin/python
MATPLOTLIB := matplotlib==3.11.2

# pip keeps no cache, so nothing is written under HOME, which may be an empty folder in CI
$(PYTHON):
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --disable-pip-version-check --quiet $(MATPLOTLIB)

venv: $(PYTHON)

# Reads the table that the last signoff run left, so signoff must run first. A library
# newer than that table means the table is stale, which fails rather than reports it.
reference: $(NUVTRO) $(PYTHON)
	@test -f $(REFERENCE_CSV) || { echo "reference: $(REFERENCE_CSV) is missing, run 'signoff run signoff/nuvtro.toml' first" >&2; exit 1; }
	@test ! $(BUILD)/lib/$(LIBRARY).lib -nt $(REFERENCE_CSV) || { echo "reference: $(REFERENCE_CSV) is older than $(BUILD)/lib/$(LIBRARY).lib, run signoff again" >&2; exit 1; }
	@mkdir -p $(BUILD)/plots
	@commit=$$(git rev-parse --short HEAD) || { echo "reference: not a git checkout, so the run cannot be named" >&2; exit 1; }; \
	if [ -n "$$(git status --porcelain)" ]; then commit="$$commit (dirty)"; fi; \
	echo "reference: run of commit $$commit"; \
	$(NUVTRO) reference --csv $(REFERENCE_CSV) --lib $(BUILD)/lib/$(LIBRARY).lib --out $(BUILD)/reference \
	  --report doc/reference.md --run "commit $$commit" && \
	MPLCONFIGDIR=$(CURDIR)/$(BUILD)/matplotlib $(PYTHON) plots/histograms.py --errors $(BUILD)/reference/errors.csv \
	  --run "commit $$commit" --out $(BUILD)/plots/reference_histograms.png

define timed
	@echo "=== $(1)"; start=$$(date +%s); $(2) && echo "=== $(1): $$(( $$(date +%s) - start )) s"
endef

test:
	$(call timed,build,$(MAKE) --no-print-directory $(NUVTRO))
	$(call timed,device tables,$(MAKE) --no-print-directory $(BUILD)/devices/tables.done)
	$(call timed,characterisation,$(MAKE) --no-print-directory all)
	$(call timed,unit and integration tests,cargo test --release --locked)
	$(call timed,unseen points,$(MAKE) --no-print-directory unseen)
	$(call timed,chain score,$(MAKE) --no-print-directory chain)
	$(call timed,signoff,signoff run signoff/nuvtro.toml)
	$(call timed,reference histograms,$(MAKE) --no-print-directory reference)
	$(call timed,pending list,$(NUVTRO) pending signoff/pending)

samples: all
	{ echo "/* Generated by 'make samples' from nuvtro's characterisation at tt; do not edit. */"; cat $(BUILD)/lib/sample/$(LIBRARY).lib; } > lib/$(LIBRARY).lib

clean:
	rm -rf $(BUILD)
