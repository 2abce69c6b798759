# ITSEL -- the two commands of a fresh machine:
#   make        builds the central cells (tapcap_x1, dice_lat_x1), the routed block and the
#               comparison with the kit's cells
#   make test   builds what is missing, then runs every test and gate (what CI runs)
VENV    := .venv
ITSEL   := $(VENV)/bin/itsel
JOBS    ?= $(shell nproc)
BUILD   := build
# the kit cells the main job sets the built cells beside (the latch's figures are
# computed by the latch's build; `itsel report --against sg13g2_dlhq_1,sg13g2_dfrbp_1`
# adds the kit's flip-flop, whose upset figures take about 25 CPU-minutes once, then cached)
KITCELLS := sg13g2_dlhq_1

.PHONY: all venv tools cells block report kitcheck test clean

all: block report kitcheck

venv: $(VENV)/.done
# the venv is made from Python 3.11 (scripts/python311.sh says where it comes from: the
# machine image's pyenv; Debian 13 packages none); without it this stops, naming what is missing
$(VENV)/.done: requirements.txt pyproject.toml scripts/python311.sh
	py="$$(bash scripts/python311.sh)" && echo "venv: $$py" && "$$py" -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	$(VENV)/bin/pip install --disable-pip-version-check -q --no-deps -e .
	touch $@

tools:
	bash scripts/tools.sh

# shared code and data: every cell depends on it
SHARED := $(shell find src tech kitcells -type f -not -name '*.pyc' 2>/dev/null)
# a cell depends on its own folder, the shared code and the cell it is judged
# beside (the end-cap for a storage cell; the end-cap is judged around the latch),
# so an edit to one cell does not rebuild another
ctx = $(if $(filter tapcap_x1,$(1)),dice_lat_x1,tapcap_x1)

.SECONDEXPANSION:
# a cell counts as built only when every gate passed (.ok is written after that)
$(BUILD)/%/.ok: $$(shell find cells/$$* cells/$$(call ctx,$$*) -type f 2>/dev/null) $(SHARED) | venv tools
	$(ITSEL) build $* --jobs $(JOBS)
	touch $@

cells: $(BUILD)/tapcap_x1/.ok $(BUILD)/dice_lat_x1/.ok

$(BUILD)/block/.ok: $(BUILD)/tapcap_x1/.ok $(BUILD)/dice_lat_x1/.ok $(shell find block -type f)
	$(ITSEL) chain --jobs $(JOBS)
	touch $@

block: $(BUILD)/block/.ok

$(BUILD)/report.txt: $(BUILD)/tapcap_x1/.ok $(BUILD)/dice_lat_x1/.ok targets.json
	$(ITSEL) report --against $(KITCELLS) --jobs $(JOBS) > $@.part
	mv $@.part $@
	cat $@

report: $(BUILD)/report.txt

# the characterizer on the kit's own cells against the kit's Liberty (GAPS rows where it misses)
$(BUILD)/kitcheck/.ok: $(SHARED) targets.json | venv tools
	$(ITSEL) kitcheck --jobs $(JOBS)
	touch $@

kitcheck: $(BUILD)/kitcheck/.ok

# the cells, the block and the characterizer's check on the kit's cells build side by side
# (each ngspice pool is $(JOBS) wide; three at once keep every core busy)
test:
	$(MAKE) -j3 all
	$(VENV)/bin/pytest -n $(JOBS) --dist worksteal -p no:cacheprovider --durations=30 tests

clean:
	rm -rf $(BUILD)
