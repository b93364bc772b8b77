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

ROW_CELLS  = optical_sensor
PRIMITIVES = device_row matched_pair interdigitated_pair current_mirror tap_row guard_ring photodiode
CELLS      = $(ROW_CELLS) $(PRIMITIVES)
# cells with a schematic and no layout yet
SCHEMATIC_CELLS = monitor_bias monitor_ring monitor
LIBRARY    = $(wildcard taclight/*.py taclight/*/*.py)

GDS      = $(CELLS:%=build/gds/%.gds)
LEF      = $(ROW_CELLS:%=build/lef/%.lef)
NETLISTS = $(CELLS:%=build/netlist/%.spice) $(SCHEMATIC_CELLS:%=build/netlist/%.spice)
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# ports in netlist order, as NAME:direction:use for Magic
PORTS_optical_sensor = EN_B:input:signal ALARM_B:output:signal VPWR:bidirectional:power \
                       VGND:bidirectional:ground VPB:bidirectional:power VNB:bidirectional:ground

.PHONY: all views sizes figures sizing characterise flipflop-table fault-sizing datasheet test pytest laser coarse-map fault-map fault-map-benchmark monitor-bias monitor-ring monitor-headroom own-checks size-check guard-check diode-check junction-check hand-check monitor-startup-check signoff pending clean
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

# Only the last --tcl option takes effect, so all settings share one; cells/
# is on the symbol path, so that a schematic places our own symbols. xschem
# exits 0 even when a symbol is missing, so its output is checked. xschem
# writes the absolute paths of the schematic and of every child; sed makes
# them relative so that the netlist is the same in every checkout.
.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch $(wildcard cells/*/*.sym cells/*/*.sch)
	mkdir -p "$$HOME/.xschem" $(@D)
	PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -o $(@D) -N $(@F) $<
	if grep -q 'IS MISSING' $@; then rm -f $@; exit 1; fi
	sed -i 's#^\*\* \(sch\|sym\)_path: $(CURDIR)/#** \1_path: #' $@

sizes: $(GDS)
	@for cell in $(CELLS); do cat build/$$cell.size; done

# copy built views over the committed ones after a source change
views: $(LEF) $(NETLISTS)
	for cell in $(ROW_CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS) $(SCHEMATIC_CELLS); do cp build/netlist/$$cell.spice cells/$$cell/$$cell.spice; done

# test cell pictures for doc/primitives.rst
figures: $(CELLS:%=build/gds/%.gds)
	mkdir -p doc/figures
	for cell in $(CELLS); do \
	    klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/figures/$$cell.png -r doc/render.py || exit 1; \
	done

# -----------------------------------------------------------------------------
# Sensor study and characterisation, outside CI
# -----------------------------------------------------------------------------

# schematic-level variants of MS length, inverter ratio and photodiode area
sizing: $(VENV)/ready
	$(PYTHON) benches/optical_sensor/sizing.py

# the sensor benches on the extracted cell at every corner, temperature and supply
characterise: $(VENV)/ready build/extracted/optical_sensor.spice
	$(PYTHON) benches/optical_sensor/characterise.py

# flip currents of dfxtp_1 at every corner, and of every pair at tt
flipflop-table: $(VENV)/ready build/extracted/optical_sensor.spice build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
	$(PYTHON) benches/optical_sensor/flipflop_table.py

# gate length of the enlarged-inverter test bug, at every corner, temperature and supply
fault-sizing: $(VENV)/ready
	$(PYTHON) benches/optical_sensor/fault_sizing.py

# laser fault map: 0.25 um grid at tt, 1 um grids at the least-flip and highest-threshold corners,
# each at 100, 10 and 5 ns, with the pictures of doc/fault_map.rst (about 110 CPU minutes)
MAP_RUN = $(PYTHON) benches/fault_map/fault_map.py --widths 100,10,5 --command "make fault-map"
MAP_PLOT = $(PYTHON) -m taclight.laser.map_plot

