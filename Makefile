# evenpitch-bridge: every view is built from the Python cell descriptions

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
JOBS ?=
export PDK_ROOT ?= /opt/pdk
VENV = build/venv

.PHONY: all cells extract char views test signoff check clean

all: char

cells:
	$(PYTHON) -m epb build

extract: cells
	$(SIGNOFF) extract signoff/epb_cells.toml

char: extract
	$(PYTHON) -m epb char $(if $(JOBS),--jobs $(JOBS))

views: all
	$(PYTHON) -m epb views

$(VENV)/bin/pytest: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r tests/requirements.txt

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/epb_cells.toml

check: all test signoff

clean:
	rm -rf build
