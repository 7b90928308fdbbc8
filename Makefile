# evenpitch-bridge: every view is built from the Python cell descriptions

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
JOBS ?=
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
VENV = build/venv

.PHONY: all cells extract char block views test signoff check clean

all: char block

cells:
	$(PYTHON) -m epb build

extract: cells
	$(SIGNOFF) extract signoff/epb_cells.toml

char: extract
	$(PYTHON) -m epb char $(if $(JOBS),--jobs $(JOBS))

block: char
	$(MAKE) -C flow/loopback block

views: char
	$(PYTHON) -m epb views

$(VENV)/bin/pytest: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r tests/requirements.txt

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests
	$(MAKE) -C flow/loopback sim sim_final

signoff: all
	$(SIGNOFF) run signoff/epb_cells.toml

check: all test signoff

clean:
	rm -rf build
