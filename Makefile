# Durqan
PYTHON ?= python3
CONFIG := signoff/durqan.toml
STUDIES := mk/studies.toml
CORNER ?= tt
CORNERS ?= tt ss_hot ss_cold ff_hot
RESULTS := doc/results
RUNS := build/signoff
VALUES ?= $(RUNS)/durqan/spec/values.csv

.PHONY: all test layout layout-picture conversion signoff readme datasheet-curves clean

all: model

-include mk/model.mk
-include mk/benches.mk
-include mk/logic.mk

# drawn gc_core; the GDS is built here and never committed, and signoff reads it from build/gds
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GC_CORE_GDS := build/gds/gc_core.gds

layout: $(GC_CORE_GDS)

$(GC_CORE_GDS): layout/gc_core.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/gc_core.py -rd out=$@

# the datasheet's picture of the drawn core
layout-picture: $(GC_CORE_GDS)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py -rd gds=$(GC_CORE_GDS) \
		-rd png=doc/img/gc_core_layout.png -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp

# project tests: measurement code and the model; pytest's exit 5 (no tests collected) fails too.
# The layout is built here, because signoff reads it in every configuration that follows.
test: model layout logic-bench
	@$(PYTHON) -m pytest -v tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$status

# whole modulator on transistors at the typical corner, with its spectrum
conversion: modulator
	$(PYTHON) scripts/plot_spectrum.py $(RUNS)/durqan.sim.modulator/spec/modulator/tt/bits.txt \
		doc/img/spectrum_tt.png

# every check at every corner (long)
signoff:
	signoff run $(CONFIG)

# README results tables and the datasheet's summary from one run's values:
# make readme RUN_LABEL="CI run of 9c3ab4b" [VALUES=...]
readme:
	$(if $(strip $(RUN_LABEL)),,$(error make readme: set RUN_LABEL to the run that made $(VALUES)))
	$(PYTHON) scripts/readme_tables.py $(VALUES) "$(RUN_LABEL)" README.md
	$(PYTHON) scripts/readme_tables.py --summary $(VALUES) "$(RUN_LABEL)" doc/datasheet.md

# the datasheet's model curves from a model bench run at tt: make datasheet-curves RUN_LABEL="local run of 1234567"
MODEL_RUN ?= $(RUNS)/durqan.sim.model/spec/model/tt
datasheet-curves: model logic-bench
	$(if $(strip $(RUN_LABEL)),,$(error make datasheet-curves: set RUN_LABEL to the run in $(MODEL_RUN)))
	$(PYTHON) scripts/datasheet_curves.py $(MODEL_RUN) "tt, $(RUN_LABEL)"

clean:
	rm -rf build
