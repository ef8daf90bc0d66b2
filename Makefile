# schtill build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff clean model

all: test

# Simulate the regulator at the typical corner
sim:
	@echo "== reg at tt"
	@$(SIGNOFF) sim signoff/schtill.toml reg --corner tt | grep -o 'vout_v=[^,]*'
	@echo "== loop at tt"
	@$(SIGNOFF) sim signoff/schtill.toml loop --corner tt | grep -oE 'pm_min_(deg|load_ua)=[^,]*'
	@echo "== loop_fb at tt"
	@$(SIGNOFF) sim signoff/schtill.toml loop_fb --corner tt | grep -oE 'fb_pm_min_(deg|load_ua)=[^,]*'
	@echo "== loop_g at tt"
	@$(SIGNOFF) sim signoff/schtill.toml loop_g --corner tt | grep -oE 'g_pm_min_(deg|load_ua)=[^,]*'
	@echo "== iq at tt"
	@$(SIGNOFF) sim signoff/schtill.toml iq --corner tt | grep -o 'iq_ua=[^,]*'

# Run the unit tests, draw the core, measure its rules, then sign-off on every configuration
test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build spec

# Compile the Verilog-A model; the model bench compiles its own copy in its run folder
OPENVAF ?= openvaf

model: build/schtill_ldo.osdi

build/schtill_ldo.osdi: model/schtill_ldo.va
	@mkdir -p build
	$(OPENVAF) model/schtill_ldo.va -o $@

# Draw the core cells from the kit's PCells
GDS_DIR ?= build/gds

.PHONY: gds
gds:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	GDS_DIR=$(GDS_DIR) $(PYTHON) layout/draw_core.py

# Measure LU.b and the wide-line spacing rules on the core cells
CORE_CELLS := schtill_ea schtill_ccfb schtill_comp schtill_pass

.PHONY: rules
rules: gds
	$(PYTHON) -m schtill.rules $(foreach cell,$(CORE_CELLS),$(GDS_DIR)/$(cell).gds)

# Run the regulator's benches at the crossings outside the specification's corners (not in CI);
# startup_supply_slow runs one ramp and load a run, so its sweep is given here, and the starts
# after ramps to 2.5 V with ss and tt devices are signed as rows of their own
CROSSING_BENCHES := reg bias_start psr step light_step startup startup_supply startup_ramp loop loop_fb loop_g

.PHONY: crossings
crossings: gds
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at the crossings"; \
		$(SIGNOFF) sim crossings/schtill_crossings.toml $$bench || status=1; \
	done; \
	echo "== startup_supply_slow at the crossings"; \
	$(SIGNOFF) sim crossings/schtill_crossings.toml startup_supply_slow --at tramp=30,40,50,55 --at rload=1e9,120 || status=1; \
	echo "== signoff run crossings/schtill_supply_ramps.toml"; \
	$(SIGNOFF) run crossings/schtill_supply_ramps.toml || status=1; \
	exit $$status

# Long records outside CI, each written under runs/ with its command and commit, a failed one too
MISMATCH_SAMPLES := 300
MISMATCH_SIM := $(SIGNOFF) sim signoff/schtill.toml dc --corner tt --samples $(MISMATCH_SAMPLES)

.PHONY: record-mismatch
record-mismatch: gds
	@mkdir -p build runs
	@status=0; $(MISMATCH_SIM) > build/record_mismatch.log 2>&1 || status=$$?; \
	$(PYTHON) -m schtill.records mismatch build/signoff/schtill.sim.dc/spec/values.csv \
		--samples $(MISMATCH_SAMPLES) --command "$(MISMATCH_SIM)" --status $$status --out runs/mismatch_dc_tt.md

# Supply-rejection spectra and burst loads on the model fitted at every corner
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RECORD_DIR := build/records
MODEL_FIT_SIM := $(SIGNOFF) sim signoff/schtill.toml model --corner
PSR_SIM := $(SIGNOFF) sim $(RECORD_DIR)/schtill_records.toml psr_spectrum --corner tt
PSR_RUN_LOG := build/signoff/schtill_records.sim.psr_spectrum/spec/psr_spectrum/tt/run.log

.PHONY: record-fits record-psr record-burst

# Keep each fit's log, header, cells and compiled model; a failed fit is noted in its status for the record
record-fits: gds
	@for corner in $(RECORD_CORNERS); do \
		echo "== model fit at $$corner"; \
		fit=$(RECORD_DIR)/fits/$$corner; rm -rf $$fit; mkdir -p $$fit; \
		status=0; $(MODEL_FIT_SIM) $$corner > $$fit/signoff.log 2>&1 || status=$$?; \
		for name in command.log header.spice cells.spice schtill_ldo.osdi; do \
			if [ -f build/signoff/schtill.sim.model/spec/model/$$corner/$$name ]; then \
				cp build/signoff/schtill.sim.model/spec/model/$$corner/$$name $$fit/; fi; \
		done; \
		echo $$status > $$fit/status; \
	done

record-psr: record-fits
	@mkdir -p runs; rm -rf $(RECORD_DIR)/psr build/signoff/schtill_records.sim.psr_spectrum
	@status=0; $(PYTHON) -m schtill.records psr-bench --out-dir $(RECORD_DIR) || status=$$?; \
	if [ $$status -eq 0 ]; then \
		echo "== transistors' spectrum at tt"; \
		$(PSR_SIM) > $(RECORD_DIR)/psr_transistors.log 2>&1 || status=$$?; \
	fi; \
	$(PYTHON) -m schtill.records psr --fits $(RECORD_DIR)/fits --corners $(RECORD_CORNERS) --work $(RECORD_DIR)/psr \
		--transistors $(PSR_RUN_LOG) --transistor-status $$status \
		--command "make record-psr" --out runs/psr_spectrum.md --csv runs/psr_spectrum.csv

record-burst: record-fits
	@mkdir -p runs; rm -rf $(RECORD_DIR)/burst
	@$(PYTHON) -m schtill.records burst --fits $(RECORD_DIR)/fits --corners $(RECORD_CORNERS) --work $(RECORD_DIR)/burst \
		--command "make record-burst" --out runs/burst_load.md --csv runs/burst_load.csv

# Draw the datasheet's typical curves from a sign-off run, or from signoff sim runs beside it
PLOT_RUNS ?= build/signoff/schtill
PSR_SPECTRUM ?= runs/psr_spectrum.csv
PLOT_DIR ?= doc/img
PLOTS ?=

.PHONY: plots
plots:
	$(PYTHON) -m schtill.plots --runs $(PLOT_RUNS) --psr $(PSR_SPECTRUM) --out $(PLOT_DIR) $(PLOTS)
