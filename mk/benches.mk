# Benches one at a time, and the studies behind the recorded results

# one bench of the sign-off at one corner: make BENCH-NAME [CORNER=ss_hot]
BENCHES := modulator kick startup loop_delay gc_lin gc_loop loops gm_ac gm_dc node_cap \
	quantizer quantizer_offset ls_shifters
BENCH_TARGETS := $(subst _,-,$(BENCHES))

.PHONY: $(BENCH_TARGETS) model-bench accuracy rate kick-ends power-split phases image-odds

$(BENCH_TARGETS):
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER)

# the model on block-simulated parameters; make model builds the model itself
model-bench: $(MODEL_BIN)
	signoff sim $(CONFIG) model --corner $(CORNER)

# reltol of the conversion against a reltol 1e-5 run over 32 clocks
accuracy:
	signoff sim $(STUDIES) accuracy --corner $(CORNER)
	@mkdir -p $(RESULTS)
	cp $(RUNS)/studies.sim.accuracy/spec/accuracy/$(CORNER)/accuracy.txt $(RESULTS)/accuracy_$(CORNER).txt

# power of every source and block over 32 clocks of the conversion at code 16
power-split:
	signoff sim $(STUDIES) power_split --corner $(CORNER)
	@mkdir -p $(RESULTS)
	cp $(RUNS)/studies.sim.power_split/spec/power_split/$(CORNER)/power_split.txt \
		$(RESULTS)/power_split_$(CORNER).txt

# the tt conversion at four tone phases, side by side, for the spread of one image record
PHASES := 0 90 180 270
phases:
	@mkdir -p $(RESULTS)
	for phase in $(PHASES); do \
		signoff sim $(STUDIES) phase_$$phase --corner tt > build/phase_$$phase.log 2>&1 & \
	done; wait
	printf '| corner | tone phase (deg) | code | image (dB) | SNDR (dB) |\n|---|---|---|---|---|\n' \
		> $(RESULTS)/image_phases_tt.txt
	for phase in $(PHASES); do \
		cat $(RUNS)/studies.sim.phase_$$phase/spec/phase_$$phase/tt/phase.txt >> $(RESULTS)/image_phases_tt.txt \
			|| exit 1; \
	done

# Each signoff sim empties its run folder first, so every corner's rows are kept in $(ROWS) at once.
ROWS := build/results

# run one study at every corner and keep each corner's table: $(call per_corner,BENCH)
define per_corner
	@mkdir -p $(ROWS)
	for corner in $(CORNERS); do \
		signoff sim $(STUDIES) $(1) --corner $$corner || exit 1; \
		cp $(RUNS)/studies.sim.$(1)/spec/$(1)/$$corner/$(1).txt $(ROWS)/$(1)_$$corner.txt || exit 1; \
	done
endef

# CPU time of 32 clocks of the conversion at every corner, one corner at a time
rate:
	$(call per_corner,rate)
	$(PYTHON) scripts/results.py rate $(RESULTS)/conversion_rate.txt \
		$(foreach corner,$(CORNERS),$(ROWS)/rate_$(corner).txt)

# kicked rotation at codes 0 and 31
kick-ends:
	$(call per_corner,kick_ends)
	$(PYTHON) scripts/results.py kick_ends $(RESULTS)/kick_ends.txt \
		$(foreach corner,$(CORNERS),$(ROWS)/kick_ends_$(corner).txt)

# the transistor image rows' pass odds, from the model on the model bench's parameters at each corner
image-odds: model logic-bench
	signoff sim $(CONFIG) model --samples 0 -j 2 --out $(RUNS)/image_odds
	@mkdir -p $(RESULTS)
	$(PYTHON) scripts/image_odds.py \
		$(foreach corner,$(CORNERS),$(corner)=$(RUNS)/image_odds/spec/model/$(corner)/model.params) \
		> $(RESULTS)/image_odds.txt
