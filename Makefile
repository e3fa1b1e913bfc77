# ---------------------------------------------------------------
# Makefile  set-up, main bench, tests and sign-off for rousha
# ---------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/rousha.toml
CORNERS := tt,ss_3v0_m40,ss_3v0_85,ff_3v6_85
STAMP   := build/.requirements

.PHONY: setup sine test signoff pending clean

# ---------------------------------------------------------------- set-up
setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

# ---------------------------------------------------------------- main job
sine: setup
	signoff sim $(CONFIG) sine --corner tt

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