fault-map: $(MAP_INPUTS)
	mkdir -p doc/figures
	$(MAP_RUN) --step 0.25 --out build/fault_map/tt_025um --table doc/fault_map_tt.csv
	$(MAP_RUN) --step 1 --corner sf,-40,1.62 --out build/fault_map/sf_1um --table doc/fault_map_sf.csv
	$(MAP_RUN) --step 1 --corner fs,125,1.98 --out build/fault_map/fs_1um --table doc/fault_map_fs.csv
	$(MAP_PLOT) doc/fault_map_tt.csv --out-dir doc/figures --prefix fault_map_tt \
	    --command "make fault-map (tt, 27 C, 1.8 V, 0.25 um grid)"
	$(MAP_PLOT) doc/fault_map_sf.csv --out-dir doc/figures --prefix fault_map_sf \
	    --command "make fault-map (sf, -40 C, 1.62 V, 1 um grid)"
	$(MAP_PLOT) doc/fault_map_fs.csv --out-dir doc/figures --prefix fault_map_fs \
	    --command "make fault-map (fs, 125 C, 1.98 V, 1 um grid)"

# six spots in batches and one ngspice process a transient (about 10 CPU minutes)
fault-map-benchmark: $(MAP_INPUTS)
	$(PYTHON) benches/fault_map/benchmark.py --out build/fault_map/benchmark > doc/fault_map_benchmark.txt.part \
	    || { cat doc/fault_map_benchmark.txt.part; rm -f doc/fault_map_benchmark.txt.part; exit 1; }
	mv doc/fault_map_benchmark.txt.part doc/fault_map_benchmark.txt
	@cat doc/fault_map_benchmark.txt

# monitor bias benches on the schematic at every corner, temperature and supply (about 5 CPU minutes),
# then the tables of doc/monitor.rst from the csv
monitor-bias: $(VENV)/ready build/netlist/monitor_bias.spice
	$(PYTHON) -m taclight.monitor.bias --netlist build/netlist/monitor_bias.spice --table doc/monitor_bias.csv
	$(PYTHON) -m taclight.monitor.tables --table doc/monitor_bias.csv --out doc/monitor_bias_tables.rst

# monitor ring and start-up benches on the schematic at every corner, at -40, 27
# and 125 C and both supply ends and at 27 C, 1.8 V, and one ring run with a
# 0.05 ns step (about 4 CPU hours, 40 minutes on 8 cores)
monitor-ring: $(VENV)/ready build/netlist/monitor.spice
	status=0; $(PYTHON) -m taclight.monitor.ring --netlist build/netlist/monitor.spice --table doc/monitor_ring.csv \
	    $(MONITOR_RING_FLAGS) || status=$$?; \
	test $$status -lt 2 || exit 1; \
	$(PYTHON) -m taclight.monitor.ring_tables --table doc/monitor_ring.csv --out doc/monitor_ring_tables.rst || exit 1; \
	$(PYTHON) -m taclight.monitor.classes --table doc/monitor_ring.csv --out doc/monitor_classes.rst || status=1; \
	exit $$status

# gate-source voltages of standard and low-threshold PMOS at -40 C, the reason for pfet_01v8_lvt
monitor-headroom: $(VENV)/ready
	$(PYTHON) -m taclight.monitor.headroom

# specification table of the datasheet, from the last signoff run
datasheet: $(VENV)/ready
	$(PYTHON) -m taclight.datasheet signoff/optical_sensor.toml doc/optical_sensor_rows.rst

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# every step runs, so that one failure still shows the others; each prints its time
test:
	@status=0; for target in all pytest laser coarse-map own-checks signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$target || status=1; \
	    echo "== make $$target: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pytest: $(VENV)/ready build/extracted/photodiode.spice build/extracted/optical_sensor.spice \
        build/extracted/sky130_fd_sc_hd__dfxtp_1.spice
	$(PYTHON) -m pytest -q tests

