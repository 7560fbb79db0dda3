BASE_PYTHON ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
# cores this make may use, which taskset can make fewer than the machine has
CORES := $(shell nproc)

export PDK := ihp-sg13g2

# signoff output is piped through tee, so the pipe must carry its status
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# test runs its steps in order, each on the output of the one before
.NOTPARALLEL:

.PHONY: test size size-decoder size-0v65 decode-load venv cells layouts straps pytest check check-decoder signoff \
	crosscheck check-estimate mc1000 perf crossings pictures clean

test: cells layouts straps pytest check signoff crosscheck

# The environment is rebuilt when requirements.txt or pyproject.toml change. A hash is kept
# instead of a time stamp because signoff runs its faults in a copy whose times may differ.
venv:
	@want=$$(cat requirements.txt pyproject.toml | sha256sum | cut -c1-16); \
	if [[ -x $(PYTHON) && "$$(cat $(VENV)/.installed 2>/dev/null)" == "$$want" ]]; then exit 0; fi; \
	echo "venv: building $(VENV) with $(BASE_PYTHON)"; \
	$(BASE_PYTHON) -m venv --clear $(VENV) && \
	$(PYTHON) -m pip install -q -r requirements.txt && \
	$(PYTHON) -m pip install -q -e . --no-deps && \
	echo "$$want" > $(VENV)/.installed

# The searches rewrite design/sram8t.toml and design/dec4to16.toml, so schematics, layouts and the
# decode decks are typed and drawn again after them. The decoder is sized on the new cell's gates.
size: venv
	$(PYTHON) -m merbit size --vdd-min 0.8 --mu-sigma 4
	$(PYTHON) -m merbit size-decoder
	$(MAKE) decode-load

# the decoder drawn from its new sizes is extracted again, so the wiring table follows its layout
size-decoder: venv
	$(PYTHON) -m merbit size-decoder
	$(MAKE) decode-load

# the decode bench's word-line loads from a fresh extraction of the 16x16, and the decoder's own wiring
# for Merbit's runs on its schematic, after either layout changes
decode-load: cells layouts
	$(SIGNOFF) extract signoff/sram8t.toml sram8t_array_16x16 sram8t_dec4to16
	$(PYTHON) -m merbit decode-load --source "Magic's extraction at commit $$(git rev-parse --short HEAD)"
	$(PYTHON) -m merbit decoder-wiring --source "Magic's extraction at commit $$(git rev-parse --short HEAD)"
	$(MAKE) cells

# the stretch rows at 0.65 V; the pick goes to build/, and design/ keeps the 0.8 V sizes
size-0v65: venv
	$(PYTHON) -m merbit size --vdd-min 0.65 --mu-sigma 4 --out build/size_0v65/sram8t.toml \
		--report doc/sizing_report_0v65.md --plot doc/sizing_front_0v65.png \
		--json build/merbit/size_0v65.json --sim build/sim/size_0v65

cells: venv
	$(PYTHON) cells/make_cells.py
	$(PYTHON) tests/cases/make_decode.py --load lumped
	$(PYTHON) tests/cases/make_decode.py --load array

layouts: venv
	$(PYTHON) layout/bitcell.py --design design/sram8t.toml --out build/gds
	$(PYTHON) layout/array.py --design design/sram8t.toml --out build/gds
	$(PYTHON) layout/decoder.py --sizes design/dec4to16.toml --design design/sram8t.toml --out build/gds

# the one layout check of our own; DRC, LVS and extraction are signoff's
straps: venv
	$(PYTHON) layout/checks/straps.py build/gds/sram8t_array_8x8.gds
	$(PYTHON) layout/checks/straps.py build/gds/sram8t_array_16x16.gds

# one worker a core; a module's tests stay on one worker, so its module fixtures run once
pytest: venv
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadscope --durations=10 tests

# Merbit's corners and 40 mismatch samples at each ss corner, on the schematic
check: venv
	$(PYTHON) -m merbit check design/sram8t.toml --json build/merbit/check.json

# the decode bench on the decoder's schematic at every corner, which signoff runs on its extraction
check-decoder: venv
	$(PYTHON) -m merbit check-decoder design/dec4to16.toml --json build/merbit/decoder_check.json

signoff:
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff: command not found on PATH" >&2; exit 127; }
	mkdir -p build
	$(SIGNOFF) run signoff/sram8t.toml 2>&1 | tee build/signoff.out

# Merbit's sigma/mean and read delay against signoff's, after both have run
crosscheck: venv
	$(PYTHON) -m merbit crosscheck --check build/merbit/check.json --signoff build/signoff/sram8t

check-estimate: venv
	$(PYTHON) -m pytest -q tests/test_estimate.py

mc1000: venv
	$(PYTHON) -m merbit mc design/sram8t.toml --samples 1000 --seed 1 --report doc/mc1000.md --plot doc/mc1000.png

# outside CI: the benches at 1.2 V, on scaled wiring and with wire resistance (doc/crossings.md)
crossings: cells layouts
	$(PYTHON) -m merbit crossings

# the layout pictures of the documents
pictures: layouts
	$(PYTHON) layout/render.py build/gds/sram8t_dec4to16.gds doc/decoder_layout.png --width 420

perf: venv
	$(PYTHON) -m merbit perf design/sram8t.toml --json build/merbit/perf.json

clean:
	rm -rf build .pytest_cache
