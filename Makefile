# ------------------------------------------------------------------------------------------
# Makefile  Hurdle: netlists, benches, plots and tests
# ------------------------------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

CELLS := pfd cp lpf bias vco ilfd slipdet div23 clkmux outbuf duty
BT := BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14
# Port order of each leaf, as the plan gives it; hurdle_core connects them by position.
PORTS_pfd := VDD VSS REF FB RST UP UPB DN DNB
PORTS_cp := VDD VSS UP UPB DN DNB FREEZE PRESET ICP0 ICP1 ICP2 IBIAS VREF VCTRL
PORTS_lpf := VCTRL VSS
PORTS_bias := VDD VSS EN IBIAS VREF
PORTS_vco := VDD VSS VCTRL $(BT) P0 P1 P2 FULL
PORTS_ilfd := VDD VSS VCTRL $(BT) INJ0 INJ1 INJ2 HALF
PORTS_slipdet := VDD VSS FULL HALF SLIP
PORTS_div23 := VDD VSS CKIN MODIN P CKOUT MODOUT
PORTS_clkmux := VDD VSS REF FULL HALF SELREF SELFULL SELHALF CLRREF RSTB OUT
PORTS_outbuf := VDD VSS IN OUT
PORTS_duty := VDD VSS CLK CK EN CH Q
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists lock lock-all-n pushing test pytest signoff pending review plots tuning jitter mux-plot divider-margin divider-plots logic duty duty-mismatch duty-wire model-logic reset-today times results wire2 margins crossings flow flow-plot override-entry clean

all: netlists

# Python packages that the benches, plots and tests import (requirements.txt).
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# The main job: the whole loop at one corner, its figures and docs/plots/lock_CORNER.png
CORNER ?= tt
lock: build/.deps netlists
	$(PYTHON) benches/loop.py --corner $(CORNER) --work build/loop/$(CORNER) --plot docs/plots/lock_$(CORNER).png

# The whole loop at the other divide ratios at tt, outside CI: one run folder each under
# build/lock_n, as many runs at a time as the cores allow with each run's own workers
# (spice.workers), then each run's figures. LOCK_NS="16" runs a part.
LOCK_NS ?= 16 18 20 22
lock-all-n: build/.deps netlists
	@mkdir -p build/lock_n
	@cores=$$(nproc); per=$$(( cores >= 8 ? 2 : 1 )); jobs=$$(( cores / per )); \
	echo "lock-all-n: $$cores cores, $$jobs runs at a time"; \
	printf '%s\n' $(LOCK_NS) | xargs -P $$jobs -I{} sh -c \
	  '$(PYTHON) benches/loop.py --corner tt --n {} --work build/lock_n/n{} > build/lock_n/n{}.log 2>&1'; \
	rc=0; for n in $(LOCK_NS); do \
	  echo "== loop at N = $$n, tt (build/lock_n/n$$n.log)"; \
	  grep -E "^[a-z_0-9]+ = " build/lock_n/n$$n.log | grep -v "^cpu_s_" || rc=1; \
	  grep -q "^runtime_s = " build/lock_n/n$$n.log || { echo "the run at N = $$n stopped: see its log"; rc=1; }; \
	done; exit $$rc

# The ring's supply pushing at the locked point of every N and the jitter that supply noise
# adds through the loop, outside CI: one run folder a corner under build/pushing, as many
# corners at a time as the cores allow. PUSHING_CORNERS=tt runs one.
PUSHING_CORNERS ?= tt ss_hot ff_cold
pushing: build/.deps netlists
	@mkdir -p build/pushing
	@cores=$$(nproc); per=$$(( cores >= 8 ? 2 : 1 )); jobs=$$(( cores / per )); \
	printf '%s\n' $(PUSHING_CORNERS) | xargs -P $$jobs -I{} sh -c \
	  '$(PYTHON) benches/pushing.py --corner {} --work build/pushing/{} > build/pushing/{}.log 2>&1'; \
	rc=0; for c in $(PUSHING_CORNERS); do \
	  echo "== pushing at $$c (build/pushing/$$c.log)"; \
	  grep -E "^[a-z_0-9]+ = " build/pushing/$$c.log || rc=1; \
	  grep -q "^runtime_s = " build/pushing/$$c.log || { echo "the run at $$c stopped: see its log"; rc=1; }; \
	done; exit $$rc

# CI's test command: measurement tests, then the sign-off, then the open items.
test: pytest
	@$(MAKE) --no-print-directory signoff; rc=$$?; $(MAKE) --no-print-directory times pending; exit $$rc

