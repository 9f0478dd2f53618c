# gleam-biquad
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: test pytest signoff run synth gmid budget clean

# everything CI checks: the measurement tests, then every sign-off configuration whole
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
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
run:
	signoff sim signoff/gleam_biquad.toml f3db --corner $(CORNER)

# capacitor arrays from the coefficient synthesis
synth:
	$(PYTHON) design/synth.py --write

gmid:
	$(PYTHON) design/gmid.py

# predicted errors from the OTA and gate benches at one corner
budget:
	signoff sim signoff/gleam_biquad.toml ota --corner $(CORNER) --out build/budget/ota
	signoff sim signoff/gleam_biquad.toml tg --corner $(CORNER) --out build/budget/tg
	$(PYTHON) design/budget.py --ota-log build/budget/ota/spec/ota/$(CORNER)/run.log \
	  --tg-log build/budget/tg/spec/tg/$(CORNER)/run.log

clean:
	rm -rf build
