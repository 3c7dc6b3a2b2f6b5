# Keesh build and checks

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/keesh.toml
JOBS ?= $(shell nproc)

.PHONY: all setup test unit-test loop segment signoff plot loop-acquire loop-400 carry-sweep figures \
	power-shares line-long finereg-long clean

all: logic-so bench-so

include mk/logic.mk
include mk/bench.mk
include mk/model.mk

# install the Python packages the scripts import
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# the project's own tests
test: setup logic-so unit-test logic-test

unit-test: setup
	$(PYTHON) -m unittest discover -s tests -v

# the two-run loop at the typical corner, 800 MHz
loop: setup logic-so model
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at fref=8e8 -j 1

segment: setup
	signoff sim $(SIGNOFF_CONFIG) segment --corner tt --at temp=27 -j 1

# whole-core acquisition at tt, 800 MHz, to twelve held updates (about an hour of CPU)
loop-acquire: setup logic-so model
	signoff sim $(SIGNOFF_CONFIG) acquire --corner tt --at fref=8e8 -j 1 --out build/acquire

# each block's share of the whole core's power at tt, 800 MHz (about half an hour of CPU)
power-shares: setup logic-so model
	signoff sim $(SIGNOFF_CONFIG) shares --corner tt --at fref=8e8 -j 1 --out build/power-shares

# the loop bench at 400 MHz at each corner, with its whole-core runs, outside CI
loop-400: setup logic-so model
	signoff sim $(SIGNOFF_CONFIG) loop_long --corner tt,ss,ff --at fref=4e8 -j $(JOBS) \
		--out build/loop-400

# every carry at 400 and 556 MHz at each corner, outside CI
carry-sweep: setup
	signoff sim $(SIGNOFF_CONFIG) carry_long --corner tt,ss,ff --at fref=4e8,5.56e8 -j $(JOBS) \
		--out build/carry-sweep

# the line bench through its sweeps and duty steps at tt, outside CI
line-long: setup bench-so
	signoff sim $(SIGNOFF_CONFIG) line_long --corner tt -j 1 \
		--out build/line-long

# the regulation bench run on to 36 updates at tt, where it has settled, outside CI
finereg-long: setup
	signoff sim $(SIGNOFF_CONFIG) finereg_long --corner tt -j 1 --out build/finereg-long

# measured block figures of each corner for the logic bench (written to tests/cases)
figures: setup model
	signoff sim $(SIGNOFF_CONFIG) model --corner tt,ss,ff -j 3 --out build/figures
	$(PYTHON) scripts/copy_figures.py build/figures tests/cases

# every check on every configuration
signoff: setup logic-so
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

# lock transient picture from the last acquisition run
plot: setup
	$(PYTHON) scripts/plot_lock.py build/acquire/spec/acquire/tt_fref_800000000.0/loop_updates.csv \
		--run "make loop-acquire, tt, 800 MHz, schematic" --out doc/img/lock_transient_tt.png

clean:
	rm -rf build
