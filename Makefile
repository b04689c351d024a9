# Two entry points: `make library` builds cells, views and reports into
# build/ (views and reports are also written to views/ and reports/);
# `make test` runs the sign-off suite. Both set themselves up.
PYTHON ?= python3
VENV   := .venv
BUILD  := build
JOBS   ?= 1

.PHONY: setup library test clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

library: setup
	$(VENV)/bin/python -m ovis build $(BUILD)

test: setup
	@cat FIGURES_NOT_MET.md
	$(VENV)/bin/python -m pytest -x -ra tests

clean:
	rm -rf $(BUILD)
