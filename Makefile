PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIGNOFF ?= signoff

export PDK := ihp-sg13g2

# signoff output is piped through tee, so the pipe must carry its status
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# test runs its steps in order, each on the output of the one before
.NOTPARALLEL:

.PHONY: test cells layouts pytest signoff clean

test: cells layouts pytest signoff

cells:
	$(PYTHON) cells/make_cells.py

layouts:
	$(PYTHON) layout/bitcell.py --design design/sram8t.toml --out build/gds

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff: command not found on PATH" >&2; exit 127; }
	mkdir -p build
	$(SIGNOFF) run signoff/sram8t.toml 2>&1 | tee build/signoff.out

clean:
	rm -rf build .pytest_cache
