# gleam-biquad
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

# post scripts of the benches call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest signoff run synth gmid budget clean

# set up the Python environment on first use
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# everything CI checks: the measurement tests, then every sign-off configuration whole
test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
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

# the whole filter at typical on its multitone stimulus
run: $(VENV)/ready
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

clean:
	rm -rf build
