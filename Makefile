# Parquad: make builds every netlist, bench and layout; make check is what CI runs.

VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
PARQUAD := $(PYTHON) -m parquad.cli
SPECS := $(wildcard specs/*.toml)
KITS := $(basename $(notdir $(SPECS)))
SIGNOFF := $(wildcard signoff/rms_sky130.toml)

.PHONY: all check test signoff clean
.SECONDARY:

all: $(KITS:%=build/%/built)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/%/sizing.json: specs/%.toml $(STAMP) $(shell find parquad -name '*.py' -o -name '*.csv')
	$(PARQUAD) size $<

build/%/built: build/%/sizing.json $(shell find parquad -name '*.py' -o -name '*.j2')
	$(PARQUAD) build specs/$*.toml
	touch $@

test: $(STAMP) all
	$(PYTHON) -m pytest -q

# Each configuration runs whole. A verdict of SIGNOFF OPEN exits 0, FAIL and ERROR do not.
signoff: all
	for config in $(SIGNOFF); do PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
