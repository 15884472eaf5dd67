MODEL_BUILD := build/model

.PHONY: model-check sweep-temp

# MODEL AGAINST TRANSISTORS
# scripts/model.py at tt as signoff runs it (trim search, block benches, model, transistor
# wake), with the project's own model header and leaf cells. Figures in build/model/tt.
model-check: seq-cosim
	python3 scripts/model.py --local $(MODEL_BUILD)/tt --process tt --vdd 2.5 --vka 1.2 --temp 27

# TEMPERATURE SWEEP
# The model alone at tt from 0 to 70 C in 5 C steps. The block benches are run again at every
# temperature, so no scaling is assumed. results.csv holds the wake time and both rails at
# power_good, failures.txt every temperature that missed a row or could not run.
sweep-temp:
	python3 scripts/model.py --sweep $(MODEL_BUILD)/sweep --process tt --vdd 2.5 --vka 1.2
