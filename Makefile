SIGNOFF ?= signoff
CONFIG := signoff/receiver.toml
SIM := $(SIGNOFF) sim $(CONFIG)
RUNS := build/signoff/receiver.sim

.PHONY: all rx test oppoints bias-op slicer-op ifamp-op det-op rx-timing ifchain clean

all: test

# whole receiver at typical, 1 mV burst
rx:
	$(SIM) rx_burst --corner tt --at vin_pk=1e-3 --samples 0
	@grep -h "^sample at" $(RUNS).rx_burst/spec/rx_burst/*/run.log

# the checks that CI runs
test:
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# operating points for the headroom and offset tables
oppoints: bias-op slicer-op ifamp-op det-op

bias-op slicer-op ifamp-op:
	$(SIM) $(subst -,_,$@) --corner ss
	$(SIM) $(subst -,_,$@) --corner ff --at vdd=1.4

det-op:
	$(SIM) det_op --corner tt
	$(SIM) det_op --corner ss
	$(SIM) det_op --corner ff
	$(SIM) det_op --corner ss --at vdd=1.8
	$(SIM) det_op --corner ff --at vdd=1.4

# kw_if2 output at ss from 3 mV, which sets the detector bench's input
ifchain:
	$(SIM) ifchain --corner ss

# cpu time and accepted points of one rx_burst run at ss
rx-timing:
	$(SIM) rx_burst --corner ss --at vin_pk=3e-3 --samples 0
	@grep -h -E "(seconds)|timepoints" $(RUNS).rx_burst/spec/rx_burst/*/run.log || \
	    { echo "no timing lines in the rx_burst log" >&2; exit 1; }

clean:
	rm -rf build
