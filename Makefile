PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
DRAWN := chopper input_stage
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: setup layout extract layout-pictures typical test pytest signoff bench clean review-r1 review-r2 review-r6 review-r7 review-stress review-fault_model review-mismatch review-stretch crossings characterise datasheet spectra ripple

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# drawn core, GDS in build/gds
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/gds

# extracted core with its parallel fingers merged, in build/merged
extract: layout
	signoff extract layout/extract.toml $(DRAWN)
	mkdir -p build/merged
	@for cell in $(DRAWN); do $(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# pictures of the drawn cells for the documents, committed
layout-pictures:
	$(KLAYOUT_PYTHON) layout/core.py --pictures doc

# main figures of the amplifier at the typical corner
typical: setup extract
	signoff sim signoff/firmchop.toml main --corner tt

# one bench at one corner while designing: make bench BENCH=offset CORNER=ss_hot
bench: extract
	signoff sim signoff/firmchop.toml $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: setup extract pytest signoff

# design review runs, outside CI; results go to doc/design_review.rst
review-r1 review-r2 review-r6 review-r7 review-stress review-fault_model review-mismatch review-stretch: review-%: setup
	$(PYTHON) review/runs.py $*

# corner crossings on the extracted core, outside CI
crossings: setup extract
	$(PYTHON) review/runs.py crossings

# datasheet figures on the extracted core, outside CI; results go to doc/generated/characterisation.rst
characterise: setup extract
	$(PYTHON) review/runs.py characterise

clean:
	rm -rf build

# datasheet tables and typical curves from a sign-off run folder, committed
datasheet:
	$(PYTHON) doc/generate.py $(or $(RUN),build/signoff/firmchop)

# long records of the model, from the parameters of the last sign-off run, outside CI
spectra ripple: setup
	$(PYTHON) -m model.$@ $(or $(RUN),build/signoff/firmchop)
