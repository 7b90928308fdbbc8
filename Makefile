# evenpitch-bridge: every view is built from the Python cell descriptions

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
JOBS ?=
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
VENV = build/venv

.PHONY: all cells extract char effort block views decks study test signoff check clean

all: char effort block

cells:
	$(PYTHON) -m epb build

extract: cells
	$(SIGNOFF) extract signoff/epb_cells.toml

char: extract
	$(PYTHON) -m epb char $(if $(JOBS),--jobs $(JOBS))

# fits, the receiver's chain and the effort bench's deck under build/effort
effort: extract
	$(PYTHON) -m epb.effort build $(if $(JOBS),--jobs $(JOBS))

block: char
	$(MAKE) -C flow/loopback block

views: char effort
	$(PYTHON) -m epb views
	$(PYTHON) -m epb.effort deck

# bench decks in benches/ from the cell sizes; the design study is not a CI step
decks:
	$(PYTHON) -m epb.benches decks

study:
	$(PYTHON) -m epb.benches study $(if $(JOBS),--jobs $(JOBS))

$(VENV)/bin/pytest: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r tests/requirements.txt

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests
	$(MAKE) -C flow/loopback sim sim_final

# both configurations run, and either one failing fails the target
signoff: all
	status=0; \
	$(SIGNOFF) run signoff/epb_cells.toml || status=1; \
	$(SIGNOFF) run signoff/epb_bridge.toml || status=1; \
	exit $$status

check: all test signoff

clean:
	rm -rf build
