# melrect: make layout | tables | sim | test | plots
# PYTHON is the interpreter with numpy, matplotlib, spicelib and gdstk: build/venv, made here from
# requirements.txt by the first target that needs it (design review R6: a fresh clone's
# `make sim` and `make test` work without a step before them). It needs Debian's python3-venv.
# A PYTHON given on the command line or inherited (a planted fault's `make layout`, run by signoff
# in a copy of the project under `make test`) is used as it is, and no venv is made for it.
VENV_STAMP := build/venv/.installed
ifeq ($(origin PYTHON),undefined)
PYTHON := $(abspath build/venv/bin/python3)
NEED_VENV := $(VENV_STAMP)
endif
export PYTHON
SIGNOFF ?= signoff
CFG := signoff/melrect.toml
CHAIN_CFG := signoff/melrect_chain.toml
CORE_CFG := signoff/rect_core.toml
export PATH := $(abspath $(dir $(PYTHON))):$(PATH)

.PHONY: venv layout tables sim chain test pytest signoff plots match-table datasheet clean model-fit charge-up

# The venv, from requirements.txt (remade when that file changes).
$(VENV_STAMP): requirements.txt
	[ -x build/venv/bin/python3 ] || /usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@
venv: $(NEED_VENV)

# rect_core's layout, drawn by the project's gdstk script (never committed).
layout: build/gds/rect_core.gds
build/gds/rect_core.gds: layout/rect_core.py $(NEED_VENV)
	$(PYTHON) layout/rect_core.py --out $@

# gm/ID, current-density, fT and Vth tables of the devices used (generated into build/gmid).
tables: $(NEED_VENV)
	$(PYTHON) python/melrect/gmid.py --out build/gmid

# The main job: the RF benches at tt, side by side (one ngspice each), then the results table,
# printed also when a row is missed (make then exits 1). Each bench has its own out folder,
# build/sim/BENCH-tt. The chain (cold start to PG and the MCU's bursts, 25 to 35 min a corner) is
# `make chain`, and the sleep and clamp benches (held starts, 20 to 40 min a corner) run in the
# sign-off: with the chain `make sim` took 34 min against its 20 (review R5).
SIM_BENCHES := pce sensitivity core_hot clamp_step pg_delay
define side_by_side
	@set -e; pids=""; for b in $(1); do \
	  echo "== signoff sim $(2) $$b --corner tt --out build/sim/$$b-tt (log build/sim/$$b-tt.log)"; \
	  mkdir -p build/sim; \
	  $(SIGNOFF) sim $(2) $$b --corner tt --out build/sim/$$b-tt > build/sim/$$b-tt.log 2>&1 & pids="$$pids $$!"; \
	done; st=0; for p in $$pids; do wait $$p || st=1; done; \
	for b in $(1); do echo "== $$b"; tail -n 5 build/sim/$$b-tt.log; done; \
	$(PYTHON) python/melrect/results.py $(addprefix build/sim/,$(addsuffix -tt,$(1))) || st=1; \
	[ $$st = 0 ] || echo "make: a bench missed a row or failed (its log above); the table is printed all the same"; \
	exit $$st
endef
sim: layout
	$(call side_by_side,$(SIM_BENCHES),$(CFG))

# The chain bench at tt alone (its raw file feeds `make plots`).
chain: layout
	$(call side_by_side,chain,$(CHAIN_CFG))

pytest: $(NEED_VENV)
	$(PYTHON) -m pytest -q tests

# The three sign-off configurations: melrect (every row of the specification and the own rows),
# melrect_chain (the chain bench's own rows) and rect_core (its DRC, LVS, extraction and its own
# row). Only SIGNOFF PASS is signed off. They run side by side (review R5): the chain, the
# longest single run, starts at once instead of after the model bench's 30 runs, and rect_core's
# three corners fill cores that melrect's long benches leave idle. The chain's and rect_core's
# outputs go to their logs, printed once all three have ended.
signoff: layout
	@mkdir -p build; st=0; \
	echo "== $(SIGNOFF) run $(CHAIN_CFG) (beside the next two; log build/signoff-melrect_chain.log)"; \
	$(SIGNOFF) run $(CHAIN_CFG) > build/signoff-melrect_chain.log 2>&1 & chain=$$!; \
	echo "== $(SIGNOFF) run $(CORE_CFG) (beside the next; log build/signoff-rect_core.log)"; \
	$(SIGNOFF) run $(CORE_CFG) > build/signoff-rect_core.log 2>&1 & core=$$!; \
	echo "== $(SIGNOFF) run $(CFG)"; \
	$(SIGNOFF) run $(CFG) || st=1; \
	wait $$core || st=1; \
	wait $$chain || st=1; \
	echo "== $(SIGNOFF) run $(CORE_CFG): its output"; cat build/signoff-rect_core.log; \
	echo "== $(SIGNOFF) run $(CHAIN_CFG): its output"; cat build/signoff-melrect_chain.log; \
	exit $$st

