# Parquad: make builds every netlist, bench and layout; make check is what CI runs.

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
PARQUAD := $(PYTHON) -m parquad.cli
SPECS := $(wildcard specs/*.toml)
KITS := $(basename $(notdir $(SPECS)))
SIGNOFF := signoff/rms_sky130.toml signoff/rms_sg13g2.toml
SIGNOFF_PATH := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
CORNERS := tt ss ff

.PHONY: all check test signoff clean study crossings sense-study loop-table ratio-study converter-residual
.SECONDARY:

all: $(KITS:%=build/%/built)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/%/sizing.json: specs/%.toml signoff/pending $(STAMP) $(shell find parquad -name '*.py' -o -name '*.csv')
	$(PARQUAD) size $< --pending signoff/pending

build/%/built: build/%/sizing.json $(shell find parquad -name '*.py' -o -name '*.j2')
	$(PARQUAD) build specs/$*.toml
	touch $@

test: $(STAMP) all
	$(PYTHON) -m pytest -q

# Each configuration runs whole. A verdict of SIGNOFF OPEN exits 0, FAIL and ERROR do not.
signoff: all
	for config in $(SIGNOFF); do $(SIGNOFF_PATH) signoff run $$config || exit 1; done

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# Design work outside CI: the loop topology study and the loop-accuracy table of doc/tl_loop.md.
study: $(STAMP)
	$(PYTHON) -m parquad.study.loop --jobs 2

# The SKY130 converter's accuracy and dynamics at the crossings that the corners leave out: doc/crossings.md.
crossings: all
	$(PYTHON) -m parquad.study.crossings --jobs 3

# The sense-path candidates on the squarer cell, from the sizing in build/: doc/sense_study.md.
sense-study: $(STAMP)
	$(PYTHON) -m parquad.study.sense --jobs 3

# signoff sim exits non-zero where squarer_agreement, a tt row, misses at another corner. The table reads
# what each run printed and stops on a run that printed no figures.
loop-table: all
	rm -rf build/loop_table && mkdir -p build/loop_table
	for corner in $(CORNERS); do \
	  $(SIGNOFF_PATH) signoff sim signoff/rms_sky130.toml loop --corner $$corner --schematic \
	    > build/loop_table/sky130_schematic_$$corner.txt; \
	  $(SIGNOFF_PATH) signoff sim signoff/rms_sky130.toml loop --corner $$corner \
	    > build/loop_table/sky130_extracted_$$corner.txt; \
	  $(SIGNOFF_PATH) signoff sim signoff/rms_sg13g2.toml loop --corner $$corner --schematic \
	    > build/loop_table/sg13g2_schematic_$$corner.txt; \
	done
	$(PYTHON) -m parquad.study.table build/loop_table

# The loop at a divider ratio below 1, swept past the squarer bench's range: doc/ratio_study.md and the
# ratio table that the sizing reads for m other than 1.
ratio-study: $(STAMP)
	$(PYTHON) -m parquad.study.ratio sg13g2 sky130

# Each converter's schematic reading over the sizing model's, which the sizing reads to centre its trim.
# Run it after a change of the circuit, then size again.
converter-residual: all
	rm -rf build/residual
	for kit in $(KITS); do for corner in $(CORNERS); do \
	  $(SIGNOFF_PATH) signoff sim signoff/rms_$$kit.toml accuracy --corner $$corner --schematic \
	    --out build/residual/$$kit/$$corner > build/residual_$${kit}_$$corner.txt; \
	done; $(PYTHON) -m parquad.study.residual $$kit build/residual/$$kit || exit 1; done

clean:
	rm -rf build
