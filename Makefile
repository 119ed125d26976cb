CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 \
    sky130_fd_sc_hd__lpflow_isobufsrc_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1 \
    sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1
# The shift corners are refined together with tt at the four outer ones, and the inner
# ones are simulated on those axes only.
REFINED := tt tt_vtn_m80 tt_vtn_p80 tt_vtp_m80 tt_vtp_p80
CORNERS := tt tt_vtn_m80 tt_vtn_m40 tt_vtn_p40 tt_vtn_p80 tt_vtp_m80 tt_vtp_m40 tt_vtp_p40 tt_vtp_p80
LIBRARY := nuvtro_tt_025C_1v80
library = $(LIBRARY)$(patsubst tt%,%,$(1))
LIBRARIES = $(foreach corner,$(CORNERS),$(BUILD)/lib/$(call library,$(corner)).lib)
comma := ,
space := $(subst ,, )

BUILD := build
NUVTRO := target/release/nuvtro

export OMP_NUM_THREADS := 1

# The characterisation runs a job a core, each with two threads, so that a job in a serial part
# leaves its core to another's thread and at most twice as many threads as cores run. nproc
# counts the cores this make may use, and takes OMP_NUM_THREADS as a limit, so that is unset.
JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export CARGO_HOME ?= $(CURDIR)/.cargo-home

