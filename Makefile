# =============================================================================
# Makefile
# Views, tests and sign-off of the taclight cells
# =============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds sky130A)
endif

VENV     ?= build/venv
PYTHON    = $(VENV)/bin/python
SIGNOFF  ?= signoff
MAGIC     = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CELLS    = optical_sensor
LIBRARY  = $(wildcard taclight/*.py taclight/*/*.py)

GDS      = $(CELLS:%=build/gds/%.gds)
LEF      = $(CELLS:%=build/lef/%.lef)
NETLISTS = $(CELLS:%=build/netlist/%.spice)

# ports in netlist order, as NAME:direction:use for Magic
PORTS_optical_sensor = EN_B:input:signal ALARM_B:output:signal VPWR:bidirectional:power \
                       VGND:bidirectional:ground VPB:bidirectional:power VNB:bidirectional:ground

.PHONY: all views sizes test pytest size-check signoff pending clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(NETLISTS)
	@$(MAKE) --no-print-directory sizes

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# -----------------------------------------------------------------------------
# Layout, abstract and netlist
# -----------------------------------------------------------------------------

build/gds/%.gds: cells/%/layout.py cells/%/sizes.toml $(LIBRARY) $(VENV)/ready
	mkdir -p $(@D)
	$(PYTHON) cells/$*/layout.py --out $@ > build/$*.size || { cat build/$*.size; exit 1; }

build/lef/%.lef: build/gds/%.gds taclight/export/lef.tcl
	mkdir -p $(@D)
	CELL=$* GDS=$< LEF=$@ PORTS="$(PORTS_$*)" timeout 300 $(MAGIC) taclight/export/lef.tcl < /dev/null > build/$*.lef.log 2>&1 \
	    || { tail -20 build/$*.lef.log; exit 1; }
	test -s $@

include cells/optical_sensor/netlist.mk

sizes: $(GDS)
	@for cell in $(CELLS); do cat build/$$cell.size; done

# copy built views over the committed ones after a source change
views: $(LEF) $(NETLISTS)
	for cell in $(CELLS); do \
	    cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	    cp build/netlist/$$cell.spice cells/$$cell/$$cell.spice; \
	done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# every step runs, so that one failure still shows the others; each prints its time
test:
	@status=0; for target in all pytest size-check signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$target || status=1; \
	    echo "== make $$target: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# stands in for signoff's height row, which measures the rail and well overhang
size-check: $(GDS)
	@for cell in $(CELLS); do \
	    $(PYTHON) -m taclight.checks.cell_size build/gds/$$cell.gds $$cell signoff/$$cell.limits.toml || exit 1; \
	done

signoff:
	@status=0; for cell in $(CELLS); do \
	    $(SIGNOFF) run signoff/$$cell.toml | tee build/signoff-$$cell.txt; \
	    tail -n 1 build/signoff-$$cell.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
