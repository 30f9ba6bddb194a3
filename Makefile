# bhips build
PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
SPEC ?= tests/cases/pa_driver.toml
MOS_SPEC ?= tests/cases/pa_driver_mos.toml
# the design point the cells are drawn at; the optimiser's own choice is make stage-best
POINT ?= tests/cases/first_point.toml
DEVICES ?= data/sg13g2_devices.json
# the drawn C_F's measured junction, from make measure
CF_DATA ?= data/sg13g2_cf.json
SIZES ?= $(BUILD)/stage.json
BUILD ?= build
CELLS := bhips_nsw bhips_psw bhips_psw_inner bhips_nsw_iso bhips_cf bhips_driver bhips_divider bhips_precharge bhips_decap bhips_stage
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all install devices stage views gds fill extract measure check-layout check-current check-mim check-density test signoff
.PHONY: gds-cf extract-cf check-cf measure-cf density-cf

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
$(BUILD)/stage_mos.json: $(MOS_SPEC) $(DEVICES) $(CF_DATA) signoff/bhips.limits.toml $(wildcard bhips/*.py) | install
	$(PYTHON) -m bhips.cli size stage --spec $(MOS_SPEC) --devices $(DEVICES) --capacitor $(CF_DATA) --out $@

# the committed copy of the MIM over MOS record that pytest reads; remake it after a change to the sizing
.PHONY: stage-mos-case
stage-mos-case: $(BUILD)/stage_mos.json
	cp $(BUILD)/stage_mos.json tests/cases/stage_mos.json

# cell plans and schematics
views: $(if $(filter $(BUILD)/stage.json,$(SIZES)),stage)
	$(PYTHON) -m bhips.cli layout --sizes $(SIZES) --build $(BUILD)

# layouts from the plans
gds: views
	@for cell in $(CELLS); do \
		$(KLAYOUT) -zz -r bhips/layout/draw.py -rd plan=$(BUILD)/layout/$$cell.json -rd gds=$(BUILD)/gds/$$cell.gds || exit 1; \
	done

# the kit's filler on the drawn stage, in place, with Activ fill only up to 45 %. It is not part of
# make gds yet, because the filled stage misses M1.j (doc/stage.rst).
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

# the flying capacitor of MIM over MOS alone, drawn from a sizes file in a folder of its own with a
# sign-off configuration that lists it alone, until the stage draws it
CF_SIZES ?= tests/cases/cf_mos_point.toml
CF_TREE ?= $(BUILD)/cf
gds-cf:
	$(PYTHON) -m bhips.cf_views --sizes $(CF_SIZES) --out $(CF_TREE)
	$(KLAYOUT) -zz -r bhips/layout/draw.py -rd plan=$(CF_TREE)/build/layout/bhips_cf.json -rd gds=$(CF_TREE)/build/gds/bhips_cf.gds

extract-cf:
	cd $(CF_TREE) && signoff extract signoff/bhips.toml bhips_cf

# every MOS capacitor of bhips_cf with its well, source and drain on CFT and its gate on CFB, on
# Magic's extraction, which is written for a layout that fails LVS too
check-cf:
	$(PYTHON) -m bhips.checks.cf_wells --gds $(CF_TREE)/build/gds/bhips_cf.gds --folder $(CF_TREE)/wells

# the kit's density deck on bhips_cf alone, over its drawn extent
density-cf:
	$(PYTHON) -m bhips.density $(CF_TREE)/build/gds/bhips_cf.gds --out $(CF_TREE)/density

# extracted netlists of every cell but the stage, as sign-off extracts them; no test reads the
# stage's, and signoff run extracts it itself
extract:
	signoff extract signoff/bhips.toml $(filter-out bhips_stage,$(CELLS))

# on-resistance and capacitance at every corner
measure:
	@for corner in tt ss ff; do $(PYTHON) -m bhips.cli measure --corner $$corner || exit 1; done
	$(MAKE) measure-cf

# C_F and its junction fraction on the extracted bhips_cf of MIM over MOS, for the sizing
measure-cf:
	$(PYTHON) -m bhips.cli measure-cf --build $(CF_TREE)/build --sizes $(CF_SIZES) --out data/sg13g2_cf.json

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

# V_CF held by the keeper while the drivers switch, at every corner (signoff/keeper_hold.toml)
.PHONY: keeper-hold-bench
keeper-hold-bench: | install
	signoff sim signoff/keeper_hold.toml keeper_hold --out $(BUILD)/keeper_hold

# the stage's supply move after an edge of P1, on the extracted stage at tt (signoff/decoupling.toml)
.PHONY: decoupling-bench
decoupling-bench: | install
	signoff sim signoff/decoupling.toml decoupling --corner tt --out $(BUILD)/decoupling

# the stage's global and 800 um window densities against the kit's rules, drawn and filled; a report
# while signoff's density check is not yet set on the stage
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

# The long comparisons that pytest runs short, in full: the tests marked full, and every frequency,
# corner and run of the others. None is part of make test.
FULL_PYTEST = $(PYTHON) -m pytest -v -s --full
.PHONY: sizing-check stage-mos-check driver-runs fill-check full-checks
full-checks: sizing-check stage-mos-check driver-runs fill-check

# a filled copy of the drawn stage against the kit's density rules
fill-check: gds
	$(FULL_PYTEST) tests/test_fill.py -k built_stage

# the optimiser on every frequency of the feasible case and pa_driver.toml, and the brute-force grid
# on those and on build/stage_mos.json
sizing-check: $(BUILD)/stage_mos.json
	BHIPS_STAGE_MOS_RECORD=$(BUILD)/stage_mos.json $(FULL_PYTEST) tests/test_sizing.py tests/test_sizing_mos.py

# build/stage_mos.json in ngspice with and without the junction
stage-mos-check: $(BUILD)/stage_mos.json
	BHIPS_STAGE_MOS_RECORD=$(BUILD)/stage_mos.json $(FULL_PYTEST) tests/test_stage_model_mos.py

# the driver bench at every corner and output, the detector sweep and the extracted switch cells;
# it reads build/spice and build/extracted (make gds extract)
driver-runs: | install
	$(FULL_PYTEST) tests/test_driver_runs.py

signoff:
	@status=0; signoff run signoff/bhips.toml || status=$$?; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

test: install gds gds-cf
	$(MAKE) extract
	$(PYTHON) -m pytest -q
	$(MAKE) check-layout
	$(MAKE) check-current
	$(MAKE) check-mim
	$(MAKE) check-cf
	$(MAKE) signoff
