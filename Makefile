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

BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

blocks:
	@for deck in $(BLOCK_BENCHES); do for corner in tt ss ff; do \
	    echo "== $$deck $$corner"; tools/block.sh $$deck $$corner || exit 1; done; done

clean:
	rm -rf build
