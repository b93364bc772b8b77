# taclight sensors

Laser fault injection sensor cells for SKY130, placed among the
sky130_fd_sc_hd cells they protect. The cells are drawn with `taclight`, the
project's layout library on laygo2, and signed off with `signoff`.

## Cells

The sizes below were printed by `make` (the line `optical_sensor: ... sites`),
from `cells/optical_sensor/sizes.toml` as committed.

| cell | what it is | size | sites |
|---|---|---|---|
| optical_sensor | four-transistor optical sensor (MD reset, MS photodiode and recovery, MN/MP alarm inverter), tapless row cell | 5.06 um x 2.72 um | 11 |

The sensor's ports follow the kit's conventions.

| port | direction | meaning |
|---|---|---|
| EN_B | input | high resets the sensing node SN to ground, low arms the sensor |
| ALARM_B | output | low while light has raised SN above the inverter trip point |
| VPWR, VGND | supply | met1 rails on the cell's top and bottom edges |
| VPB, VNB | bulk | n-well and substrate, tied by the row's tap cells |

Each cell has a folder under `cells/` with its xschem schematic, the netlist
written from the schematic (committed), the layout generator `layout.py` and
its `sizes.toml`. The optical sensor also has its symbol, the LEF abstract
written by Magic from the GDS (committed) and a behavioural Verilog model.
Its datasheet is `doc/optical_sensor.rst`. ALARM_B clears by itself after the
light, so it must set an asynchronous latch in the protected logic.

The sensor's benches are ngspice decks in `benches/optical_sensor/`: the
pulse thresholds (`pulse.sp`), the dark margin and supply current (`dark.sp`),
the alarm width after a strike (`recovery.sp`) and the flip currents of
sky130_fd_sc_hd__dfxtp_1 against the alarm thresholds (`flipflop.sp`), which
`signoff` runs on the extracted cells, and `model_tb.v`, the Icarus
testbench of the Verilog model. In a logic simulation a strike is the task call
`dut.light(duration_ns)`.

The laser model of `taclight.laser` (`doc/laser_model.rst`) puts a current
source on every source and drain junction of the built sensor and of
sky130_fd_sc_hd__dfxtp_1, read from the kit's GDS, with the spot profile, bias
factor and pulse of the LFI assessment paper's model. Its two single-spot
benches in `benches/laser/` find the least laser strength that raises the
alarm with the spot on the photodiode (`alarm_spot.py`) and that flips the
flip-flop with the spot on its slave node's p+ drain (`flip_spot.py`);
`make laser` runs both at tt, 27 C, 1.8 V and prints their figures.

The fault map (`benches/fault_map/fault_map.py`, datasheet
`doc/fault_map.rst`) places the sensor beside dfxtp_1 in one row and steps the
spot over both cells and a 1 um border. At each spot it finds the least
strength that flips Q in each held state and the least that raises the alarm,
at each pulse width, and gives the protected distance around the photodiode.
Spots run in batches, one ngspice process a batch, on a process pool or on a
dask.distributed cluster through `client.get_executor()`. `make coarse-map`
runs the 1 um map at tt, 27 C, 1.8 V at 100 and 10 ns.

The temperature and process monitor (`cells/monitor`, schematic, symbol and
netlist, no layout yet) holds its bias (`cells/monitor_bias`), two identical
seven-stage current-starved rings (`cells/monitor_ring`) and a MODE decoder.
EN starts the rings; MODE_N and MODE_P select MODE n and MODE p (neither or
both: MODE both); OUT_PTAT and OUT_CONST go to the user's counters. The bias
gives the PTAT and constant currents, the regulated ring supply VRING and the
skew drives V_GN and V_GP, and runs whenever VPWR is up. Its benches in
`benches/monitor/` measure the bias alone (`bias.sp`, `bias_startup.sp`,
`supply_step.sp`), the whole monitor's start-up from a supply ramp
(`startup.sp`, the startup row) and the periods of every mode with their
blanking, edge shares and sensitivities (`ring.sp`). `signoff/monitor.toml`
runs the bias benches and the start-up on the schematic. The readout (the
temperature and the skew from the counts) is not built yet, so its rows stay
on `signoff/pending`. Its datasheet is `doc/monitor.rst`.

