# Behavioural model, loop study and measurement tests

PYTHON ?= python3
MODEL_DIR := build/model
MODEL_BIN := $(MODEL_DIR)/Vtb_model
MODEL_SOURCES := model/durqan_model.sv model/tb_model.sv
MODEL_VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay -O3 -j 2 \
	-Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-BLKSEQ \
	-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1"
MEAS_TESTS := $(filter-out tests/test_model.py,$(wildcard tests/test_*.py))

.PHONY: model study test-meas

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(MODEL_DIR)
	verilator $(MODEL_VERILATOR_FLAGS) --top-module tb_model \
		-Mdir $(MODEL_DIR)/obj -o ../Vtb_model $(MODEL_SOURCES)

study: $(MODEL_BIN)
	$(PYTHON) model/study.py --model $(MODEL_BIN) --work $(MODEL_DIR)/study --doc doc/study.rst

test-meas: $(MODEL_BIN)
	$(PYTHON) -m pytest -v $(MEAS_TESTS)
