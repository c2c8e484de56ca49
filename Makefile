PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/$(BIN):$(PATH)
export TMPDIR ?= /tmp

.PHONY: venv extract sample paths signoff-ci signoff-committed pending test check library clean

venv: $(BIN)/pimro

$(BIN)/pimro: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

extract: venv
	signoff extract signoff/hd_cells.toml

# CI SAMPLE
sample: extract
	pimro library --scope ci --jobs $(JOBS)
	pimro paths --jobs $(JOBS)
	$(MAKE) --no-print-directory signoff-ci

paths: venv
	pimro paths --jobs $(JOBS)

signoff-ci: venv
	signoff run signoff/hd_cells.toml -D scope=ci | tee build/signoff-hd_cells-ci.txt
	signoff run signoff/monitor_stages.toml -D scope=ci | tee build/signoff-monitor_stages-ci.txt
	pimro verdict build/signoff-hd_cells-ci.txt build/signoff-monitor_stages-ci.txt

signoff-committed: venv
	signoff run signoff/hd_cells.toml -D scope=committed | tee build/signoff-hd_cells-committed.txt
	signoff run signoff/monitor_stages.toml -D scope=committed | tee build/signoff-monitor_stages-committed.txt
	pimro verdict build/signoff-hd_cells-committed.txt build/signoff-monitor_stages-committed.txt

pending: venv
	pimro pending signoff/pending

test: venv extract
	pytest -q

check: test sample signoff-committed pending

# WHOLE LIBRARY
library: extract
	pimro library --scope full --jobs $(JOBS)
	pimro library --scope committed --out liberty --jobs $(JOBS)
	pimro paths --jobs $(JOBS)
	-signoff run signoff/hd_cells.toml -D scope=full > build/signoff-hd_cells-full.txt
	-signoff run signoff/monitor_stages.toml -D scope=full > build/signoff-monitor_stages-full.txt
	pimro report --out reports/first_cells.md

clean:
	rm -rf build
