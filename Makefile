PYTHON ?= python3
GAIN ?= 24
NOTCH ?= 19
CBANK ?= 5
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typical check deps test signoff testmode corners mc notch-layout model datasheet

typical: deps
	$(PYTHON) -m glotch.typical --gain '$(GAIN)' --notch '$(NOTCH)' --cbank '$(CBANK)'

check: deps test
	@echo "signoff/pending (open rows, cells and faults):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

test: deps
	$(PYTHON) -m pytest -q

# Every configuration, whole; SIGNOFF OPEN passes with its open rows listed.
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

testmode: deps
	signoff sim signoff/glotch.toml testmode --corner tt

# The notch core's layout, its picture in doc/, and its own sign-off (DRC, LVS, extraction, rejection).
# Two cores keep at most two of its simulations running at once.
notch-layout:
	$(PYTHON_EXE) layout/notch_core.py
	$(PYTHON_EXE) layout/render.py
	signoff run signoff/notch_core.toml -j 2

corners mc model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
