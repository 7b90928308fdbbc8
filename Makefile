# evenpitch-bridge: every view is built from the Python cell descriptions

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
JOBS ?=
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
VENV = build/venv

.PHONY: all cells extract char effort effort-run block block-run views decks study test signoff check clean

# After characterisation the effort fits and the routed block run side by side, because
# the flow keeps to one thread. The flow's own Makefile breaks under -j, so it gets -j1.
all: char
	$(MAKE) -j2 effort-run block-run

cells:
	$(PYTHON) -m epb build

extract: cells
	$(SIGNOFF) extract signoff/epb_cells.toml

char: extract
	$(PYTHON) -m epb char $(if $(JOBS),--jobs $(JOBS))

# fits, the receiver's chain and the effort bench's deck under build/effort
effort: extract
	$(MAKE) effort-run

effort-run:
	$(PYTHON) -m epb.effort build $(if $(JOBS),--jobs $(JOBS))

block: char
	$(MAKE) block-run

block-run:
	$(MAKE) -j1 -C flow/loopback block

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

# the test files run in TEST_JOBS processes, each file whole in one of them
TEST_JOBS ?= 2

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -n $(TEST_JOBS) --dist loadfile tests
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
