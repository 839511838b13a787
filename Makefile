PYTHON ?= python3.11
VENV := .venv
RUN := $(VENV)/bin/python

.PHONY: all cells check test signoff clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(VENV)/installed
	$(RUN) -m truma.build --out build

test: $(VENV)/installed
	$(RUN) -m pytest -q tests

signoff: cells
	signoff run signoff/primitives.toml

check: cells
	signoff lock
	$(RUN) -m pytest -q tests
	signoff run signoff/primitives.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
