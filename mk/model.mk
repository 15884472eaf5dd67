MODEL_BUILD := build/model

# corners of signoff/witra.toml: vdd, vka and temperature
MODEL_VDD_tt := 2.5
MODEL_VKA_tt := 1.2
MODEL_TEMP_tt := 27
MODEL_VDD_ss := 1.8
MODEL_VKA_ss := 1.14
MODEL_TEMP_ss := 0
MODEL_VDD_ff := 3.3
MODEL_VKA_ff := 1.26
MODEL_TEMP_ff := 70

.PHONY: model-check sweep-temp

# MODEL AGAINST TRANSISTORS
# scripts/model.py at CORNER (tt, ss or ff) as signoff runs it (trim search, block benches,
# model, transistor wake), with the project's own model header and leaf cells. TEMP overrides
# the corner's temperature. Figures in build/model/CORNER.
model-check: seq-cosim
	@test -n "$(MODEL_VDD_$(CORNER))" || { echo "model-check: CORNER is tt, ss or ff, not $(CORNER)"; exit 2; }
	python3 scripts/model.py --local $(MODEL_BUILD)/$(CORNER) --process $(CORNER) \
	    --vdd $(MODEL_VDD_$(CORNER)) --vka $(MODEL_VKA_$(CORNER)) --temp $(or $(TEMP),$(MODEL_TEMP_$(CORNER)))

# TEMPERATURE SWEEP
# The model alone at tt from 0 to 70 C in 5 C steps. The block benches are run again at every
# temperature, so no scaling is assumed. results.csv holds the wake time and both rails at
# power_good, failures.txt every temperature that missed a row or could not run.
sweep-temp:
	python3 scripts/model.py --sweep $(MODEL_BUILD)/sweep --process tt --vdd 2.5 --vka 1.2
