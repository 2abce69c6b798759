# ITSEL -- the two commands of a fresh machine:
#   make        builds the central cells (tapcap_x1, dice_lat_x1) and the routed block
#   make test   builds what is missing, then runs every test and gate (what CI runs)
PY311   ?= python3.11
VENV    := .venv
ITSEL   := $(VENV)/bin/itsel
JOBS    ?= $(shell nproc)
BUILD   := build

.PHONY: all venv tools cells block test clean

all: block

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt pyproject.toml
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check -q --no-deps -e .
	touch $@

tools:
	bash scripts/tools.sh

SOURCES := $(shell find src tech cells block -type f -not -name '*.pyc' 2>/dev/null)

# a cell counts as built only when every gate passed (.ok is written after that)
$(BUILD)/%/.ok: $(SOURCES) | venv tools
	$(ITSEL) build $* --jobs $(JOBS)
	touch $@

cells: $(BUILD)/tapcap_x1/.ok $(BUILD)/dice_lat_x1/.ok

$(BUILD)/block/.ok: $(BUILD)/tapcap_x1/.ok $(BUILD)/dice_lat_x1/.ok
	$(ITSEL) chain --jobs $(JOBS)
	touch $@

block: $(BUILD)/block/.ok

test: all
	$(VENV)/bin/pytest -n $(JOBS) -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)
