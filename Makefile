PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
DRAWN := chopper input_stage divider output_stage class_ab_control bias ripple_loop core opamp firmchop
# merged netlists that hold the input pair, which get its n-well capacitance
WELLS := input_stage core opamp firmchop
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: setup layout extract layout-pictures typical test pytest pytest-quiet signoff $(SIGNOFF_RUNS) bench clean review-r1 review-r2 review-r6 review-r7 review-stress review-fault_model review-mismatch review-stretch review-d4 review-d5 review-d6 review-d7 review-states review-overshoot review-stopped review-coupling crossings characterise datasheet spectra ripple

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# drawn core, GDS in build/gds
layout:
	$(KLAYOUT_PYTHON) layout/build.py build/gds

# extracted core with its parallel fingers merged, in build/merged
extract: layout
	signoff extract layout/extract.toml $(DRAWN)
	mkdir -p build/merged
	@for cell in $(DRAWN); do $(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done
	@for cell in $(WELLS); do $(KLAYOUT_PYTHON) layout/wells.py build/gds/input_stage.gds build/merged/$$cell.spice || exit 1; done

# pictures of the drawn cells for the documents, committed
layout-pictures:
	$(KLAYOUT_PYTHON) layout/build.py --pictures doc

# main figures of the amplifier at the typical corner
typical: setup extract
	signoff sim signoff/firmchop.toml main --corner tt

# one bench at one corner while designing: make bench BENCH=offset CORNER=ss_hot
bench: extract
	signoff sim signoff/firmchop.toml $(BENCH) --corner $(CORNER)

SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

# each run's output is printed whole when it ends, so that parallel runs do not interleave
$(SIGNOFF_RUNS): signoff-%:
	@signoff run signoff/$*.toml > build/signoff-$*.log 2>&1; status=$$?; cat build/signoff-$*.log; exit $$status

pytest-quiet:
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; status=$$?; cat build/pytest.log; exit $$status

# the suite and the configurations run side by side, because signoff leaves cores idle between benches
test: setup extract
	@$(MAKE) --no-print-directory -j $$(( $(words $(SIGNOFF_RUNS)) + 1 )) pytest-quiet $(SIGNOFF_RUNS)

# design review runs, outside CI; results go to doc/design_review.rst
review-r1 review-r2 review-r6 review-r7 review-stress review-fault_model review-mismatch review-stretch review-d4 review-d5 review-d6 review-d7 review-states review-overshoot review-stopped: review-%: setup
	$(PYTHON) review/runs.py $*

# offset per fF of clock coupling onto the core's paired nets, extracted core, outside CI
review-coupling: setup extract
	$(PYTHON) review/runs.py coupling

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