# single-spot laser benches on the extracted sensor and dfxtp_1, tt, 27 C, 1.8 V
LASER_INPUTS = $(VENV)/ready build/gds/optical_sensor.gds build/extracted/optical_sensor.spice \
               build/extracted/sky130_fd_sc_hd__dfxtp_1.spice

laser: build/laser/alarm_spot.txt build/laser/flip_spot.txt
	@cat $^

build/laser/%.txt: benches/laser/%.py $(LASER_INPUTS) $(wildcard taclight/laser/*.py)
	mkdir -p $(@D)
	$(PYTHON) $< > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

# laser fault map on a 1 um grid, tt, 27 C, 1.8 V, 100 and 10 ns
MAP_INPUTS = $(LASER_INPUTS) $(wildcard taclight/laser/*.py) doc/optical_sensor_flipflop_pairs.csv \
             doc/optical_sensor_flipflop.csv doc/optical_sensor_characterisation.csv

coarse-map: build/fault_map/tt_1um.txt
	@cat $<

build/fault_map/tt_1um.txt: benches/fault_map/fault_map.py $(MAP_INPUTS)
	mkdir -p $(@D)
	$(PYTHON) $< --out build/fault_map/tt_1um --table build/fault_map/tt_1um.csv > $@.part \
	    || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

own-checks: size-check guard-check diode-check junction-check hand-check monitor-startup-check

# stands in for signoff's height row, which measures the rail and well overhang
size-check: $(GDS)
	@for cell in $(ROW_CELLS); do \
	    $(PYTHON) -m taclight.checks.cell_size build/gds/$$cell.gds $$cell signoff/$$cell.limits.toml || exit 1; \
	done

# bias start-up at three corners; fails when a run ends in the leakage state
monitor-startup-check: $(VENV)/ready build/netlist/monitor_bias.spice
	$(PYTHON) -m taclight.monitor.startup_check build/netlist/monitor_bias.spice

# cells that must sit inside a guard ring
GUARDED = current_mirror

guard-check: $(GDS)
	@for cell in $(GUARDED); do \
	    $(PYTHON) -m taclight.checks.guard_ring build/gds/$$cell.gds $$cell || exit 1; \
	done

build/extracted/photodiode.spice: build/gds/photodiode.gds cells/photodiode/photodiode.spice
	$(SIGNOFF) extract signoff/primitives.toml photodiode

build/extracted/optical_sensor.spice: build/gds/optical_sensor.gds cells/optical_sensor/optical_sensor.spice
	$(SIGNOFF) extract signoff/optical_sensor.toml optical_sensor

# the kit's flip-flop with its junction areas, for own runs of the flip-flop bench
build/extracted/sky130_fd_sc_hd__dfxtp_1.spice:
	$(SIGNOFF) extract signoff/optical_sensor.toml sky130_fd_sc_hd__dfxtp_1

# stands in for the perimeter half of the photodiode's LVS, which signoff does not compare
diode-check: build/extracted/photodiode.spice
	$(PYTHON) -m taclight.checks.diode_perimeter cells/photodiode/photodiode.spice $< photodiode

# pd2nw junction capacitance of the extracted cell against the hand calculation
junction-check: build/extracted/photodiode.spice
	$(PYTHON) -m taclight.checks.junction_cap

# 10 ns threshold, sense capacitance and least flip current of the characterisation tables, and the
# laser benches, and the monitor bias's PTAT current, VRING and drives, against hand calculations and second simulations
hand-check: build/netlist/monitor_bias.spice build/extracted/optical_sensor.spice build/extracted/sky130_fd_sc_hd__dfxtp_1.spice \
            build/laser/alarm_spot.txt build/laser/flip_spot.txt
	$(PYTHON) -m taclight.hand_checks
	$(PYTHON) -m taclight.monitor.hand_check build/netlist/monitor_bias.spice

signoff:
	@status=0; for config in $(ROW_CELLS) primitives monitor; do \
	    $(SIGNOFF) run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	    tail -n 1 build/signoff-$$config.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
