# 4.0 GHz sampling-clock PLL on IHP SG13G2.
#   make loop      the whole loop on transistors at tt, pfd, cp_prop and cp_int extracted as CI's loop bench has
#                  them (make pex), the rest schematic; its plot in build/plots/lock_tt.png
#   make plots     the committed plots (docs/plots) from one finished sign-off run: make plots RUN=DIR
#   make test      what CI runs: pytest, then signoff on every configuration, then the pending list
#   make logic     the logic bench (pll_ctrl in Icarus around the model, and its reset test)
#   make flow      the logic through the kit's stock OpenROAD flow (routing violations, slack at slow and fast)
#   make release   signoff run --release on each configuration (the release bars)
#   make layout    the drawn blocks pfd, cp_prop and cp_int from the layout script (build/gds/CELL.gds)
PYTHON ?= python3
# one thread a process: the model's small matrix work is 500x slower with OpenBLAS threads on a loaded machine
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
export MKL_NUM_THREADS = 1
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# signoff's -j counts benches; each bench runs up to two ngspice runs (one thread each) at a time. Two benches on
# every machine, as on CI's two cores: on 8 cores four benches side by side (up to 8 runs) read each run's CPU
# 5-19 % above the same run alone (the model bench at tt 12.6 against 10.6 CPU-minutes), and CI's budget is CPU
JOBS ?= 2
SIGNOFF = signoff

.PHONY: test pytest signoff release flow loop-logic loop-logic-all tables layout pex loop loop-drift loop-behavioural logic noise bench-% clean plots

test:
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory layout pex || status=1; \
	for c in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$c || status=1; done; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout pex
	@for c in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$c || exit 1; done

# the release bars on each configuration (`signoff run --release`: nothing may be open); each run's log in
# build/release/NAME.log and its last line printed; then the project's own rule: no release while a row of
# signoff/pending stands (signoff judges only its own keys); docs/runs.md records the verdicts, failures too
release: layout pex
	@mkdir -p build/release; status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  $(SIGNOFF) run --release -j $(JOBS) $$c > build/release/$$n.log 2>&1 || status=1; \
	  echo "$$c: $$(tail -n 1 build/release/$$n.log)"; done; \
	rows=$$(grep -cv '^#' signoff/pending || true); \
	if [ "$$rows" -gt 0 ]; then echo "release: $$rows rows stand in signoff/pending; no release is cut while one does"; status=1; fi; \
	exit $$status

# the drawn blocks: GDS built from the layout script, never committed (signoff reads build/gds/CELL.gds)
layout:
	$(PYTHON) layout/draw.py --out build/gds

# the drawn blocks' extracted netlists for the loop's benches (signoff/pll.toml): Magic's extraction by signoff
# (which refuses a layout that does not match its schematic), parallel fingers merged by layout/pex_merge.py
DRAWN := pfd cp_prop cp_int
pex: layout
	rm -rf build/extracted build/pex
	signoff extract signoff/drawn.toml $(DRAWN) --to build/extracted
	$(PYTHON) layout/pex_merge.py build/extracted build/pex $(DRAWN)

# gm/ID and inverter delay tables from the kit at tt (generated CSVs in docs/tables/)
tables:
	$(PYTHON) tools/tables.py

# development aid: the loop with behavioural blocks; never feeds a signoff row
loop-behavioural:
	$(PYTHON) benches/loop.py --standins all

# the main job: the whole transistor loop at the typical corner, with the drawn blocks (pfd, cp_prop, cp_int)
# read from make pex's extracted netlists as signoff/pll.toml gives them to CI's loop bench, the other cells from
# circuits/ (the schematic); it prints which netlist each drawn block came from, and draws build/plots/lock_tt.png
loop: pex
	PLL_PEX=build/pex CORNER=$(CORNER) $(PYTHON) benches/loop.py --plot

# the committed plots from one finished sign-off run (DIR: the output folder of `signoff run signoff/pll.toml`,
# as CI leaves it): docs/plots/lock_CORNER.png from the run's lock.csv files, phase_noise_tt.png from the model
# bench on the run's netlist, vco_tuning.png as make vco-plot, and docs/plots/captions.md naming the run; it stops
# with a message when the folder lacks a file, or when a replot's figures differ from the run's.  About 20
# CPU-minutes: make plots RUN=build/signoff/pll [RUN_NAME="CI of abc1234"]
RUN ?= build/signoff/pll
plots:
	$(PYTHON) tools/plots.py --run $(RUN) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# open-loop drift of the whole transistor deck over 1 us from the loop's start, slow nodes written and ranked
