# ----------------------------------------------------------------------------
# Makefile: devices, layouts, netlists, benches, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON     := .venv/bin/python
INSTALLED  := .venv/installed
CONFIGS    := signoff/primitives.toml signoff/coladc.toml
BLOCKS     := ffvco ckload
KINDS      := ccpair guardring mimcap mirror resbias stage
SCHEMATICS := $(wildcard xschem/*.sch)
GENERIC    := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all gds cells test signoff signoff-long check-guard-rings costs venv clean

all: gds

# Python packages from pyproject, once
$(INSTALLED): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(INSTALLED)

# Generic netlists from xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh xschem/xschemrc
	bash xschem/netlist.sh $* $@

# Devices, layouts, concrete netlists and bench decks
gds: $(GENERIC) $(INSTALLED)
	$(PYTHON) -m seilum.build $(CONFIGS)

# Generated netlists to commit, with those of unlisted points removed
cells: gds
	rm -f $(foreach kind,$(KINDS),cells/$(kind)_*.spice) $(foreach block,$(BLOCKS),cells/$(block).spice)
	cp $(KINDS:%=build/xschem/%.spice) build/cells/*.spice cells/

# Guard rings closed and contacted on every built GDS
check-guard-rings: $(INSTALLED)
	$(PYTHON) -m seilum.checks.guardring $(CONFIGS)

test: gds
	.venv/bin/ruff check --no-cache seilum benches tests
	$(PYTHON) -m pytest -q
	@$(MAKE) --no-print-directory check-guard-rings
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || exit 1; \
	  echo "make test: signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

signoff: gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# Long-form benches, outside CI
signoff-long: gds
	signoff run signoff/coladc.toml -D form=long

# Single-run costs of the startup, mc and conversion benches, outside CI
costs: gds
	$(PYTHON) benches/costs.py $(if $(F_SLOW),--f-slow $(F_SLOW))
