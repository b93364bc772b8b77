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

The layout primitives of `taclight.primitives` each have a test cell with
its own taps, signed off by `signoff/primitives.toml` and described in
`doc/primitives.rst`: device_row, matched_pair (common centroid),
interdigitated_pair, current_mirror (inside a guard ring), tap_row,
guard_ring and photodiode.

## Set-up

On a fresh machine with the tools listed below, two commands do everything:

    make        # builds every view of every cell into build/ and prints the cell sizes
    make test   # everything CI runs: pytest, the own layout checks and signoff run on every configuration

`make` creates a Python virtual environment in `build/venv` and installs the
package with its dependencies from PyPI, among them laygo2 0.6.9 (pinned in
`pyproject.toml`). After a change to a schematic or layout, `make views`
copies the built netlists and LEF over the committed ones, and `make figures`
renders the test cell pictures of `doc/primitives.rst` with KLayout.

## Tools

The project needs these tools on PATH, with the SKY130 kit (sky130A) under
`$PDK_ROOT`:

| tool | used for |
|---|---|
| python3 (3.11 or newer) | layout library, generators, tests |
| xschem | netlist from the schematic |
| magic | LEF abstract |
| klayout | test cell pictures (`klayout -zz`) |
| iverilog | compile test of the Verilog models |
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
| cells/NAME | schematic, netlist, layout generator and sizes; the sensor's symbol, LEF and Verilog |
| benches/NAME | ngspice decks of each block's benches |
| signoff | sign-off configurations, locked limits, pending list |
| doc | design notes and the review table |
| tests | pytest suites, with inputs in tests/cases |
