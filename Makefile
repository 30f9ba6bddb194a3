# bhips build
PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
SPEC ?= tests/cases/pa_driver.toml
MOS_SPEC ?= tests/cases/pa_driver_mos.toml
# the design point the cells are drawn at; the optimiser's own choice is make stage-best
POINT ?= tests/cases/first_point.toml
DEVICES ?= data/sg13g2_devices.json
SIZES ?= $(BUILD)/stage.json
BUILD ?= build
CELLS := bhips_nsw bhips_psw bhips_psw_inner bhips_nsw_iso bhips_cf bhips_driver bhips_divider bhips_precharge bhips_decap bhips_stage
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install devices stage views gds fill extract measure check-layout check-current check-mim check-density test signoff

all: install gds

# Python environment
install: .venv/bin/python
.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# device data, committed; remake it only when the kit changes
devices: install
	$(PYTHON) -m bhips.cli char --jobs 3 --out $(DEVICES)

# stage sizing at the drawn point, and the optimiser's best point of the same specification
stage: $(BUILD)/stage.json
$(BUILD)/stage.json: $(SPEC) $(POINT) $(DEVICES) signoff/bhips.limits.toml $(wildcard bhips/*.py) | install
	$(PYTHON) -m bhips.cli size stage --spec $(SPEC) --point $(POINT) --devices $(DEVICES) --out $@

.PHONY: stage-best
stage-best: | install
	$(PYTHON) -m bhips.cli size stage --spec $(SPEC) --devices $(DEVICES) --out $(BUILD)/stage_best.json

# the stage with C_F of MIM over MOS, sized but not drawn yet
.PHONY: stage-mos
stage-mos: $(BUILD)/stage_mos.json
$(BUILD)/stage_mos.json: $(MOS_SPEC) $(DEVICES) signoff/bhips.limits.toml $(wildcard bhips/*.py) | install
	$(PYTHON) -m bhips.cli size stage --spec $(MOS_SPEC) --devices $(DEVICES) --out $@

# cell plans and schematics
views: $(if $(filter $(BUILD)/stage.json,$(SIZES)),stage)
	$(PYTHON) -m bhips.cli layout --sizes $(SIZES) --build $(BUILD)

# layouts from the plans, and the stage filled
gds: views
	@for cell in $(CELLS); do \
		$(KLAYOUT) -zz -r bhips/layout/draw.py -rd plan=$(BUILD)/layout/$$cell.json -rd gds=$(BUILD)/gds/$$cell.gds || exit 1; \
	done
	$(MAKE) fill

# the kit's filler on the drawn stage, with Activ fill only up to 45 %
fill:
	$(PYTHON) -m bhips.layout.fill $(BUILD)/gds/bhips_stage.gds --work $(BUILD)/fill --klayout $(KLAYOUT)

# the switch cells alone, or the stage alone over the drawn cells, for the planted faults that
# touch only their generators
.PHONY: gds-switches gds-stage
gds-switches: views
	@for cell in bhips_nsw bhips_psw bhips_psw_inner bhips_nsw_iso; do \
		$(KLAYOUT) -zz -r bhips/layout/draw.py -rd plan=$(BUILD)/layout/$$cell.json -rd gds=$(BUILD)/gds/$$cell.gds || exit 1; \
	done
gds-stage: views
	$(KLAYOUT) -zz -r bhips/layout/draw.py -rd plan=$(BUILD)/layout/bhips_stage.json -rd gds=$(BUILD)/gds/bhips_stage.gds
	$(MAKE) fill

# extracted netlists of every cell but the stage, as sign-off extracts them; no test reads the
# stage's, and signoff run extracts it itself
extract:
	signoff extract signoff/bhips.toml $(filter-out bhips_stage,$(CELLS))

# on-resistance and capacitance at every corner
measure:
	@for corner in tt ss ff; do $(PYTHON) -m bhips.cli measure --corner $$corner || exit 1; done

# guard rings of the switch cells
check-layout:
	$(PYTHON) -m bhips.checks.guard_ring --nmos-body VSS $(BUILD)/gds/bhips_nsw.gds
	$(PYTHON) -m bhips.checks.guard_ring --pmos-well B $(BUILD)/gds/bhips_psw.gds
	$(PYTHON) -m bhips.checks.guard_ring --pmos-well B $(BUILD)/gds/bhips_psw_inner.gds
	$(PYTHON) -m bhips.checks.guard_ring --nmos-body B $(BUILD)/gds/bhips_nsw_iso.gds

# wiring resistance of each switch path, on the extracted switch cells or bhips_stage
SWITCH_CELLS := bhips_psw bhips_psw_inner bhips_nsw bhips_nsw_iso
WIRING_NETLISTS ?= $(foreach cell,$(SWITCH_CELLS),$(BUILD)/extracted/$(cell).spice)
.PHONY: wiring
wiring: | install
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m bhips.wiring --stage $(SIZES) --netlist $(WIRING_NETLISTS)

# MIM of the stage against the kit's limits, in place of signoff's MIM.gR, which counts the MIM
# of every listed cell together (signoff/pending)
check-mim:
	$(PYTHON) -m bhips.checks.mim $(BUILD)/gds/bhips_stage.gds

# wiring resistance of the stage's switch paths, from a resistance extraction of the stage without
# its decoupling, whose own resistance extraction does not end (signoff/bhips.toml)
.PHONY: wiring-stage
wiring-stage: | install
	$(PYTHON) -m bhips.wiring_stage --build $(BUILD) --out $(BUILD)/wiring
	cd $(BUILD)/wiring && signoff extract signoff/bhips.toml bhips_stage
	$(MAKE) wiring WIRING_NETLISTS=$(BUILD)/wiring/build/extracted/bhips_stage.spice

# the stage's supply move after an edge of P1, on the extracted stage at tt (signoff/decoupling.toml)
.PHONY: decoupling-bench
decoupling-bench: | install
	signoff sim signoff/decoupling.toml decoupling --corner tt --out $(BUILD)/decoupling

# the stage's global and 800 um window densities against the kit's rules, drawn and filled
check-density:
	$(PYTHON) -m bhips.checks.density $(BUILD)/gds/bhips_stage.gds

# straps, buses and via arrays against their current
CURRENT_CELLS := bhips_psw bhips_psw_inner bhips_nsw bhips_nsw_iso bhips_stage
check-current:
	$(PYTHON) -m bhips.checks.current --build $(BUILD) $(CURRENT_CELLS)

# driver bench at every corner and output, on the schematic cells
.PHONY: driver-bench
driver-bench: | install
	$(PYTHON) -m bhips.cli bench driver --stage $(SIZES) --corner all --view schematic --jobs 2

signoff:
	@status=0; signoff run signoff/bhips.toml || status=$$?; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

test: install gds stage-mos
	$(MAKE) extract
	$(PYTHON) -m pytest -q
	$(MAKE) check-layout
	$(MAKE) check-current
	$(MAKE) check-mim
	$(MAKE) signoff
