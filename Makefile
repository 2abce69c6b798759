# ITSEL -- the two commands of a fresh machine:
#   make        builds the central cells (tapcap_x1, dice_lat_x1, dice_dffr_x1, ms_dffr_x1), the routed
#               block, the toggle-rate chains and the comparison with the kit's cells
#   make test   builds what is missing and runs every test and gate (what CI runs), the tests
#               that need neither flip-flop nor the block while the flip-flops build
VENV    := .venv
ITSEL   := $(VENV)/bin/itsel
JOBS    ?= $(shell nproc)
BUILD   := build
# the kit cells the main job sets the built cells beside (their upset figures on ITSEL's
# bench are computed by the build of the cell of the same kind and cached in build/kit/)
KITCELLS := sg13g2_dfrbp_1,sg13g2_dlhq_1
# the cells `make` builds; each is judged beside the others (end-cap contexts, the mixed
# array of every storage cell), so a cell depends on every cell's folder
CELLS   := tapcap_x1 dice_lat_x1 dice_dffr_x1 ms_dffr_x1
OKS     := $(CELLS:%=$(BUILD)/%/.ok)
# the toggle-rate chains (itsel chain CELL --stages 8 --corner C): every storage cell and the kit's
# flip-flop, the anchor, at typ and slow; each record is build/chain/<cell>_<corner>_8/chain.json
CHAIN_CELLS   := dice_lat_x1 dice_dffr_x1 ms_dffr_x1 sg13g2_dfrbp_1
CHAIN_CORNERS := typ_1p20V_25C slow_1p08V_125C
CHAINS  := $(foreach c,$(CHAIN_CELLS),$(foreach k,$(CHAIN_CORNERS),$(BUILD)/chain/$(c)_$(k)_8/chain.json))

.PHONY: all venv tools cells block chains report kitcheck test clean

all: block chains report kitcheck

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
CELLSRC := $(shell find $(CELLS:%=cells/%) -type f 2>/dev/null)

# a cell counts as built only when every gate passed (.ok is written after that)
$(BUILD)/%/.ok: $(CELLSRC) $(SHARED) | venv tools
	$(ITSEL) build $* --jobs $(JOBS)
	touch $@

cells: $(OKS)

$(BUILD)/block/.ok: $(OKS) $(shell find block -type f)
	$(ITSEL) block --jobs $(JOBS)
	touch $@

block: $(BUILD)/block/.ok

# a chain of an ITSEL cell waits for that cell's build; the kit's cell is extracted from the kit's GDS
chain_cell = $(firstword $(subst _typ_, ,$(subst _slow_, ,$(1))))
$(BUILD)/chain/%/chain.json: $(SHARED) | venv tools
	$(ITSEL) chain $(call chain_cell,$*) --stages 8 --corner $(patsubst $(call chain_cell,$*)_%_8,%,$*) --jobs 2
$(foreach c,$(filter-out sg13g2_%,$(CHAIN_CELLS)),$(foreach k,$(CHAIN_CORNERS),\
  $(eval $(BUILD)/chain/$(c)_$(k)_8/chain.json: $(BUILD)/$(c)/.ok)))

chains: $(CHAINS)

$(BUILD)/report.txt: $(OKS) targets.json
	$(ITSEL) report --against $(KITCELLS) --jobs $(JOBS) > $@.part
	mv $@.part $@
	cat $@

report: $(BUILD)/report.txt

# the characterizer on the kit's own cells against the kit's Liberty (GAPS rows where it misses)
$(BUILD)/kitcheck/.ok: $(SHARED) targets.json | venv tools
	$(ITSEL) kitcheck --jobs $(JOBS)
	touch $@

kitcheck: $(BUILD)/kitcheck/.ok

# `make test`: the two flip-flops, the longest builds, start at once, and their toggle-rate chains
# and the kit flip-flop's follow them in the same background job; the latch, the end-cap and the
# characterizer's check on the kit's cells build beside them, then the tests that need neither
# flip-flop nor the block (pytest --phase early, tests/conftest.py) run while they build, at a
# lower priority (nice), so that the flip-flops, the longest part, keep their pace; then the
# block, the latch's chains and the report, then the other tests (--phase late).  Every phase runs
# whatever the one before gave; the target fails if any failed.
PYTEST := $(VENV)/bin/pytest -n $(JOBS) --dist worksteal -p no:cacheprovider --durations=30
FLOPS  := $(BUILD)/dice_dffr_x1/.ok $(BUILD)/ms_dffr_x1/.ok
# the chains the background job runs beside the flip-flops' builds: theirs (after each build) and the
# kit's (no build needed); the latch's chains run with the block after the early tests
BG_CHAINS := $(filter-out $(BUILD)/chain/dice_lat_x1_%,$(CHAINS))

test: venv tools
	@mkdir -p $(BUILD); rm -f $(BUILD)/.test_rc
	( $(MAKE) -j4 $(FLOPS) $(BG_CHAINS) > $(BUILD)/flop_make.log 2>&1; echo "flop builds $$?" >> $(BUILD)/.test_rc ) & \
	$(MAKE) -j3 $(BUILD)/tapcap_x1/.ok $(BUILD)/dice_lat_x1/.ok kitcheck; echo "early cells $$?" >> $(BUILD)/.test_rc; \
	nice -n 10 $(PYTEST) --phase early tests; echo "early tests $$?" >> $(BUILD)/.test_rc; \
	wait; echo "== the flip-flops' builds (make $(FLOPS)) =="; cat $(BUILD)/flop_make.log
	$(MAKE) -j8 all; echo "all $$?" >> $(BUILD)/.test_rc
	$(PYTEST) --phase late tests; echo "late tests $$?" >> $(BUILD)/.test_rc
	@cat $(BUILD)/.test_rc; ! grep -qv ' 0$$' $(BUILD)/.test_rc

clean:
	rm -rf $(BUILD)