test: pytest signoff

# The board match's tuning sweep (design review F8), generated into docs/match_sweep.md.
match-table: $(NEED_VENV)
	$(PYTHON) python/melrect/match_sweep.py --jobs 4 > docs/match_sweep.md

# The datasheet's plots (docs/plots/*.png), from runs of the benches at tt.
# chain_tt.png needs a run of the chain bench first (make chain). The layout plot needs KLayout's
# Python module ($(PYTHON_EXE)).
PYTHON_EXE ?= python3
plots: layout
	$(PYTHON) python/melrect/gmid.py --out build/gmid --plot docs/plots/gmid_lvt.png
	$(PYTHON) python/melrect/plots.py chain build/sim/chain-tt/spec/chain/tt/chain.raw \
	  docs/plots/chain_tt.png --title 'chain bench, -5 dBm cold start, 500 pF store, MCU after PG; tt'
	$(PYTHON_EXE) layout/plot_layout.py build/gds/rect_core.gds docs/plots/rect_core_layout.png

# The Verilog-A model's parameters (model/melrect_CORNER.inc), from its own transistor runs at each
# corner: tb/model_fit.sp (the harvest, rect_core behind the match, VSTORE forced at six powers)
# and tb/model_fit_dc.sp (clamp, reference, detector on ideal VSTORE ramps), each
# `signoff sim ... --corner C --out build/sim/BENCH-C`, FIT_JOBS of them at a time (one ngspice
# each), then python/melrect/fit_model.py. About 9 core-minutes a corner at tt (docs/model.md).
MODEL_CORNERS := tt ss_cold ff_hot
FIT_JOBS ?= 2
model-fit: layout
	@mkdir -p build/sim; set -e; \
	for c in $(MODEL_CORNERS); do for b in model_fit model_fit_dc; do echo "$$b $$c"; done; done | \
	  xargs -P $(FIT_JOBS) -L 1 sh -c 'echo "== signoff sim $(CFG) $$0 --corner $$1 --out build/sim/$$0-$$1"; \
	    $(SIGNOFF) sim $(CFG) $$0 --corner $$1 --out build/sim/$$0-$$1 > build/sim/$$0-$$1.log 2>&1 \
	    || { echo "$$0 at $$1 failed: build/sim/$$0-$$1.log"; exit 255; }'
	for c in $(MODEL_CORNERS); do \
	  $(PYTHON) python/melrect/fit_model.py --corner $$c --harvest build/sim/model_fit-$$c/spec/model_fit/$$c \
	    --dc build/sim/model_fit_dc-$$c/spec/model_fit_dc/$$c --out model || exit 1; done

# The model's charge-up of 10 nF to PG at -10, -5 and 0 dBm at each corner (model alone, seconds).
charge-up: $(NEED_VENV)
	for c in $(MODEL_CORNERS); do echo "== $$c"; \
	  $(PYTHON) python/melrect/charge_up.py --corner $$c --out build/charge_up/$$c || exit 1; done

# The datasheet (docs/datasheet.md and docs/plots/ds_*.png), from one sign-off run's folder:
# by default this tree's last `make signoff` (build/signoff/melrect); RUN, COMMIT and RUN_CMD name
# another run, e.g. a CI run's folder, the commit it ran on and how it was run.
RUN ?= build/signoff/melrect
COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_CMD ?= signoff run $(CFG)
datasheet: $(NEED_VENV)
	$(PYTHON) python/melrect/datasheet.py --run $(RUN) --commit "$(COMMIT)" --command "$(RUN_CMD)"

clean:
	rm -rf build/signoff build/gmid build/gds build/sim
