# Calibration logic: testbench around the model, reset test and flow

LOGIC_DIR := build/logic
LOGIC_BIN := $(LOGIC_DIR)/Vtb_logic
LOGIC_SOURCES := model/durqan_model.sv logic/durqan_logic.sv logic/tb_logic.sv

.PHONY: logic logic-bench logic-reset flow

logic-bench: $(LOGIC_BIN)

$(LOGIC_BIN): $(LOGIC_SOURCES) mk/logic.mk
	@mkdir -p $(LOGIC_DIR)
	verilator $(MODEL_VERILATOR_FLAGS) --top-module tb_logic \
		-Mdir $(LOGIC_DIR)/obj -o ../Vtb_logic $(LOGIC_SOURCES)

# self-checking calibration bench, reset test and flow, each through the sign-off
logic:
	signoff sim $(CONFIG) logic --corner tt

logic-reset:
	signoff sim $(CONFIG) logic_reset --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt
