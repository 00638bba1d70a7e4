CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all transfer test pytest signoff blocks clean

all: transfer

transfer:
	signoff sim signoff/twila.toml function --corner tt
	@$(PYTHON) tools/transfer.py build/signoff/twila.sim.function/spec/function/tt/function.txt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

BLOCK_BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/blocks.toml)
CORNERS := tt ss ff ss_hot ff_cold

blocks:
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner || exit 1; done; done

clean:
	rm -rf build
