# evenpitch-bridge: every view is built from the Python cell descriptions

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk

.PHONY: all views check test signoff clean

all:
	$(PYTHON) -m epb build

views: all
	$(PYTHON) -m epb views

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/epb_cells.toml

check: all test signoff

clean:
	rm -rf build
