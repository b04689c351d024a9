# `make library` builds cells, views and reports into build/ and nothing
# else; `make views` refreshes the committed views/ and reports/ from that
# build (a Liberty file whose figures move only within the 1% compare stays
# as it is); `make test` runs the sign-off suite. Each checks the tools and
# sets up its own virtual environment first.
PYTHON ?= python3
VENV   := .venv
BUILD  := build

# Sane defaults for a minimal environment (env -i, empty HOME).
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME
# Every tool run is one thread; parallelism comes from the test workers.
export OMP_NUM_THREADS := 1

# Test workers: the cores this process may use (its affinity, as nproc reads
# it; nproc would also honour OMP_NUM_THREADS, hence env -u). Set on the
# command line only (`make test JOBS=1`), never taken from the environment.
JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: setup tools figures library views test clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

tools:
	@bash .ci/tools.sh

# The one list of figures not met, shown first on every test run
# (.ci/run shows it itself before it installs anything).
figures:
	@[ -n "$(FIGURES_SHOWN)" ] || cat FIGURES_NOT_MET.md

library: tools setup
	$(VENV)/bin/python -m ovis build $(BUILD)

views: library
	$(VENV)/bin/python -m ovis refresh $(BUILD)

# One worker per usable core, one tool run per worker (OVIS_JOBS=1); tests
# that share an expensive session fixture (the routed block, the complete
# build) carry an xdist group and go to one worker (loadgroup).
# pytest exits 5 when it collects nothing; that fails here like any error.
# The slowest 25 tests close the log: where CI's time goes.
test: figures tools setup
	OVIS_JOBS=1 $(VENV)/bin/python -m pytest -x -ra -n $(JOBS) --dist loadgroup --durations=25 tests

clean:
	rm -rf $(BUILD)
