PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup main test pytest signoff layout extract cosim crossed layout_plot gmid ladder plots blocks supply model rtl flow clean

setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "the signoff command is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# whole circuit at the typical corner: supply ramp, enable, lock and tones
main: setup extract cosim
	$(SIGNOFF) sim signoff/estal.toml system --corner tt --out build/main

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core's GDS, which signoff/core.toml checks
layout:
	$(PYTHON) layout/core.py build/gds/core.gds

# doc/plots/core_layout.png from that GDS
layout_plot: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc/plots/core_layout.png

# Magic's extraction of the drawn core, its fingers merged for the whole-circuit benches
extract: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/reduce.py build/extracted/core.spice build/extracted/core.merged.spice

# the lock detector compiled for the whole-circuit benches, which run it in ngspice's d_cosim
cosim: build/rtl/lock_det_cosim.vvp

build/rtl/lock_det_cosim.vvp: rtl/lock_det_cosim.sv rtl/lock_det.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/lock_det_cosim.sv rtl/lock_det.sv

# Both configurations run at once: the core's DRC, LVS and four short runs fill the gaps that the
# whole circuit's runs leave. Each prints its report when it ends, with its wall time.
signoff: extract cosim
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); $(SIGNOFF) run $$config -j $$(nproc) > build/$$name.signoff.log 2>&1; rc=$$?; \
	    cat build/$$name.signoff.log; echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; exit $$rc ) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

# the model against the transistors at the typical corner, with its yield
model: setup extract
	$(SIGNOFF) sim signoff/estal.toml model --corner tt --out build/model

# the lock detector's Icarus benches
rtl:
	bench/rtl/run.sh lock_det_tb failures
	bench/rtl/run.sh lock_det_reset_tb unknown_outputs

# the lock detector through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

gmid: setup
	$(PYTHON) estal/gmid.py

ladder:
	$(PYTHON) estal/ladder.py

# datasheet plots from the last signoff run
plots: setup
	$(PYTHON) -m estal.plots build/signoff/estal doc/plots

# the shortest bench of each block at the crossings of the ranges, outside CI; doc/crossed.md has the last results
crossed: setup extract
	$(SIGNOFF) sim bench/crossed.toml range loop cmfb core ladder pfd_cp slicer watchdog recovery --corner ss_cold_hv,ss_cold_lo,ss_hot_lo,ff_hot,ff_hot_hi,ff_cold_hi,tt_cold_hv,tt_hot_lv --samples 0 -j $$(nproc) --out build/crossed

blocks: setup
	$(SIGNOFF) sim bench/blocks/blocks.toml pfd_cp slicer watchdog --corner tt,ss_cold,ss_hot,ff_cold --out build/blocks

# each block's supply current at tt from an operating point, as the README gives it
supply: setup
	$(SIGNOFF) sim bench/blocks/blocks.toml supply --corner tt --out build/supply

clean:
	rm -rf build
