# lauvref: build, simulate and sign off
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout png sim crossings trim-record test signoff check pending clean

all: netlists

# regular netlists are typed out by scripts; the top and the amplifier are kept by hand
GENERATED := ip/lauvref_core.spice ip/lauvref_trim.spice ip/lauvref_mux.spice ip/lauvref_startup.spice

netlists: $(GENERATED)

ip/lauvref_%.spice: ip/gen_%.py
	$(PYTHON) $< $@

ip/lauvref_core.spice: ip/core_units.py

# drawn core; KLayout's Python is $PYTHON_EXE
LAYOUTS := build/layout/lauvref_core.gds

layout: $(LAYOUTS)

build/layout/lauvref_core.gds: layout/lauvref_core.py ip/core_units.py
	$(PYTHON_EXE) layout/lauvref_core.py

png: layout
	$(PYTHON_EXE) layout/render_core.py

# every bench at tt, one after another, each table, then one summary line
sim: netlists layout
	$(PYTHON) bench/sim_all.py signoff/lauvref.toml signoff/pending --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists layout
	$(PYTHON) crossings/crossings.py -j 8

# tester's trim procedure on the model through the controller at each corner,
# its records gathered for the datasheet
trim-record: netlists layout
	signoff sim signoff/lauvref.toml trim -j 2
	$(PYTHON) bench/trim_record.py --gather build/trim_record.txt

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending (open items, each with its reason)"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build spec