The layout primitives of `taclight.primitives` each have a test cell with
its own taps, signed off by `signoff/primitives.toml` and described in
`doc/primitives.rst`: device_row, matched_pair (common centroid),
interdigitated_pair, current_mirror (inside a guard ring), tap_row,
guard_ring and photodiode.

## Set-up

On a fresh machine with the tools listed below, two commands do everything:

    make        # builds every view of every cell into build/ and prints the cell sizes
    make test   # everything CI runs: pytest, the laser benches, the 1 um fault map, the own layout checks and signoff run on every configuration

`make` creates a Python virtual environment in `build/venv` and installs the
package with its dependencies from PyPI, among them laygo2 0.6.9 (pinned in
`pyproject.toml`). After a change to a schematic or layout, `make views`
copies the built netlists and LEF over the committed ones, and `make figures`
renders the cell pictures of the datasheets with KLayout.

Nine targets rewrite committed study results and run outside CI:

    make sizing          # sensor sizing study on schematic variants (about 50 CPU minutes)
    make characterise    # sensor benches on the extracted cell at every corner, temperature and supply
    make flipflop-table  # flip currents of dfxtp_1 at every corner, and of every pair at tt (about 12 CPU minutes)
    make fault-sizing    # gate length of the enlarged-inverter test bug (about 50 CPU minutes)
    make datasheet       # specification table of doc/optical_sensor.rst from the last signoff run
    make fault-map       # 0.25 um fault map at tt and 1 um maps at sf, -40 C, 1.62 V and fs, 125 C, 1.98 V, with pictures
    make fault-map-benchmark  # six map spots in batches against one ngspice process a transient
    make monitor-bias    # monitor bias benches at every corner, temperature and supply into doc/monitor_bias.csv (about 5 CPU minutes)
    make monitor-ring    # monitor ring and start-up benches at every corner into doc/monitor_ring.csv, and one 0.05 ns run (about 4 CPU hours)

`make monitor-headroom` prints the source-gate voltages that made the bias
use pfet_01v8_lvt.

The sensor's planted faults are patches in `tests/faults` (enlarged inverter
gates, SN shorted to ground, the photodiode cut from SN), which the faults
check of `signoff run signoff/optical_sensor.toml` applies to a copy of the
project. Each patch says in its first lines that it is a deliberate test bug.

## Tools

The project needs these tools on PATH, with the SKY130 kit (sky130A) under
`$PDK_ROOT`:

| tool | used for |
|---|---|
| python3 (3.11 or newer) | layout library, generators, tests |
| patch | applies the planted-fault patches to copies (fault sizing study, hand check) |
| xschem | netlist from the schematic |
| magic | LEF abstract |
| klayout | cell pictures (`klayout -zz`) |
| ngspice | the project's own bench runs (sizing study, characterisation, tests) |
| iverilog, vvp | compile and testbench of the Verilog model |
| signoff | the project's sign-off: DRC, LVS, extraction, LEF, specification rows |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which
CI prints. The limits and corners in `signoff/*.limits.toml` are copies of
the locked specification and are never edited here.

## Layout

| path | contents |
|---|---|
| taclight/tech | layer map, design-rule values named after the kit's deck rules, grids, templates |
| taclight/export | laygo2 design to klayout.db and GDS, Magic script for LEF |
| taclight/primitives | device row, matched pair, current mirror, tap row, guard ring, photodiode |
| taclight/checks | own layout checks (cell size, guard ring, diode perimeter) |
| taclight/laser | laser model: spot profile and pulse, junction map from GDS, decks and single-spot searches |
| taclight/monitor | monitor bias runs over corners, settling measures, hand check and start-up check |
| taclight/bench.py, hand_checks.py, datasheet.py, flipflop.py, fault_sizing.py | own ngspice runs, hand calculations of the sensor's figures, datasheet tables, the flip-flop bench's pair lines, the steps and tables of the enlarged-gate fault |
| cells/NAME | schematic, netlist, layout generator and sizes; the sensor's symbol, LEF and Verilog |
| benches/NAME | ngspice decks and scripts of each block's benches |
| signoff | sign-off configurations, locked limits, pending list |
| doc | design notes and the review table |
| tests | pytest suites, with inputs in tests/cases and planted-fault patches in tests/faults |
