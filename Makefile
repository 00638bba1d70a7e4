CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all transfer test pytest signoff blocks layout layout-plot clean

all: transfer

transfer:
	signoff sim signoff/twila.toml function --corner tt
	@$(PYTHON) tools/transfer.py build/signoff/twila.sim.function/spec/function/tt/function.txt

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

BLOCK_BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/blocks.toml)
CORNERS := tt ss ff ss_hot ff_cold

blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner || exit 1; done; done

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/twila_diff.gds

build/layout/twila_diff.gds: layout/twila_diff.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/twila_diff.tcl < /dev/null > build/layout/twila_diff.log 2>&1
	@# magic exits 0 after a script error, and the script writes the GDS last
	@if grep -q "Error parsing" build/layout/twila_diff.log || ! test -s $@; then \
	    tail -20 build/layout/twila_diff.log; rm -f $@; exit 1; fi

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

clean:
	rm -rf build
