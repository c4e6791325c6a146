# Watnel afferent channel

PYTHON ?= python3
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
SIM := signoff sim signoff/watnel.toml

.PHONY: all test unit signoff cpu-times tuning schmitt-thresholds shaper-headroom power-steps range-mismatch pin-loads rate-spread solver-settings crossings model-records channel-corners datasheet layout layout-png clean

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

# The configurations run side by side, so that the smaller ones fill the cores
# that the channel's and the tile's long runs leave idle. Those two share the
# cores, five eighths for the tile, whose planted fault reruns its longest bench
# at the end, and the others take one each, because a run that shares a core
# with another costs up to half as much CPU time again. Each log is printed
# whole when all have ended, in a fixed order, and any configuration that fails
# fails the target.
LOGS := build/logs
TILE_CORES := $(shell n=$$(nproc); echo $$(( (5 * n + 7) / 8 )))
CHANNEL_CORES := $(shell n=$$(nproc); t=$$(( (5 * n + 7) / 8 )); echo $$(( n > t ? n - t : 1 )))
signoff: $(DEPS) layout
	@mkdir -p $(LOGS) && rm -f $(LOGS)/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in watnel) cores=$(CHANNEL_CORES);; watnel_tile) cores=$(TILE_CORES);; *) cores=1;; esac; \
	  ( signoff run -j $$cores $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(LOGS)/$$name.log; \
	  code=$$(cat $(LOGS)/$$name.status 2>/dev/null || echo missing); \
	  if [ "$$code" != 0 ]; then echo "signoff run $$config exited with $$code"; status=1; fi; \
	done; exit $$status

# print the tuning curve at typical in both ranges and plot it
# signoff sim exits non-zero when a row is missed; the plot still needs every trace
tuning: $(DEPS) layout
	$(SIM) tuning --corner typical || echo "tuning: a row is missed, see above"
	$(PYTHON) -m watnel.plot_tuning build/signoff/watnel.sim.tuning/spec/tuning/typical doc/tuning.png

# Schmitt thresholds at both supply ends and both temperature ends, tt
schmitt-thresholds: $(DEPS) layout
	$(SIM) schmitt --corner typical --at vdd=1.62,1.98 --at temp=0,70

# shaper headroom at both VINT ends and every corner, low supply
shaper-headroom: $(DEPS) layout
	$(SIM) headroom --corner typical --at vdd=1.62 --at vint=0.3,0.8
	$(SIM) headroom --corner slow_cold --at vdd=1.62 --at vint=0.3,0.8
	$(SIM) headroom --corner fast_hot --at vdd=1.62 --at vint=0.3,0.8

# power at full scale with its usual maximum step (10 us), 5 us and 2 us, for the
# mid-ramp current of every period (the latch race check)
power-steps: $(DEPS) layout
	$(SIM) power --corner typical || echo "power: a row is missed, see above"
	$(SIM) power --corner typical --at max_step_us=5 || echo "power: a row is missed, see above"
	$(SIM) power --corner typical --at max_step_us=2 || echo "power: a row is missed, see above"

# spread of the range current ratio over 30 fixed-seed mismatch samples, typical
range-mismatch: $(DEPS) layout
	$(SIM) range_mirror --corner typical --samples 30

# rate spread between the channels of one tile: the model's share of each device
# group on the schematic, then the tile's Monte Carlo of 30 samples on the
# extracted blocks; the results are recorded in doc/sweeps.md
TILE := signoff sim signoff/watnel_tile.toml
rate-spread: $(DEPS) layout
	$(TILE) spread_model --corner typical --schematic
	$(TILE) tile_spread --corner typical --samples 30 || echo "tile_spread: a row is missed, see above"

# solver settings outside CI: the tuning bench at typical and the first five samples
# of the tile's spread, each at the usual settings and then with every run at
# reltol 1e-4 and half the usual maximum step (--at strict=1); the results are
# recorded in doc/sweeps.md
solver-settings: $(DEPS) layout
	$(SIM) tuning --corner typical || echo "tuning: a row is missed, see above"
	$(SIM) tuning --corner typical --at strict=1 --out build/signoff/watnel.sim.tuning_strict || echo "tuning: a row is missed, see above"
	$(TILE) tile_spread --corner typical --samples 5 --out build/signoff/watnel_tile.sim.spread_usual || echo "tile_spread: a row is missed, see above"
	$(TILE) tile_spread --corner typical --samples 5 --at strict=1 --out build/signoff/watnel_tile.sim.spread_strict || echo "tile_spread: a row is missed, see above"

# current that VIN sources and VINT draws with VIN at 0 V, every corner, both VINT ends
pin-loads: $(DEPS) layout
	$(SIM) pin_loads --corner typical --at vint=0.3,0.8
	$(SIM) pin_loads --corner slow_cold --at vint=0.3,0.8
	$(SIM) pin_loads --corner fast_hot --at vint=0.3,0.8

# crossings outside CI: each block's shortest bench, and the tile's start-up, once at each crossing
# corner of crossings/watnel.toml, rates at the searched code; every log is
# kept in build/crossings and the results are recorded in doc/crossings.md
CROSS := signoff sim crossings/watnel.toml
CROSS_TILE := signoff sim crossings/watnel_tile.toml
CROSS_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high ff_cold_low_supply
crossings: $(DEPS) layout
	@mkdir -p build/crossings
	@for corner in $(CROSS_CORNERS); do \
	  for bench in startup schmitt; do \
	    echo "== $$bench at $$corner"; \
	    $(CROSS) $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    echo "exit $$?" >> build/crossings/$$bench.$$corner.log; tail -n 4 build/crossings/$$bench.$$corner.log; \
	  done; \
	  for bench in headroom rate; do \
	    echo "== $$bench at $$corner"; \
	    $(CROSS) $$bench --corner $$corner --at vint=0.3,0.8 > build/crossings/$$bench.$$corner.log 2>&1; \
	    echo "exit $$?" >> build/crossings/$$bench.$$corner.log; tail -n 8 build/crossings/$$bench.$$corner.log; \
	  done; \
	  echo "== tile_startup at $$corner"; \
	  $(CROSS_TILE) tile_startup --corner $$corner > build/crossings/tile_startup.$$corner.log 2>&1; \
	  echo "exit $$?" >> build/crossings/tile_startup.$$corner.log; tail -n 4 build/crossings/tile_startup.$$corner.log; \
	  echo "== intercept at $$corner"; \
	  $(CROSS) intercept --corner $$corner --samples 0 --at vint=0.3,0.8 > build/crossings/intercept.$$corner.log 2>&1; \
	  echo "exit $$?" >> build/crossings/intercept.$$corner.log; tail -n 4 build/crossings/intercept.$$corner.log; \
	done

# model records outside CI: the fine tuning curve and the full-scale rate over
# temperature and supply at each corner, the model built from block benches at
# the searched code; tables and plots go to doc/
RECORDS := build/signoff/watnel.sim.model_records/spec/model_records
model-records: $(DEPS) layout
	$(SIM) model_records --corner typical,slow_cold,fast_hot
	$(PYTHON) -m model.plot $(RECORDS) doc

# the assembled, extracted channel's rate bench at the corners where CI does not
# judge it; the results are recorded in doc/sweeps.md
channel-corners: $(DEPS) layout
	signoff sim signoff/watnel_channel.toml rate --corner slow_cold,fast_hot || echo "rate: rate_fs_high_extracted is judged at typical alone, see the figures above"

# datasheet and README results from the last signoff run of every configuration,
# and the datasheet's plots from the tuning runs of that signoff run
datasheet: $(DEPS)
	$(PYTHON) -m watnel.datasheet build/signoff doc/datasheet.md README.md
	$(PYTHON) -m watnel.plot_corners build/signoff/watnel/spec doc/tuning_corners.png

# draw every block that has a drawing script into build/gds, then the channel
# that places and wires them
layout: $(DEPS)
	@for script in layout/watnel_*.py; do \
	  $(PYTHON) $$script build/gds || exit 1; \
	done
	$(PYTHON) layout/watnel.py build/gds

# CPU time of every bench run of the last signoff runs
cpu-times: $(DEPS)
	$(PYTHON) -m watnel.cpu_times build/signoff doc/cpu_times.md $(notdir $(basename $(CONFIGS)))

# picture of each drawn block, and the documents' pictures of the channel, the
# reference, the tap and the shaper's input pair
layout-png: layout
	@for gds in build/gds/*.gds; do \
	  $(PYTHON) layout/picture.py $$gds build/$$(basename $$gds .gds).png || exit 1; \
	done
	@for cell in watnel watnel_bias watnel_tap; do \
	  $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done
	$(PYTHON) layout/picture.py build/gds/watnel_shaper.gds doc/shaper_pair.png -1 27.7 123 39.8

clean:
	rm -rf build
