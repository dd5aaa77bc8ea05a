# udlex build, characterisation and checks

SHELL := bash
UDLEX := target/release/udlex
TIMED := tools/timed

# cells of the written library, and the fixed sample that CI characterises afresh: the
# delays, the capacitances and the tables of SAMPLE_TABLES, with every other constraint
# table taken from the sample's committed measurements
CELLS := sg13g2_dfrbp_1 sg13g2_dfrbpq_2 sg13g2_sdfrbp_2 sg13g2_sdfbbp_1
SAMPLE_CORNER := tt
SAMPLE_CELLS := sg13g2_dfrbp_1
SAMPLE_TABLES := setup_rising:D:rise
MEASURED := tests/cases/sample

# corners of a full characterisation with make lib
CORNERS ?= tt

SOURCES := Cargo.toml Cargo.lock $(shell find src decks -type f)

# The merged library joins the committed per-cell files of the sample corner, with each
# sample cell taken from its fresh file. A missing fresh file stops the merge.
SAMPLE_FILES := $(foreach cell,$(SAMPLE_CELLS),build/char/$(SAMPLE_CORNER)/$(cell).lib)
COMMITTED := $(wildcard lib/$(SAMPLE_CORNER)/*.lib)
MERGE := $(UDLEX) merge --corner $(SAMPLE_CORNER) lib $(addprefix --fresh ,$(SAMPLE_FILES))

.PHONY: all check lib refit fault-pass-device fixture clean
.DELETE_ON_ERROR:
.SECONDARY:

all: build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib

$(UDLEX): $(SOURCES)
	$(TIMED) build cargo build --release --locked

# Simulate and fit a sample cell; a failed session leaves no file, so make stops here
build/char/$(SAMPLE_CORNER)/%.lib: $(UDLEX) cells/%.toml $(MEASURED)/%.$(SAMPLE_CORNER).jsonl
	$(TIMED) sample-$* bash -c '$(UDLEX) sim --cell $* --corner $(SAMPLE_CORNER) --tables $(SAMPLE_TABLES) \
		--constraints $(MEASURED)/$*.$(SAMPLE_CORNER).jsonl && $(UDLEX) fit --cell $* --corner $(SAMPLE_CORNER)'

build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib: $(SAMPLE_FILES) $(COMMITTED) $(UDLEX)
	$(MERGE) -o $@

build/test.ok: $(UDLEX) $(shell find tests designs tcl -type f)
	$(TIMED) cargo-test cargo test --release --locked
	touch $@

# Round trip of the six kit corners through udlex fmt, compared in OpenSTA
build/roundtrip.ok: $(UDLEX) tools/liberty-roundtrip tcl/liberty_compare.tcl
	$(TIMED) roundtrip tools/liberty-roundtrip build/roundtrip
	touch $@

build/shift/ok: build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib designs/shift/shift.v designs/shift/synth.tcl tcl/sta_shift.tcl tcl/sta_read.tcl
	$(TIMED) shift designs/shift/check.sh $< build/shift
	touch $@

# The scan design needs sg13g2_sdfrbp_2 in the written library, so it joins check once the
# cell is committed; until then cargo test runs it and it stands on the pending list as a miss
build/scan/ok: build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib designs/scan/scan.v designs/scan/scan_flop.v \
		designs/scan/synth.tcl designs/scan/check.sh tcl/sta_scan.tcl tcl/sta_read.tcl
	$(TIMED) scan designs/scan/check.sh $< build/scan
	touch $@

check: build/test.ok build/roundtrip.ok build/shift/ok
	$(TIMED) signoff signoff run signoff/udlex.toml

# Refit the sample from its cached measurements, without simulating again
refit: $(UDLEX)
	for cell in $(SAMPLE_CELLS); do $(UDLEX) fit --cell $$cell --corner $(SAMPLE_CORNER) || exit 1; done
	$(MERGE) -o build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib

# Build of the pass-device fault: simulate again, on top of the sample's measurements, the
# points of one D table that its unseen verify points read from, then refit
FAULT_CELL := sg13g2_dfrbp_1
FAULT_TABLE := setup_rising:D:rise

fault-pass-device: $(UDLEX)
	$(TIMED) fault-pass-device $(UDLEX) sim --cell $(FAULT_CELL) --corner $(SAMPLE_CORNER) --tables $(FAULT_TABLE) \
		--points unseen
	$(MAKE) --no-print-directory refit

# Characterise every cell at every corner of CORNERS, check the middle of every table
# interval, and keep the fitted files in lib/
FULL := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/full/$(corner)/$(cell).done))

lib: $(FULL)

build/full/%.sim: $(UDLEX)
	$(TIMED) sim-$(subst /,-,$*) $(UDLEX) sim --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))
	mkdir -p $(dir $@) && touch $@

build/full/%.checked: build/full/%.sim signoff/pending
	$(TIMED) intervals-$(subst /,-,$*) $(UDLEX) verify --intervals --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))
	touch $@

build/full/%.done: build/full/%.checked
	$(UDLEX) fit --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*))
	mkdir -p lib/$(dir $*) && cp build/char/$*.lib lib/$*.lib
	touch $@

# Keep the constraint points of each sample cell from the last make lib, for CI and the
# planted fit faults
fixture:
	mkdir -p $(MEASURED)
	for cell in $(SAMPLE_CELLS); do \
		runs=build/runs/$(SAMPLE_CORNER)/$$cell/measure.jsonl; \
		test -f build/full/$(SAMPLE_CORNER)/$$cell.done || { echo "make lib CORNERS=$(SAMPLE_CORNER) first"; exit 1; }; \
		{ printf '{"kind":"generated","fields":{"cell":"%s","command":"make fixture, from %s of make lib CORNERS=%s","corner":"%s"},"source":"Makefile"}\n' \
			$$cell $$runs $(SAMPLE_CORNER) $(SAMPLE_CORNER); \
		  grep -E '"kind":"(constraint|clear|width)"' $$runs; } > $(MEASURED)/$$cell.$(SAMPLE_CORNER).jsonl || exit 1; \
		echo "wrote $(MEASURED)/$$cell.$(SAMPLE_CORNER).jsonl"; \
	done

clean:
	rm -rf build
