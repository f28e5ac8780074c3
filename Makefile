PYTHON := .venv/bin/python
PYTHON_SYSTEM ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: venv gmid demo layout layout-png capm10 flow flow-png unit signoff $(SIGNOFF_RUNS) test crossings datasheet-plots records-model blocker-table ber clean

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) tools/gmid.py

# the chain bench simulates the filter sections from their layouts, so the demo builds them first
demo: venv layout
	$(PYTHON) tools/demo.py

# the five drawn sections, rebuilt when their script changes, so that a run that starts while another
# is simulating them never rewrites them
LAYOUT_CELLS := galtone_notch1 galtone_bp1 galtone_bp2 galtone_lp galtone_notch2
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/filter.py .venv/.installed
	$(PYTHON) layout/filter.py build/layout

# the kit's rule capm.10, which signoff's decks leave out, on every drawn cell
capm10: layout
	$(PYTHON) layout/capm10.py build/layout/*.gds

# doc/notch1_layout.png and doc/filter_layout.png (the five sections), with the klayout module of
# the machine's EDA Python
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/galtone_notch1.gds doc/notch1_layout.png
	$(PYTHON_EXE) layout/filter_png.py build/layout doc/filter_layout.png

# galtone_ctrl through the stock OpenROAD flow; FLOW_MAX_CORES caps its threads
flow:
	flow/run.sh build/flow

# doc/ctrl_routed.png from the flow's GDS
flow-png: flow
	$(PYTHON_EXE) layout/png.py build/flow/results/sky130hd/galtone_ctrl/base/6_final.gds doc/ctrl_routed.png

unit: venv
	$(PYTHON) -m pytest -q tests

# every configuration at once: the five sections' runs are short and mostly single-threaded, so they
# share the cores with the whole IP's run; each log is printed whole when its run ends
SIGNOFF_RUNS := $(SIGNOFF_CONFIGS:signoff/%.toml=signoff-%)

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: venv layout
	@mkdir -p build/logs
	@status=0; signoff run signoff/$*.toml > build/logs/signoff-$*.log 2>&1 || status=$$?; \
	  echo "== signoff run signoff/$*.toml"; cat build/logs/signoff-$*.log; exit $$status

test: unit capm10
	@$(MAKE) --no-print-directory -j$(words $(SIGNOFF_RUNS)) signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest bench at the pairings of process, supply, temperature and passives that the
# three sign-off corners leave out; run once before the corners close, results in doc/crossings.md
CROSSING_CORNERS := ff_low_supply,ss_passives_low,ff_passives_high,ff_low_supply_passives_high
CROSSING_BENCHES := preamp ota cmfb limiter hyst filter chain

crossings: venv
	signoff sim crossings/galtone.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 2 --out build/crossings

# the datasheet's filter, noise and hysteresis curves from the run folders of a signoff run
DATASHEET_RUN ?= build/signoff/galtone
DATASHEET_LABEL ?= signoff run of signoff/galtone.toml

datasheet-plots: venv
	$(PYTHON) tools/plot_datasheet.py $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"

# LONG RECORDS
# outside CI, each from the model bench's parameters at tt; results in doc/records.md
# With REPLICA=FILE (galtone_tune's figures as JSON), both run at the model's tuning decision on those
# figures (python3 -m model.tune FILE), with the model bench's block runs at that code; without it, at
# code 10000, where the model bench fits the filter.
ifneq ($(REPLICA),)
RECORD_CODE := $(shell $(PYTHON) -m model.tune $(REPLICA) --code)
ifeq ($(RECORD_CODE),)
$(error python3 -m model.tune $(REPLICA) gave no code)
endif
RECORD_AT := --at code=$(RECORD_CODE)
RECORD_PARAMETERS := build/records/model_tt/spec/model/tt_code_$(RECORD_CODE).0/model_parameters.json
RECORD_TUNE := --replica $(REPLICA)
else
RECORD_PARAMETERS := build/records/model_tt/spec/model/tt/model_parameters.json
endif

# one core, as every run on the shared machine
blocker-table ber: export OMP_NUM_THREADS := 1
blocker-table ber: export OPENBLAS_NUM_THREADS := 1

records-model: venv layout
	signoff sim signoff/galtone.toml model --corner tt $(RECORD_AT) --out build/records/model_tt -j1

blocker-table: records-model
	signoff sim signoff/galtone.toml blocker blocker_hf --corner tt --samples 0 --out build/records/blocker_tt -j2
	$(PYTHON) -m model.blocker_table --parameters $(RECORD_PARAMETERS) $(RECORD_TUNE) \
		--transistors build/records/blocker_tt/spec --csv doc/blocker_table.csv --png doc/blocker_table.png \
		--command "make blocker-table$(if $(REPLICA), REPLICA=$(REPLICA)) (model and blocker benches at tt by signoff sim, then python3 -m model.blocker_table)"

ber: records-model
	$(PYTHON) -m model.ber --parameters $(RECORD_PARAMETERS) $(RECORD_TUNE) --csv doc/ber.csv --png doc/ber.png \
		--command "make ber$(if $(REPLICA), REPLICA=$(REPLICA)) (model bench at tt by signoff sim, then python3 -m model.ber)"

clean:
	rm -rf build
