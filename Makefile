# udlex build, characterisation and checks

SHELL := bash
UDLEX := target/release/udlex
TIMED := tools/timed

# cells of the written library, and the fixed sample that CI characterises afresh
CELLS := sg13g2_dfrbp_1 sg13g2_dfrbpq_2
SAMPLE_CORNER := tt
SAMPLE_CELLS := sg13g2_dfrbp_1

# corners of a full characterisation with make lib
CORNERS ?= tt

SOURCES := Cargo.toml Cargo.lock $(shell find src decks -type f)
MERGED_INPUTS := $(foreach cell,$(CELLS),$(if $(filter $(cell),$(SAMPLE_CELLS)),build/char/$(SAMPLE_CORNER)/$(cell).lib,lib/$(SAMPLE_CORNER)/$(cell).lib))

.PHONY: all check lib clean
.DELETE_ON_ERROR:
.SECONDARY:

all: build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib

$(UDLEX): $(SOURCES)
	$(TIMED) build cargo build --release --locked

# Simulate and fit a sample cell; a failed session leaves no file, so make stops here
build/char/$(SAMPLE_CORNER)/%.lib: $(UDLEX) cells/%.toml
	$(TIMED) sample-$* bash -c '$(UDLEX) sim --cell $* --corner $(SAMPLE_CORNER) && $(UDLEX) fit --cell $* --corner $(SAMPLE_CORNER)'

build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib: $(MERGED_INPUTS) $(UDLEX)
	$(UDLEX) merge $(MERGED_INPUTS) -o $@

build/test.ok: $(UDLEX) $(shell find tests -type f)
	$(TIMED) cargo-test cargo test --release --locked
	touch $@

build/shift/ok: build/lib/$(SAMPLE_CORNER)/udlex_$(SAMPLE_CORNER).lib designs/shift/shift.v designs/shift/synth.tcl tcl/sta_shift.tcl
	$(TIMED) shift designs/shift/check.sh $< build/shift
	touch $@

check: build/test.ok build/shift/ok
	$(TIMED) signoff signoff run signoff/udlex.toml

# Characterise every cell at every corner of CORNERS and keep the files in lib/
FULL := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/full/$(corner)/$(cell)))

lib: $(FULL)

build/full/%: $(UDLEX)
	$(TIMED) $(subst /,-,$*) bash -c 'set -e; corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); \
	  $(UDLEX) sim --cell $$cell --corner $$corner; $(UDLEX) fit --cell $$cell --corner $$corner; \
	  mkdir -p lib/$$corner; cp build/char/$$corner/$$cell.lib lib/$$corner/$$cell.lib'
	mkdir -p $(dir $@) && touch $@

clean:
	rm -rf build
