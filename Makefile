# Keesh build and checks

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/keesh.toml
JOBS ?= $(shell nproc)

.PHONY: all setup test unit-test loop segment signoff plot clean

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

# the loop at the typical corner, 800 MHz
loop: setup logic-so
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at fref=8e8 -j 1

segment: setup
	signoff sim $(SIGNOFF_CONFIG) segment --corner tt --at temp=27 -j 1

# every check on every configuration
signoff: setup logic-so
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

# lock transient picture from the last loop run at tt
plot: setup
	$(PYTHON) scripts/plot_lock.py build/signoff/keesh.sim.loop/spec/loop/tt_fref_800000000.0/loop_updates.csv --out doc/img/lock_transient_tt.png

clean:
	rm -rf build