# Each bench's run time and CPU at each corner in the last signoff run (DR-10).
times:
	@echo "== bench run times and CPU (s) of the last signoff run =="
	@for f in build/signoff/hurdle/spec/*/*/command.log; do \
	  [ -f "$$f" ] || continue; b=$${f#build/signoff/hurdle/spec/}; \
	  echo "$${b%/command.log}: $$(grep -h '^runtime_s\|^bench_cpu_s' $$f | tr '\n' ' ' | grep . || echo 'no runtime_s printed (the bench stopped)')"; \
	done

# The results by row and corner and the README's table, from a signoff run's values:
# make results VALUES=build/signoff/hurdle/spec/values.csv RUN="the run's name, date and commit"
VALUES ?= build/signoff/hurdle/spec/values.csv
results:
	@[ -n "$(RUN)" ] || { echo "results: name the run with RUN=..."; exit 1; }
	$(PYTHON) benches/results_table.py $(VALUES) docs/results.md --run "$(RUN)" --readme README.md

pytest: build/.deps netlists
	$(PYTHON) -m pytest -q tests

# Every ngspice run and the flow hold one of this run's shared cores (hurdle.spice.shared_cores).
signoff: build/.deps netlists
	@cores=$$(mktemp -d /tmp/hurdle-cores.XXXXXX); \
	HURDLE_CORES=$$cores signoff run signoff/hurdle.toml; rc=$$?; rm -rf $$cores; exit $$rc

# Design-review runs at tt (Hurdle: review table): each prints its figures and its run time (DR-10).
REVIEW_RUNS := \
  "DR-1 divider free-running over f_vco/2|$(PYTHON) benches/unit/ilfd_free.py --corner tt" \
  "DR-2 band steps and reach|$(PYTHON) benches/unit/vco_tune.py --corner tt" \
  "DR-7 up and down currents across the window|$(PYTHON) -m hurdle.spice benches/unit/cp_static.sp --corner tt" \
  "DR-8 duty of each mux path through the buffer|$(PYTHON) -m hurdle.spice benches/unit/clkmux_steady.sp --corner tt" \
  "DR-9 SLIP in lock and outside the window|$(PYTHON) benches/review_dr9.py --corner tt --code 3" \
  "DR-9 SLIP steady at 16 phases of HALF at 4, 6 and 12 GHz|$(PYTHON) -m hurdle.spice benches/unit/slipdet_lock.sp --corner tt" \
  "DR-17 a dead input cleared by RSTB|$(PYTHON) -m hurdle.spice benches/unit/clkmux_deadclock.sp --corner tt"

review: build/.deps netlists
	@for r in $(REVIEW_RUNS); do \
	  echo "== $${r%%|*}: $${r#*|}"; t0=$$(date +%s); \
	  bash -c "$${r#*|}" || exit 1; \
	  echo "run_time_s = $$(( $$(date +%s) - t0 ))"; \
	done

# Tuning curves of every band at each corner (docs/plots/tuning_CORNER.png), from the vco bench
tuning: build/.deps netlists
	@mkdir -p build
	@set -o pipefail; for c in tt ss_hot ff_cold; do \
	  $(PYTHON) benches/vco.py --corner $$c | tee build/vco_$$c.log || exit 1; \
	  $(PYTHON) benches/plot_tuning.py build/run/vco_$$c/tuning.csv docs/plots/tuning_$$c.png || exit 1; \
	done

# Phase noise by source at ss_hot, N = 24 (docs/plots/phase_noise_ss_hot.png), and the jitter at every N
jitter: build/.deps netlists
	$(PYTHON) -m model.jitter --corner ss_hot --jobs 2 --plot docs/plots/phase_noise_ss_hot.png

# A reset while the core runs on FULL with today's logic, every control 0.2 ns after RSTB
# falls, outside CI (about 2.5 CPU minutes at tt): make reset-today CORNER=tt
reset-today: build/.deps netlists
	@mkdir -p build
	set -o pipefail; $(PYTHON) benches/mux_reset.py --corner $(CORNER) --today | tee build/reset_today_$(CORNER).log

# The mux switch plot at tt (docs/plots/mux_switch_tt.png) from the mux bench
mux-plot: build/.deps netlists
	$(PYTHON) benches/mux.py --corner tt --plot docs/plots/mux_switch_tt.png

# The divider bench with the window's wider offsets at each corner, and its locking-range plots
DIVIDER_CORNERS := tt ss_hot ff_cold
divider-margin: build/.deps netlists
	@mkdir -p build
	@set -o pipefail; for c in $(DIVIDER_CORNERS); do \
	  $(PYTHON) benches/divider.py --corner $$c --offsets 5,7.5,10,15 | tee build/divider_margin_$$c.log || exit 1; \
	  $(PYTHON) benches/divider_plot.py build/divider_margin_$$c.log docs/plots/divider_range_$$c.png --corner $$c || exit 1; \
	done

# The divider's locking-range plots from the last signoff run's logs
divider-plots: build/.deps
	@for c in $(DIVIDER_CORNERS); do \
	  $(PYTHON) benches/divider_plot.py build/signoff/hurdle/spec/divider/$$c/command.log docs/plots/divider_range_$$c.png --corner $$c || exit 1; \
	done

# The logic bench alone: the control logic's cocotb cases under Icarus
logic: build/.deps
	$(PYTHON) benches/logic.py

# The duty-cycle sensor's bench at one corner: make duty CORNER=ss_hot
duty: build/.deps netlists
	$(PYTHON) benches/duty.py --corner $(CORNER)

# The duty-cycle sensor under 16 seeded threshold draws, readings at 45 and 55 %, outside CI
# (about 90 CPU minutes at tt), one ngspice run a core present: make duty-mismatch CORNER=tt.
# PART=input (or divider, comparator, chopper, latch) keeps the draws on one part's devices.
JOBS ?= $(shell nproc)
PART ?=
duty-mismatch: build/.deps netlists
	@mkdir -p build
	set -o pipefail; $(PYTHON) benches/duty_mm.py --corner $(CORNER) --jobs $(JOBS) \
	  $(if $(PART),--part $(PART)) | tee build/duty_mm_$(CORNER)$(if $(PART),_$(PART)).log

# The sensor at wire = 2 with each group of its wire capacitors back at wire = 1 in turn,
# outside CI (about 40 CPU minutes at ss_hot): make duty-wire CORNER=ss_hot
duty-wire: build/.deps netlists
	@mkdir -p build
	set -o pipefail; $(PYTHON) benches/duty_wire.py --corner $(CORNER) --jobs $(JOBS) | tee build/duty_wire_$(CORNER).log

# The model with logic at one corner's parameters: make model-logic PARAMS=FILE (a Params JSON)
model-logic: build/.deps
	$(PYTHON) benches/model_logic.py --params $(PARAMS)

# Losses every 5 ns over the first 60 ns of the acquisition on the slowest override taken, at
# N = 16 and 24, outside CI: make override-entry PARAMS=FILE (a Params JSON, about 20 s of CPU)
override-entry: build/.deps
	$(PYTHON) benches/model_logic.py --params $(PARAMS) --groups lost_after_override_entry \
	  --out build/run/override_entry_$(basename $(notdir $(PARAMS)))

# Every row at wire = 2, outside CI: each bench at each corner it runs, all side by side
# (about 6 core-hours, near an hour of wall time on eight cores). Each run's figures and judged
# rows go to build/wire2/RUN.log. WIRE2_RUNS="duty:tt ..." runs a part.
WIRE2_CORNERS := tt ss_hot ff_cold
WIRE2_RUNS ?= $(foreach c,$(WIRE2_CORNERS),loop:$(c) divider:$(c) duty:$(c) vco:$(c) mux:$(c) model:$(c)) divider_mm:tt
wire2: build/.deps netlists
	@mkdir -p build/wire2
	@for r in $(WIRE2_RUNS); do \
	  b=$${r%%:*}; c=$${r#*:}; \
	  signoff sim signoff/hurdle.toml $$b --corner $$c --at wire=2 --out build/wire2/$${b}_$$c \
	    > build/wire2/$${b}_$$c.log 2>&1 & \
	done; wait; rc=0; for r in $(WIRE2_RUNS); do \
	  b=$${r%%:*}; c=$${r#*:}; echo "== $$b at wire = 2, $$c"; \
	  grep -E "^row " build/wire2/$${b}_$$c.log || { echo "no judged row: see build/wire2/$${b}_$$c.log"; rc=1; }; \
	done; exit $$rc

# Each leaf block's shortest bench at the four corner crossings, outside CI (about 75 CPU
# minutes and 45 minutes of wall time, two ngspice at a time)
crossings: build/.deps netlists
	@mkdir -p build
	set -o pipefail; $(PYTHON) benches/crossings.py --window --work build/crossings | tee build/crossings.log

# Margins at both wire loads (docs/margins.md) from the last signoff run, the wire2 runs that
# this build folder holds (labelled WIRE2_LABEL) and, with CARRY=docs/margins.md=LABEL, the
# figures of an earlier run carried from the table as it stands
WIRE2_LABEL ?= W
margins: build/.deps
	$(PYTHON) benches/margin_table.py docs/margins.md \
	  --values build/signoff/hurdle/spec/values.csv=S="$(SIGNOFF_RUN)" \
	  $(foreach f,$(wildcard build/wire2/*/spec/values.csv),--values $(f)=$(WIRE2_LABEL)="$(WIRE2_RUN)") \
	  $(if $(CARRY),--carry $(CARRY))

# The control logic through the stock asap7 flow into build/flow, two cores (about 12 minutes)
flow:
	$(PYTHON) benches/flow.py

# The routed logic's picture (docs/plots/logic_layout.png) from the last run of make flow
flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py

plots: tuning jitter mux-plot divider-plots

pending:
	@echo "== signoff/pending: open items, one a line =="
	@cat signoff/pending

# Leaf cells: xschem schematics netlisted as subcircuits (top_is_subckt keeps .subckt lines).
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../build/netlist -N $*.spice $*.sch >/dev/null
	@grep -qx '\.subckt $* $(PORTS_$*)' $@ || { echo "netlist of $*: .subckt line is not '.subckt $* $(PORTS_$*)'"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

clean:
	rm -rf build
