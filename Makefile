# melrect: make tables | sim | test | plots
# PYTHON is the interpreter with numpy, scipy, matplotlib and spicelib (.ci/run makes build/venv).
PYTHON ?= $(if $(wildcard build/venv/bin/python3),build/venv/bin/python3,python3)
SIGNOFF ?= signoff
CFG := signoff/melrect.toml
export PATH := $(abspath $(dir $(PYTHON))):$(PATH)

.PHONY: tables sim test pytest signoff plots match-table clean

# gm/ID, current-density, fT and Vth tables of the devices used (generated into build/gmid).
tables:
	$(PYTHON) python/melrect/gmid.py --out build/gmid

# The main job: the chain and the RF benches at tt, then the results table.
SIM_BENCHES := chain pce sensitivity clamp
sim:
	@set -e; for b in $(SIM_BENCHES); do \
	  echo "== signoff sim $(CFG) $$b --corner tt"; \
	  $(SIGNOFF) sim $(CFG) $$b --corner tt; done
	$(PYTHON) python/melrect/results.py $(addprefix build/signoff/melrect.sim.,$(SIM_BENCHES))

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CFG)

test: pytest signoff

# The board match's tuning sweep (design review F8), generated into docs/match_sweep.md.
match-table:
	$(PYTHON) python/melrect/match_sweep.py --jobs 4 > docs/match_sweep.md

# The datasheet's plots (docs/plots/*.png), from runs of the benches at tt.
# chain_tt.png needs a run of the chain bench first (signoff sim ... chain --corner tt, or make sim).
plots:
	$(PYTHON) python/melrect/gmid.py --out build/gmid --plot docs/plots/gmid_lvt.png
	$(PYTHON) python/melrect/plots.py chain build/signoff/melrect.sim.chain/spec/chain/tt/chain.raw \
	  docs/plots/chain_tt.png --title 'chain bench, -5 dBm cold start, 500 pF store, MCU after PG; tt'

clean:
	rm -rf build/signoff build/gmid
