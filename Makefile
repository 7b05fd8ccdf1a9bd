# Davrin: netlists from the xschem sources, simulation and checks

LEAVES := davrin_bias davrin_core davrin_gain davrin_out
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists sim check test plots crossings clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

sim: netlists
	signoff sim signoff/davrin.toml square --corner tt

test: netlists
	python3 -m pytest -q tests

check: test
	@status=0; signoff run signoff/davrin.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the crossings of the ranges, once, outside CI; the table lands in build/crossings
crossings: netlists
	python3 scripts/crossings.py

# needs matplotlib and a finished signoff run
plots:
	python3 scripts/plots.py

clean:
	rm -rf build spec
