# iseslew-tx

CORNER ?= tt
CONFIG := signoff/lane.toml
PYTHON ?= python3

.PHONY: check test lane blocks train layout budget datasheet

# own tests, then the whole sign-off
check: test
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -v tests

# whole slice on transistors at one corner
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# one block testbench at one corner, e.g. make blocks BLOCK=predriver CORNER=ss_cold
blocks:
	$(PYTHON) benches/blocks/run.py $(BLOCK) $(CORNER)

train layout budget datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
