# nipslew column buffer

# every target runs the Python of a virtual environment under build/, made
# from the system python3, because a distribution's python3 refuses a
# system-wide pip install; the post scripts of the sign-off runs call
# python3, so the environment goes first on PATH
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# a Python with the klayout module (requirements.txt installs it into PYTHON)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup run test pytest signoff pending gds klayout-check crossings sweeps schematic plots clean

all: run

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v verilator >/dev/null || { echo "verilator is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "the sky130A PDK is missing under PDK_ROOT"; exit 1; }
	@python3 -c "import ensurepip, venv" 2>/dev/null || { apt-get update -qq && apt-get install -y -qq python3-venv; }
	@mkdir -p build
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# main job: the settle bench at the typical corner
run: setup gds
	signoff sim signoff/nipslew.toml settle --corner tt

test: pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -q tests

# each drawn cell has its own script; the slice's top places the others
CELLS := nipslew gamma_string decoder_p decoder_n polarity_switch nipslew_pair
gds: setup $(CELLS:%=build/gds/%.gds)

klayout-check:
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "no klayout module in $(LAYOUT_PYTHON): set LAYOUT_PYTHON or run make setup"; exit 1; }
	@mkdir -p build/gds

build/gds/%.gds: layout/%.py layout/kit.py | klayout-check
	$(LAYOUT_PYTHON) layout/$*.py

build/gds/decoder_p.gds build/gds/decoder_n.gds &: layout/decoder.py layout/kit.py | klayout-check
	$(LAYOUT_PYTHON) layout/decoder.py

build/gds/nipslew_pair.gds: layout/nipslew_pair.py layout/kit.py $(filter-out build/gds/nipslew_pair.gds,$(CELLS:%=build/gds/%.gds)) | klayout-check
	$(LAYOUT_PYTHON) layout/nipslew_pair.py

# the configurations run three at a time, the longest first, so that one's
# layout checks and extraction overlap another's simulations; each run's
# output is printed whole when it ends (make -O), and any failure fails
# the target after all have run
FIRST := slice nipslew slice_cells decoder
RUNS := $(FIRST) $(filter-out $(FIRST),$(CONFIGS:signoff/%.toml=%))
SIGNOFF_JOBS ?= 3

signoff: setup gds
	@$(MAKE) --no-print-directory -k -O -j $(SIGNOFF_JOBS) $(RUNS:%=signoff-run-%)

signoff-run-%:
	@echo "signoff run signoff/$*.toml"; start=$$(date +%s); \
	signoff run signoff/$*.toml; status=$$?; \
	echo "signoff run signoff/$*.toml took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# once-only runs outside the locked corners, the buffer's and the slice's
# (hiz high over mismatch samples); results go into the design notes; both
# run, and either failing fails the target
crossings: setup gds
	@status=0; signoff run crossings/crossings.toml || status=1; \
	signoff run crossings/slice_crossings.toml || status=1; exit $$status

# once-only runs of the slice too long for CI: every code at the pins and
# the twelve-line function run at every corner; results go into the notes
sweeps: setup gds
	signoff run sweeps/slice_sweeps.toml

# the schematic with its estimated wire loads at the locked corners, for the
# README's schematic column: nipslew.toml without its layout and fault
schematic: setup
	@mkdir -p build
	sed -e '/^layout = /d' -e '/^parasitics = /d' -e 's#"ip/{cell}.spice"#"ip/{cell}_wires.spice"#' \
	    -e '/^\[\[fault\]\]/,$$d' signoff/nipslew.toml > build/schematic.toml
	signoff run build/schematic.toml

# datasheet plots from the last runs of signoff/nipslew.toml and signoff/boost.toml
plots:
	$(PYTHON) doc/plots/settling.py
	$(PYTHON) doc/plots/loop.py
	$(PYTHON) doc/plots/offset.py
	$(PYTHON) doc/plots/rest_current.py
	$(PYTHON) doc/plots/psrr.py
	$(PYTHON) doc/plots/slew.py

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
