# bhips build
PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
SIZES ?= tests/cases/first_cells.toml
BUILD ?= build
CELLS := bhips_nsw bhips_psw bhips_nsw_iso bhips_cf
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install views gds extract measure check-layout test signoff

all: install gds

# Python environment
install: .venv/bin/python
.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# cell plans and schematics
views:
	$(PYTHON) -m bhips.cli layout --sizes $(SIZES) --build $(BUILD)

# layouts from the plans
gds: views
	@for cell in $(CELLS); do \
		$(KLAYOUT) -zz -r bhips/layout/draw.py -rd plan=$(BUILD)/layout/$$cell.json -rd gds=$(BUILD)/gds/$$cell.gds || exit 1; \
	done

# extracted netlists of every cell, as sign-off extracts them
extract:
	signoff extract signoff/bhips.toml

# on-resistance and capacitance at every corner
measure:
	@for corner in tt ss ff; do $(PYTHON) -m bhips.cli measure --corner $$corner || exit 1; done

# guard rings of the switch cells
check-layout:
	$(PYTHON) -m bhips.checks.guard_ring --nmos-body VSS $(BUILD)/gds/bhips_nsw.gds
	$(PYTHON) -m bhips.checks.guard_ring --pmos-well B $(BUILD)/gds/bhips_psw.gds
	$(PYTHON) -m bhips.checks.guard_ring --nmos-body B $(BUILD)/gds/bhips_nsw_iso.gds

signoff:
	@status=0; signoff run signoff/bhips.toml || status=$$?; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

test: install gds
	$(MAKE) extract
	$(PYTHON) -m pytest -q
	$(MAKE) check-layout
	$(MAKE) signoff
