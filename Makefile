# gleam-biquad
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

# post scripts of the benches call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff gds model model-records datasheet run synth gmid budget crossings mismatch clean

# set up the Python environment on first use
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# everything CI checks: the pytest tests (measurements, model, licon.15 on the drawn blocks),
# then every sign-off configuration whole
test: pytest signoff

# the layout-rule tests read the drawn blocks' GDS
pytest: $(VENV)/ready build/model/tb_biquad gds
	$(PYTHON) -m pytest -q tests

# the drawn blocks, each by its script
DRAWN := integ1 integ2 bias clkgen
MERGED := $(DRAWN:%=build/extracted/%_merged.spice)
gds: $(DRAWN:%=build/gds/%.gds)

INTEGRATOR_SCRIPTS := layout/integrator.py layout/ota.py layout/switches.py layout/capacitors.py \
  layout/layers.py

build/gds/integ1.gds: $(VENV)/ready layout/integ1.py $(INTEGRATOR_SCRIPTS) cells/arrays1.sp cells/cmfb.sp
	$(PYTHON) layout/integ1.py --out $@

build/gds/integ2.gds: $(VENV)/ready layout/integ2.py $(INTEGRATOR_SCRIPTS) cells/arrays2.sp cells/cmfb.sp
	$(PYTHON) layout/integ2.py --out $@

build/gds/bias.gds: $(VENV)/ready layout/bias.py layout/ota.py layout/layers.py
	$(PYTHON) layout/bias.py --out $@

build/gds/clkgen.gds: $(VENV)/ready layout/clkgen.py layout/ota.py layout/layers.py
	$(PYTHON) layout/clkgen.py --out $@

# Magic's extraction of a drawn block, with its parallel fingers merged for simulation
# (each configuration names the merged netlist as the block's extraction, so Magic's own is asked
# for through a copy without that line)
build/extracted/%.spice: build/gds/%.gds signoff/%.toml $(wildcard cells/*.sp)
	mkdir -p build
	grep -v '^extracted = ' signoff/$*.toml > build/$*_magic.toml
	signoff extract build/$*_magic.toml $*

.PRECIOUS: build/extracted/%.spice
build/extracted/%_merged.spice: build/extracted/%.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py --ground-below 1e-16 $< $@

# the real-number model, built by Verilator with its default optimisation (no -march=native)
MODEL_SOURCES := model/biquad.sv model/tb_biquad.sv
model: build/model/tb_biquad

build/model/tb_biquad: $(MODEL_SOURCES)
	mkdir -p build/model/obj
	verilator --binary -O2 -Wall -Wno-DECLFILENAME --build-jobs 1 --top-module tb_biquad \
	  -Mdir build/model/obj -o ../tb_biquad $(MODEL_SOURCES)

signoff: $(VENV)/ready $(MERGED) build/model/tb_biquad
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  mkdir -p build; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	  $(PYTHON) tools/runtimes.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the whole filter at typical on its multitone stimulus, with the drawn blocks from their extractions
run: $(VENV)/ready $(MERGED)
	signoff sim signoff/gleam_biquad.toml f3db --corner $(CORNER)

# capacitor arrays from the coefficient synthesis
synth: $(VENV)/ready
	$(PYTHON) design/synth.py --write

gmid: $(VENV)/ready
	$(PYTHON) design/gmid.py

# predicted errors from the OTA and gate benches at one corner
budget: $(VENV)/ready
	signoff sim signoff/gleam_biquad.toml ota --corner $(CORNER) --out build/budget/ota
	signoff sim signoff/gleam_biquad.toml tg --corner $(CORNER) --out build/budget/tg
	$(PYTHON) design/budget.py --ota-log build/budget/ota/spec/ota/$(CORNER)/run.log \
	  --tg-log build/budget/tg/spec/tg/$(CORNER)/run.log

# block benches at the crossings of the supply, temperature and process ranges, outside CI
crossings: $(VENV)/ready $(MERGED)
	$(PYTHON) tools/crossings.py -j 4

# two f3db records with mismatch at typical, beside the budget's prediction
mismatch: $(VENV)/ready $(MERGED)
	mkdir -p build
	$(MAKE) -s budget CORNER=tt > build/budget.log
	$(PYTHON) tools/mismatch.py --budget-log build/budget.log

# records too long for CI, on the model, with the parameters that the last sign-off run's model
# bench took from its block benches; RUN names that run in the report and on the plots
model-records: $(VENV)/ready build/model/tb_biquad
	@[ -n "$(RUN)" ] || { echo "make model-records: name the sign-off run, RUN=\"...\""; exit 2; }
	$(PYTHON) tools/model_records.py --run build/signoff/gleam_biquad --title "$(RUN)" --plots doc/plots

# the datasheet's figures table and curves from the last sign-off run (make test), and the model's
datasheet: model-records
	$(PYTHON) tools/datasheet_plots.py --run build/signoff/gleam_biquad --title "$(RUN)" --out doc/plots
	$(PYTHON) tools/results_table.py build/signoff/gleam_biquad --log build/signoff-gleam_biquad.log \
	  --title "$(RUN)" --readme doc/datasheet.md

clean:
	rm -rf build