# Results depend on one stamp holding the hash of the sources and the fingerprint of the
# kit and ngspice. It is rewritten only when that changes, so an edit (or going back to
# earlier sources, or a kit update) remakes the results and a plain rebuild does not.
SOURCES := Cargo.toml Cargo.lock $(sort $(wildcard src/*.rs src/*/*.rs spice/*.sp))
STAMP := $(BUILD)/stamp/inputs

NETLISTS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(BUILD)/netlist/$(corner)/$(cell).spice))

.PHONY: all test samples unseen constraints offgrid counter chain physics signoff pending reference bench venv clean FORCE
.DELETE_ON_ERROR:

all: $(LIBRARIES) $(foreach corner,tt tt_vtp_p80,$(BUILD)/lib/sample/$(call library,$(corner)).lib)

$(NUVTRO): $(SOURCES)
	cargo build --release --locked
	@touch $@

$(STAMP): FORCE | $(NUVTRO)
	@mkdir -p $(dir $@)
	@{ cat $(SOURCES) | sha256sum; $(NUVTRO) fingerprint; } > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; echo "inputs changed, results will be remade"; fi

FORCE:

# NETLISTS AND DEVICE TABLES

# The binary is only an order-only prerequisite of results, because the stamp says when they
# change. A fault build holds the stamp old (make -o) and remakes the few files its check reads.
$(BUILD)/netlist/%.spice: $(STAMP) | $(NUVTRO)
	$(NUVTRO) netlist --corner $(word 1,$(subst /, ,$*)) --cell $(notdir $*) --out $@

$(BUILD)/devices/tables.done: $(NETLISTS) $(STAMP) | $(NUVTRO)
	$(NUVTRO) tables --cache $(BUILD)/devices $(NETLISTS)
	@touch $@

# CHARACTERISATION

# The device tables hold every geometry of the cells at any shift, and are remade with the
# stamp, so a fragment waits for them without being remade when they are touched.
define cell_rules
$(BUILD)/axes/$(1).done: $(foreach corner,$(REFINED),$(BUILD)/netlist/$(corner)/$(1).spice) $(STAMP) | $(BUILD)/devices/tables.done $(NUVTRO)
	$(NUVTRO) axes --cell $(1) --corners $(subst $(space),$(comma),$(REFINED)) --netlists $(BUILD)/netlist --cache $(BUILD)/devices --out $(BUILD)/axes
	@touch $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# The register's setup, hold and pulse width axes are refined on their own, beside its CLK->Q
# axes, and every corner's fragment waits for both. Refining them over the five outer corners
# would take about five times the searches of tt alone, which CI cannot afford, so they are
# refined at tt, and every other corner holds its tables to the off-grid list as it is
# characterised.
REGISTER := sky130_fd_sc_hd__dfxtp_1
CONSTRAINTS_REFINED := tt

$(BUILD)/axes/$(REGISTER).constraints.done: $(foreach corner,$(CONSTRAINTS_REFINED),$(BUILD)/netlist/$(corner)/$(REGISTER).spice) $(STAMP) | $(BUILD)/devices/tables.done $(NUVTRO)
	$(NUVTRO) constraint-axes --cell $(REGISTER) --corners $(subst $(space),$(comma),$(CONSTRAINTS_REFINED)) --netlists $(BUILD)/netlist --cache $(BUILD)/devices --out $(BUILD)/axes
	@touch $@

$(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/$(REGISTER).done): $(BUILD)/axes/$(REGISTER).constraints.done

define fragment_rule
$(BUILD)/lib/$(1)/$(2).done: $(BUILD)/netlist/$(1)/$(2).spice $(BUILD)/axes/$(2).done $(STAMP) | $(BUILD)/devices/tables.done $(NUVTRO)
	$(NUVTRO) characterise --cell $(2) --corner $(1) --netlist $$< --axes $(BUILD)/axes --cache $(BUILD)/devices --out $(BUILD)/lib/$(1)
	@touch $$@
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call fragment_rule,$(corner),$(cell)))))

$(BUILD)/lib/%/header.lib: $(STAMP) | $(NUVTRO)
	@mkdir -p $(dir $@)
	$(NUVTRO) header --corner $* --library $(call library,$*) --out $@

# A cell that misses leaves a .miss file and no fragment, so the merge leaves it out.
# merge: header, the fragments' templates once each, then the cells
define merge
	@test -n "$(2)" || { echo "no cell fragment for $@" >&2; exit 1; }
	@mkdir -p $(dir $@)
	{ cat $(1); LC_ALL=C grep -h '^    lu_table_template (' $(2) | LC_ALL=C sort -u; \
	  grep -hv '^    lu_table_template (' $(2); echo "}"; } > $@
endef

# The committed samples hold two cells, so that a diff of them stays readable.
SAMPLE_CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__nand2_1

define corner_rules
$(BUILD)/lib/$(call library,$(1)).lib: $(BUILD)/lib/$(1)/header.lib $(foreach cell,$(CELLS),$(BUILD)/lib/$(1)/$(cell).done)
	$$(call merge,$$<,$$(filter-out %/header.lib,$$(wildcard $(BUILD)/lib/$(1)/*.lib)))
	@for miss in $$(wildcard $(BUILD)/lib/$(1)/*.miss); do echo "left out: $$$$(cat $$$$miss)"; done

$(BUILD)/lib/sample/$(call library,$(1)).lib: $(BUILD)/lib/$(1)/header.lib $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/lib/$(1)/$(cell).done)
	$$(call merge,$$<,$$(wildcard $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/lib/$(1)/$(cell).lib)))
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# CHECKS

# ngspice spends about a third of a model load in glibc's allocator. A larger per-thread
# cache of freed chunks cuts a load from about 10 s to 8 s and changes no waveform.
unseen: $(BUILD)/devices/tables.done
	GLIBC_TUNABLES=glibc.malloc.tcache_count=8192 $(NUVTRO) unseen --points tests/cases/unseen_points.csv --cache $(BUILD)/devices --out $(BUILD)/unseen

# Setup, hold and pulse widths of the register at one aged corner, each at the middle of its
# table, and setup and hold between grid points, against the same search in ngspice
CONSTRAINT_CORNER := tt_vtp_p80

constraints: $(BUILD)/lib/$(call library,$(CONSTRAINT_CORNER)).lib | $(NUVTRO)
	$(NUVTRO) constraints --lib $< --cell $(REGISTER) --corner $(CONSTRAINT_CORNER) --netlists $(BUILD)/netlist \
	  --axes $(BUILD)/axes --cache $(BUILD)/devices --pending signoff/pending --out $(BUILD)/constraints

# Written setup, hold and pulse width tables read between their points against solver searches
# at the fixed list of points off every grid
offgrid: $(LIBRARIES) | $(NUVTRO)
	$(NUVTRO) offgrid --points tests/cases/constraint_points.csv --lib-dir $(BUILD)/lib --library $(LIBRARY) --cell $(REGISTER) \
	  --netlists $(BUILD)/netlist --cache $(BUILD)/devices --pending signoff/pending --out $(BUILD)/offgrid

# The isolated counter, mapped by Yosys with every library, and its worst paths timed by
# OpenSTA at tt and at +80 mV PFET shift, each against a path deck in ngspice and the solver
COUNTER := tests/cases/counter
COUNTER_CORNERS := tt tt_vtp_p80

counter: $(LIBRARIES) | $(NUVTRO)
	$(NUVTRO) map --rtl $(COUNTER)/counter.v --script synth/counter.ys --lib-dir $(BUILD)/lib --library $(LIBRARY) --out $(BUILD)/counter/map
	$(NUVTRO) counter --netlist $(BUILD)/counter/map/tt/counter.v --sdc $(COUNTER)/counter.sdc --lib-dir $(BUILD)/lib --library $(LIBRARY) \
	  --corners $(subst $(space),$(comma),$(COUNTER_CORNERS)) --netlists $(BUILD)/netlist --cache $(BUILD)/devices --out $(BUILD)/counter

# Derates of every shift library against tt, by the rules of shift physics
physics: $(LIBRARIES) | $(NUVTRO)
	$(NUVTRO) physics --lib-dir $(BUILD)/lib --library $(LIBRARY) --netlists $(BUILD)/netlist/tt --out $(BUILD)/physics

# The chain is a score. It fails on a tool that crashes or prints what it cannot read, never on its errors.
chain: $(BUILD)/lib/$(LIBRARY).lib
	$(NUVTRO) chain --lib $< --netlists $(BUILD)/netlist/tt --case tests/cases/chain --out $(BUILD)/chain

signoff: all
	signoff run signoff/nuvtro.toml

# A misses row stands only for a constraint table that its corner's library leaves out
pending: $(LIBRARIES) | $(NUVTRO)
	$(NUVTRO) pending signoff/pending --lib-dir $(BUILD)/lib --library $(LIBRARY) --cell $(REGISTER)

# ERROR HISTOGRAMS

REFERENCE_CSV := $(BUILD)/signoff/nuvtro/models/reference.tt.csv
PYTHON := .venv/bin/python
MATPLOTLIB := matplotlib==3.11.2

# pip keeps no cache, so nothing is written under HOME, which may be an empty folder in CI
$(PYTHON):
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --disable-pip-version-check --quiet $(MATPLOTLIB)

venv: $(PYTHON)

# Reads the table that the last signoff run left, so signoff must run first. nuvtro refuses
# a missing table and one older than the library.
reference: $(NUVTRO) $(PYTHON)
	@mkdir -p $(BUILD)/plots
	@commit=$$(git rev-parse --short HEAD) || { echo "reference: not a git checkout, so the run cannot be named" >&2; exit 1; }; \
	if [ -n "$$(git status --porcelain)" ]; then commit="$$commit (dirty)"; fi; \
	echo "reference: run of commit $$commit"; \
	$(NUVTRO) reference --csv $(REFERENCE_CSV) --lib $(BUILD)/lib/$(LIBRARY).lib --out $(BUILD)/reference \
	  --report doc/reference.md --run "commit $$commit" && \
	MPLCONFIGDIR=$(CURDIR)/$(BUILD)/matplotlib $(PYTHON) plots/histograms.py --errors $(BUILD)/reference/errors.csv \
	  --run "commit $$commit" --out $(BUILD)/plots/reference_histograms.png

# SOLVER BENCHMARK

# Fixed decks in the solver and in ngspice, one transient at a time on one thread. A benchmark,
# not a test, so make test and CI do not run it.
BENCH_CELLS := sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_8 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1

bench: $(foreach cell,$(BENCH_CELLS),$(BUILD)/netlist/tt/$(cell).spice) | $(NUVTRO)
	@commit=$$(git rev-parse --short HEAD 2>/dev/null || echo unknown); \
	if [ -n "$$(git status --porcelain 2>/dev/null)" ]; then commit="$$commit (dirty)"; fi; \
	echo "bench: run of commit $$commit"
	$(NUVTRO) bench --netlists $(BUILD)/netlist --cache $(BUILD)/devices --out $(BUILD)/bench

define timed
	@echo "=== $(1)"; start=$$(date +%s); $(2) && echo "=== $(1): $$(( $$(date +%s) - start )) s"
endef

test:
	$(call timed,build,$(MAKE) --no-print-directory $(NUVTRO))
	$(call timed,device tables,$(MAKE) --no-print-directory $(BUILD)/devices/tables.done)
	$(call timed,characterisation,RAYON_NUM_THREADS=2 $(MAKE) --no-print-directory -j$(JOBS) all)
	$(call timed,unit and integration tests,cargo test --release --locked)
	$(call timed,unseen points,$(MAKE) --no-print-directory unseen)
	$(call timed,constraint comparisons,$(MAKE) --no-print-directory constraints)
	$(call timed,off-grid constraints,RAYON_NUM_THREADS=$(JOBS) $(MAKE) --no-print-directory offgrid)
	$(call timed,counter,RAYON_NUM_THREADS=$(JOBS) $(MAKE) --no-print-directory counter)
	$(call timed,shift physics,$(MAKE) --no-print-directory physics)
	$(call timed,chain score,$(MAKE) --no-print-directory chain)
	$(call timed,signoff,signoff run signoff/nuvtro.toml)
	$(call timed,reference histograms,$(MAKE) --no-print-directory reference)
	$(call timed,pending list,$(MAKE) --no-print-directory pending)

samples: all
	for corner in tt tt_vtp_p80; do \
	  name=$(LIBRARY)$$(echo $$corner | sed 's/^tt//'); \
	  { echo "/* Generated by 'make samples' from nuvtro's characterisation at $$corner; do not edit. */"; \
	    cat $(BUILD)/lib/sample/$$name.lib; } > lib/$$name.lib; \
	done

clean:
	rm -rf $(BUILD)
