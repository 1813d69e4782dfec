PYTHON ?= python3
GAIN ?= 24
NOTCH ?= 19
CBANK ?= 5
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typical check deps test signoff testmode corners mc crossings layout notch-layout merge-check extractions sequencer-flow model record datasheet

typical: deps layout
	$(PYTHON) -m glotch.typical --gain '$(GAIN)' --notch '$(NOTCH)' --cbank '$(CBANK)'

check: deps test layout
	@echo "signoff/pending (open rows, cells and faults):"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

test: deps
	$(PYTHON) -m pytest -q

# Every configuration, whole; SIGNOFF OPEN passes with its open rows listed.
signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

testmode: deps layout
	signoff sim signoff/glotch.toml testmode --corner tt

# The whole channel at the four corners, and over ten mismatch samples at tt.
corners: deps layout
	signoff sim signoff/glotch.toml channel --samples 0

mc: deps layout
	signoff sim benches/extended.toml channel --corner tt --samples 10

# Each block's shortest bench at the crossings of the ranges, and the input
# common mode at 0.8 and 1.0 V at the slow-cold and fast-hot ends.
CROSSINGS := ss_cold_typ,ff_hot,ff_rc_high,ss_rc_low
CROSSING_BENCHES := gain_steps tuning power_up stability im3
# Both runs go on when a row is missed (channel_bandwidth, a tt row, moves with the RC corners),
# and the target fails at the end if either run did.
crossings: deps layout
	@status=0; \
	signoff sim benches/extended.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings/corners || status=1; \
	signoff sim benches/extended.toml gain_steps power_up im3 --corner ss_cold,ff_hot --samples 0 --at incm=0.8,1.0 --out build/crossings/incm || status=1; \
	exit $$status

# The notch core's layout, Magic's extraction of it and that extraction with its parallel
# fingers merged, which the channel's benches simulate; notch-layout adds the picture in doc/
# and the core's own sign-off (DRC, LVS, extraction and the core's rejection).
layout:
	$(PYTHON_EXE) layout/notch_core.py
	signoff extract signoff/notch_core.toml notch_core
	$(PYTHON) -m glotch.merge build/extracted/notch_core.spice build/layout/notch_core.merged.spice

notch-layout: layout
	$(PYTHON_EXE) layout/render.py
	signoff run signoff/notch_core.toml

# The merged extraction against Magic's finger-by-finger one: notch centre and depth at three codes.
merge-check: deps layout
	signoff sim benches/extended.toml merge_check --corner tt,ss_hot --samples 0 --out build/merge_check

# The core extracted with wire resistance and in the kit's high-capacitance style: notch,
# channel and tuning at ss_hot and ff_cold on the latter, notch and channel on the former,
# whose every operating point takes about 1.5 minutes (tuning would need several hundred).
# signoff extract writes its resistance extraction where it writes the default one, which is
# therefore written again after it.
extractions: deps layout
	signoff extract benches/notch_core_rc.toml notch_core
	mv build/extracted/notch_core.spice build/layout/notch_core.rc.spice
	signoff extract signoff/notch_core.toml notch_core
	$(PYTHON) -m glotch.extraction_style build/signoff/notch_core.extract.notch_core/cells/notch_core/flat.gds \
	  build/extracted/notch_core.spice 'ngspice(hrhc)' build/layout/notch_core.hrhc_fingers.spice
	$(PYTHON) -m glotch.merge build/layout/notch_core.hrhc_fingers.spice build/layout/notch_core.hrhc.spice
	@status=0; \
	signoff sim benches/extractions.toml notch channel tuning --corner ss_hot,ff_cold --samples 0 \
	  -D extraction=hrhc --out build/extractions/hrhc || status=1; \
	signoff sim benches/extractions.toml notch channel --corner ss_hot,ff_cold --samples 0 \
	  -D extraction=rc --out build/extractions/rc || status=1; \
	exit $$status

# The sequencer's stock ORFS flow in build/sequencer_flow, with the figures of its bench.
sequencer-flow:
	bash benches/sequencer_flow.sh

# The model's long sweeps at the four corners and the desense case on transistors at tt,
# recorded in doc/model with what failed; the target fails at the end if any run did.
model: deps layout
	@mkdir -p build; status=0; \
	signoff sim benches/extended.toml model_sweeps --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/model || status=1; \
	signoff sim benches/extended.toml desense --corner tt --samples 0 --out build/desense || status=1; \
	$(PYTHON) -m glotch.record model || status=1; \
	exit $$status

# The last whole sign-off's table in doc/records/signoff, which the datasheet reads.
record:
	$(PYTHON) -m glotch.record signoff --note '$(NOTE)'

datasheet: deps
	$(PYTHON) -m glotch.datasheet --readme README.md
