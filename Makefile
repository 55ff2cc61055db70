# ----------------------------------------------------------------------
# Makefile  netlists, logic, model, lock run and tests
# ----------------------------------------------------------------------

export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

CELLS   := ring ref_rx divider sa_flop retime clock_gate out_buf edge_count
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# configurations that read build/layout, signed off after make layout-parts
LAYOUT_CONFIGS := signoff/ring.toml
XSCHEM  := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschem/xschemrc
LOCKRUN := build/signoff/jiastride.sim.lock/spec/lock/typ
SWEEP_CORNER ?= typ
export SWEEP_CORNER
SWEEP   := build/gain_sweep/$(SWEEP_CORNER)
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/layout

.PHONY: all build netlists rtl model lock model-loop model-sweep model-plots crossings band-hop band-windows ref-pull powerup test logic layout layout-parts layout-space clean

all: lock

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
build: netlists rtl model

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

rtl: build/rtl/jiastride_ctrl

build/rtl/jiastride_ctrl: $(wildcard rtl/*.sv rtl/*.svh)
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -s jiastride_ctrl_cosim -o $@ $(filter %.sv,$^)

model: build/model/ring.osdi

build/model/ring.osdi: model/ring.va
	@mkdir -p build/model
	openvaf -o $@ $<

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
lock: build
	signoff sim signoff/jiastride.toml lock --corner typ
	python3 -m jiastride.plot_lock $(LOCKRUN) doc/lock_transient.png

model-loop: model
	@mkdir -p build/model/loop
	iverilog -g2012 -I rtl -s jiastride_loop_logic -o build/model/loop/loop_logic.vvp \
	  model/blocks.v rtl/jiastride_ctrl.sv rtl/jiastride_ctrl_cosim.sv
	cp build/model/ring.osdi model/params_typ.inc build/model/loop/
	cd build/model/loop && ngspice -b $(CURDIR)/model/loop.sp > loop.log
	@grep -E '^(lock_ok|lock_periods|lock_time_us|lock_error_pct) *=' build/model/loop/loop.log

# The sweep and the plots take the ring fitted at SWEEP_CORNER, typ unless
# it is set. The fit includes the kit's header, so it runs under signoff sim.
$(SWEEP)/fit.json: $(CELLS:%=build/xschem/%.spice) jiastride/model_bench.py jiastride/model_fit.py
	@mkdir -p $(SWEEP)
	python3 -m jiastride.gain_sweep config $(SWEEP)/sweep.toml
	signoff sim $(SWEEP)/sweep.toml ring_fit --corner $(SWEEP_CORNER) --out build/signoff/sweep-$(SWEEP_CORNER)
	@test -f $@

model-sweep: model rtl $(SWEEP)/fit.json
	python3 -m jiastride.gain_sweep sweep

model-plots: model rtl $(SWEEP)/fit.json
	python3 -m jiastride.plot_model

# Block benches at the crossings of the ranges, once and outside CI
crossings: netlists
	python3 -m jiastride.crossings

# Power-up of the analog core at fast, once and outside CI
POWERUP_RUN ?= cells
POWERUP     := build/powerup/$(POWERUP_RUN)
powerup: netlists
	rm -rf $(POWERUP)
	@mkdir -p $(POWERUP)
	cp benches/powerup.sp spice/jiastride_analog.spice spice/ring_wire.spice $(CELLS:%=build/xschem/%.spice) $(POWERUP)/
	python3 -c 'import sys; from jiastride.kit import kit_spiceinit; kit_spiceinit(sys.argv[1])' $(POWERUP)
	cd $(POWERUP) && /usr/bin/time -f 'wall_s = %e' -o wall.txt nice ngspice -b powerup.sp > powerup.log 2>&1
	@cat $(POWERUP)/wall.txt
	@grep -E '^(clk_tile_edges|clk_tile_edges_low|ring_edges|clk_tile_max|fails) +=' $(POWERUP)/powerup.log
	@awk '/^fails += / { fails = $$3 } END { exit !(fails != "" && fails + 0 == 0) }' $(POWERUP)/powerup.log

# Band hop 63/64 on the analog core, once and outside CI
band-hop: netlists
	python3 -m jiastride.band_hop --corners typ,slow,fast --jobs 2

# Band latch windows against their nodes, band 0 at slow and fast, outside CI
band-windows: netlists
	python3 -m jiastride.band_window --points slow,fast --jobs 2

# Ring periods against the reference phase, open loop, outside CI
ref-pull: netlists
	python3 -m jiastride.ref_pull --corners typ,slow --jobs 3

logic: rtl
	bash tests/logic/run_logic.sh
	bash tests/logic/run_reset.sh

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
# The ring's script draws every part as a trial cell of its own, the seven
# slices and the ring into build/layout. The parts' configuration has no
# spec row, so signoff runs drc and lvs only; the ring is signed off by
# signoff/ring.toml. The band bank's plates are measured on the GDS.
PARTS := ring_bank ring_bankslice ring_stage ring_stage0 ring_inv ring_clock \
         ring_fine19 ring_fine18p ring_window

layout:
	rm -rf $(LAYOUT)
	@mkdir -p $(LAYOUT)
	cd $(LAYOUT) && echo 'source ../../layout/ring.tcl; quit -noprompt' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1
	@for cell in $(PARTS) ring; do \
	  grep -q "^$$cell outline" $(LAYOUT)/magic.log && test -f $(LAYOUT)/$$cell.gds || \
	    { tail -20 $(LAYOUT)/magic.log; echo "$$cell not drawn"; exit 1; }; \
	done

layout-parts: layout
	signoff extract tests/cases/ring_parts.toml ring_bank
	signoff run tests/cases/ring_parts.toml --only drc,lvs -j 2
	$(PYTHON_EXE) layout/bank_check.py $(LAYOUT)/ring_bank.gds tests/cases/ring_bank.spice \
	  build/extracted/ring_bank.spice

# Space beside wide metal lines in the drawn ring, notches of one shape
# included, which the kit's KLayout deck does not report (M1.e, M1.f,
# Mn.e, Mn.f). It reads the GDS that make layout drew.
layout-space:
	$(PYTHON_EXE) layout/wide_space.py $(LAYOUT)/ring.gds --cell ring

doc/ring_layout.png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT)/ring.gds $@ --width 640

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
# The configurations sign off side by side, because the longest leaves
# cores idle in its last runs and its faults. Those that read no layout
# start at once, beside the Python tests and the layout's parts; the
# drawn ring's starts once its parts are clean, and the space beside its
# wide metal lines is checked beside it. Each log follows in turn,
# then signoff/pending and, last, a summary of each configuration's checks,
# failures and time-outs and of the parts that failed.
test: build
	@mkdir -p build/logs
	@status=0; runs=""; failed=""; \
	for config in $(filter-out $(LAYOUT_CONFIGS),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	python3 -m pytest -q tests || { status=1; failed="$$failed python-tests"; }; \
	if $(MAKE) layout-parts; then \
	  for config in $(LAYOUT_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	  done; \
	  $(MAKE) layout-space || { status=1; failed="$$failed layout-space"; }; \
	else \
	  status=1; failed="$$failed layout-parts"; \
	  echo "== layout parts failed, so $(LAYOUT_CONFIGS) did not run"; \
	fi; \
	for run in $$runs; do \
	  wait $${run%%:*} || { status=1; failed="$$failed $${run#*:}"; }; \
	  echo "== signoff run signoff/$${run#*:}.toml"; cat build/logs/$${run#*:}.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== summary: each configuration's checks, errors, failures and time-outs"; \
	for run in $$runs; do \
	  echo "-- signoff/$${run#*:}.toml"; \
	  grep -E '^(PASS|FAIL|OPEN|ERROR|N/A) |^ +(error|fail)|time-out|^SIGNOFF' \
	    build/logs/$${run#*:}.log | cut -c1-200 | head -40; \
	done; \
	if [ -n "$$failed" ]; then echo "== make test failed in:$$failed"; \
	else echo "== make test: every part passed or is open on signoff/pending"; fi; \
	exit $$status

clean:
	rm -rf build
