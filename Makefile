PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/$(BIN):$(PATH)

.PHONY: venv extract build-sample sample paths rings configure configure-check wrappers wrappers-check \
	signoff-ci signoff-committed compare pending test check library clean

venv: $(BIN)/pimro

$(BIN)/pimro: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

extract: venv
	signoff extract signoff/hd_cells.toml -D scope=committed

# CI SAMPLE
build-sample: extract
	pimro library --scope ci --jobs $(JOBS)

sample: build-sample paths signoff-ci

paths: build-sample
	pimro paths --scope ci --jobs $(JOBS)

# Ring oscillators of stages/rings.toml against their prediction from build/liberty/monitor
rings: build-sample
	pimro rings --out build/rings.md --jobs $(JOBS)

# MONITOR STAGE CONFIGURATIONS
# Writes stages/configurations.toml and reports/configurations.md; the check settles every stage again and
# compares the kept configurations with the committed file.
configure: venv
	pimro configure --jobs $(JOBS)

configure-check: venv
	pimro configure --check --jobs $(JOBS)

# Writes stages/wrappers/NAME.spice for every library assignment of stages/configurations.toml, the full monitor
# scope and the generator entries of signoff/monitor_stages.toml; the check fails when the committed files differ.
wrappers: venv
	pimro wrappers

wrappers-check: venv
	pimro wrappers --check

# Each signoff run keeps its output and report.json as build/signoff-NAME-SCOPE.*
SIGNOFF = signoff run signoff/$(1).toml -D scope=$(2) | tee build/signoff-$(1)-$(2).txt; \
	cp build/signoff/$(1)/report.json build/signoff-$(1)-$(2).json

signoff-ci: venv
	$(call SIGNOFF,hd_cells,ci)
	$(call SIGNOFF,monitor_stages,ci)
	pimro verdict build/signoff-hd_cells-ci.txt build/signoff-monitor_stages-ci.txt

signoff-committed: venv
	$(call SIGNOFF,hd_cells,committed)
	$(call SIGNOFF,monitor_stages,committed)
	pimro verdict build/signoff-hd_cells-committed.txt build/signoff-monitor_stages-committed.txt

# Structure of every hd cell of the committed scope against the shipped Liberty
compare: extract
	pimro compare --scope committed

pending: venv
	pimro pending signoff/pending

# Some tests simulate the sample library, so it is built first.
test: build-sample
	pytest -q

check: test sample rings configure-check wrappers-check signoff-committed compare pending

# WHOLE LIBRARY
library: extract
	pimro library --scope full --jobs $(JOBS)
	pimro library --scope committed --out liberty --jobs $(JOBS)
	pimro paths --scope committed --jobs $(JOBS)
	-$(call SIGNOFF,hd_cells,full)
	-$(call SIGNOFF,monitor_stages,full)
	$(MAKE) --no-print-directory signoff-committed
	pimro report --out reports/library.md
	pimro report --monitor

clean:
	rm -rf build
