# ----------------------------------------------------------------------------
# Makefile: devices, layouts, netlists, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON     ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIGS    := signoff/primitives.toml
SCHEMATICS := $(wildcard xschem/*.sch)
GENERIC    := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all gds cells test signoff check-guard-rings venv clean

all: gds

# Generic netlists from xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* $@

# Devices, layouts and concrete netlists
gds: $(GENERIC)
	$(PYTHON) -m seilum.build signoff/primitives.toml

# Generated netlists to commit
cells: gds
	cp build/xschem/*.spice build/cells/*.spice cells/

# Guard rings closed and contacted on every built GDS
check-guard-rings:
	$(PYTHON) -m seilum.checks.guardring $(CONFIGS)

test: gds
	$(PYTHON) -m pytest -q
	@$(MAKE) --no-print-directory check-guard-rings
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

signoff: gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'

clean:
	rm -rf build
