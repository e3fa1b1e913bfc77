# ---------------------------------------------------------------
# Makefile  set-up, main bench, tests and sign-off for rousha
# ---------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/rousha.toml
CORNERS := tt,ss_3v0_m40,ss_3v0_85,ff_3v6_85
STAMP   := build/.requirements

.PHONY: setup sine test signoff crossings duty handover model-sweep datasheet pending clean

# ---------------------------------------------------------------- set-up
setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

# ---------------------------------------------------------------- main job
sine: setup extract
	signoff sim $(CONFIG) sine --corner tt

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup
	signoff run $(CONFIG)

# Outside CI: each block's shortest bench at the crossings of the ranges
crossings: setup
	$(PYTHON) sweeps/crossings.py

# Outside CI: sine, settle and clock benches at 46 % and 56 % clock high time
duty: setup
	$(PYTHON) sweeps/duty.py --jobs 6

# Outside CI: the kept charge with p1d's edges slowed to 1 ns
handover: setup
	$(PYTHON) sweeps/handover.py --jobs 2

# ---------------------------------------------------------------- model and datasheet
# Both read the folders of the last `make signoff` (or CI) run. The sweep
# runs the model at the tt parameters that the model bench characterised,
# up to Nyquist, and records its table in doc/model_enob.csv.
model-sweep: setup
	$(PYTHON) model/sweep.py --corner tt

datasheet: model-sweep layout-png
	$(PYTHON) doc/plots.py

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- layout
PYTHON_EXE ?= /opt/eda/bin/python3
GDS        := build/gds/sha_core.gds

.PHONY: layout layout-png extract

layout:
	$(PYTHON_EXE) layout/sha_core.py

# Magic's netlist carries one device per finger. The whole-circuit benches
# simulate the same netlist with each transistor's parallel fingers as one
# instance. core.toml keeps Magic's own, so that the extraction comes from it.
extract: layout setup
	signoff extract signoff/core.toml sha_core
	$(PYTHON) layout/merge_fingers.py build/extracted/sha_core.spice build/extracted/sha_core.merged.spice

layout-png: layout
	klayout -zz -rd gds=$(GDS) -rd png=doc/sha_core.png -r layout/sha_core_png.py
