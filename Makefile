SIGNOFF ?= signoff
CONFIG := signoff/receiver.toml
SIM := $(SIGNOFF) sim $(CONFIG)
RUNS := build/signoff/receiver.sim

.PHONY: all rx test oppoints bias-op slicer-op ifamp-op det-op mixer-schematic op-tables rx-timing ifchain layout layout-png crossings powerup clean

all: test

# whole receiver at typical, 1 mV burst
rx:
	$(SIM) rx_burst --corner tt --at vin_pk=1e-3 --samples 0
	@grep -h "^sample at" $(RUNS).rx_burst/spec/rx_burst/*/run.log

# the checks that CI runs
test: layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# operating points for the headroom and offset tables
oppoints: bias-op slicer-op ifamp-op det-op mixer-schematic

bias-op slicer-op ifamp-op det-op:
	$(SIM) $(subst -,_,$@) --corner tt,ss,ff --samples 0 --schematic

mixer-schematic:
	$(SIM) mixer --corner tt,ss,ff --samples 0 --schematic

# tables of doc/operating_points.rst from the logs of oppoints and crossings
op-tables:
	for section in bias mixer if det slicer; do $${PYTHON_EXE:-python3} doc/op_tables.py $$section || exit 1; echo; done

# kw_if2 output at ss from 3 mV, which sets the detector bench's input
ifchain:
	$(SIM) ifchain --corner ss

# cpu time and accepted points of one rx_burst run at ss
rx-timing:
	$(SIM) rx_burst --corner ss --at vin_pk=3e-3 --samples 0
	@grep -h -E "(seconds)|timepoints" $(RUNS).rx_burst/spec/rx_burst/*/run.log || \
	    { echo "no timing lines in the rx_burst log" >&2; exit 1; }

# drawn core, build/gds/kw_bias.gds, kw_mixer.gds and kw_if1.gds
layout:
	$${PYTHON_EXE:-python3} layout/core.py

# picture of the drawn core for the documents
layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py doc/core_layout.png

# the corner crossings, each block's shortest bench and the 3 mV burst, run once outside CI
CROSS := $(SIGNOFF) sim benches/crossings.toml
CROSSINGS := ss_cold_low_passives ff_hot_low_supply_high_passives ss_hot_high_supply ff_cold_high_supply
crossings: layout
	for corner in $(CROSSINGS); do \
	    $(CROSS) bias_op slicer_op det_op mixer ifamp_op --corner $$corner --samples 0 --schematic \
	        --out build/crossings/$$corner || exit 1; \
	done
	for corner in ss_cold_low_passives ff_hot_low_supply_high_passives; do \
	    $(CROSS) rx_burst --corner $$corner --at vin_pk=3e-3 --samples 0 \
	        --out build/crossings/rx_$$corner || exit 1; \
	done

# time from a supply ramp until the IF stage currents and DET - REF settle, run once outside CI
powerup: layout
	$(CROSS) powerup --corner tt,ss,ff --samples 0 --out build/crossings/powerup

clean:
	rm -rf build
