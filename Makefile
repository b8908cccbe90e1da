PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup typical test pytest signoff bench review clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# main figures of the amplifier at the typical corner
typical: setup
	signoff sim signoff/firmchop.toml main --corner tt

# one bench at one corner while designing: make bench BENCH=offset CORNER=ss_hot
bench:
	signoff sim signoff/firmchop.toml $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: setup pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
