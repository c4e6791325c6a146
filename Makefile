# Watnel afferent channel

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/watnel.toml

.PHONY: all test unit signoff tuning schmitt-thresholds shaper-headroom layout layout-png clean

all: test

# install the Python packages once per checkout
DEPS := build/.deps
$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# run the project's own tests, then every sign-off configuration whole
test: unit signoff

unit: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# print the tuning curve at typical in both ranges and plot it
# signoff sim exits non-zero when a row is missed; the plot still needs every trace
tuning: $(DEPS)
	$(SIM) tuning --corner typical || echo "tuning: a row is missed, see above"
	$(PYTHON) -m watnel.plot_tuning build/signoff/watnel.sim.tuning/spec/tuning/typical doc/tuning.png

# Schmitt thresholds at both supply ends and both temperature ends, tt
schmitt-thresholds: $(DEPS)
	$(SIM) schmitt --corner typical --at vdd=1.62,1.98 --at temp=0,70

# shaper headroom at both VINT ends and every corner, low supply
shaper-headroom: $(DEPS)
	$(SIM) headroom --corner typical --at vdd=1.62 --at vint=0.3,0.8
	$(SIM) headroom --corner slow_cold --at vdd=1.62 --at vint=0.3,0.8
	$(SIM) headroom --corner fast_hot --at vdd=1.62 --at vint=0.3,0.8

# draw every block that has a drawing script into build/gds
layout:
	@for script in layout/watnel_*.py; do \
	  $(PYTHON) $$script build/gds || exit 1; \
	done

# picture of each drawn block for the documents
layout-png: layout
	@for gds in build/gds/*.gds; do \
	  $(PYTHON) layout/picture.py $$gds build/$$(basename $$gds .gds).png || exit 1; \
	done

clean:
	rm -rf build