# (a development run whose results are recorded in docs/runs.md): make loop-drift CORNER=ss_hot
loop-drift:
	$(PYTHON) benches/loop.py --corner $(CORNER) --drift

# the logic through the kit's stock OpenROAD flow (build/flow); prints the flow bench's figures
flow:
	$(PYTHON) benches/flow.py

# the loop run by its logic (pll_ctrl in d_cosim, forced acquire, DR-3), drawn blocks extracted: it runs until
# the lock pin rises and 32 reference cycles more, within a budget of 600 reference cycles from the logic's reset
# (a count; a run whose pin never rises stops there with its last error and state); one thread.  Outside CI; the
# three corners side by side (make loop-logic-all: one extraction, then tt, ss_hot and ff_cold at once, a thread
# each, logs in build/run/loop_logic_CORNER.log) and their figures are in docs/runs.md: make loop-logic CORNER=tt.
# Both extract only when build/pex is missing, so that runs side by side never rebuild it under each other.
LOOP_LOGIC_CYCLES ?= 600
LOOP_LOGIC = $(PYTHON) benches/loop_logic.py --pex build/pex --cycles $(LOOP_LOGIC_CYCLES)
loop-logic:
	@test -f build/pex/pfd.spice -a -f build/pex/cp_prop.spice -a -f build/pex/cp_int.spice || $(MAKE) pex
	$(LOOP_LOGIC) --corner $(CORNER) --out build/run/$(CORNER)/loop_logic

loop-logic-all:
	@test -f build/pex/pfd.spice -a -f build/pex/cp_prop.spice -a -f build/pex/cp_int.spice || $(MAKE) pex
	@mkdir -p build/run; status=0; \
	for c in tt ss_hot ff_cold; do \
	  ( $(LOOP_LOGIC) --corner $$c --out build/run/$$c/loop_logic > build/run/loop_logic_$$c.log 2>&1; \
	    echo $$? > build/run/loop_logic_$$c.rc ) & done; wait; \
	for c in tt ss_hot ff_cold; do echo "== $$c (exit $$(cat build/run/loop_logic_$$c.rc))"; \
	  tail -n 16 build/run/loop_logic_$$c.log; [ "$$(cat build/run/loop_logic_$$c.rc)" = 0 ] || status=1; done; \
	exit $$status

# the logic bench: pll_ctrl's cocotb cases around the model and the Icarus reset test (build/run/logic)
logic:
	$(PYTHON) benches/logic.py

# the loop's noise sources at one corner, each through the plan's loop (estimates): make noise CORNER=ss_hot
noise:
	$(PYTHON) benches/noise.py --corner $(CORNER)

# one signoff bench at one corner while designing: make bench-vco CORNER=ss_hot
bench-%:
	signoff sim signoff/pll.toml $* --corner $(CORNER)

# oscillator sweeps outside CI (their results are recorded in docs/runs.md): settling from the start (DR-13),
# after a band switch (DR-14), the two short model-bench measurements, drift (DR-7), and the tuning plot at tt
# (build/plots; the committed copy comes from make plots)
.PHONY: vco-settle vco-switch vco-short vco-drift vco-plot
vco-settle:
	$(PYTHON) benches/vco_settle.py --case start --corner $(CORNER)
vco-switch:
	$(PYTHON) benches/vco_settle.py --case switch --corner $(CORNER)
vco-short:
	$(PYTHON) benches/vco_settle.py --case short --corner $(CORNER)
vco-drift:
	$(PYTHON) benches/vco.py --drift --corner $(CORNER)
vco-plot:
	mkdir -p build/plots
	$(PYTHON) benches/vco.py --corner tt --plot build/plots/vco_tuning.png

# each block's shortest bench once at the crossings (pllbench.spice.CROSSINGS; outside CI, about 5 CPU-hours), the
# drawn blocks from make pex, then docs/crossings.md from build/crossings/results.json: a subset is rerun and
# merged with make crossings BENCHES="ckout" CROSSINGS="ss_cold"
.PHONY: crossings
crossings: pex
	@status=0; $(PYTHON) tools/crossings.py $(if $(BENCHES),--benches "$(BENCHES)") \
	  $(if $(CROSSINGS),--crossings "$(CROSSINGS)") || status=1; \
	$(PYTHON) tools/crossings.py --table || status=1; exit $$status

clean:
	rm -rf build

# README.md, docs/datasheet.md and docs/runs.md's CI part from the record of the cited run (docs/run/) and the
# templates of docs/src; a new run is recorded first: python3 tools/docs.py record RUN_DIR --name .. --ci-time ..
.PHONY: docs
docs:
	$(PYTHON) tools/docs.py render
