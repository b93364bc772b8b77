=========
Fault map
=========

.. sectnum::
   :suffix: .

Placement
=========

The map places the optical sensor and sky130_fd_sc_hd__dfxtp_1 abutted in one row. The sensor sits at x = 0 to 5.06 um and the flip-flop at x = 5.06 to 12.42 um, both 2.72 um tall, and both are read from GDS at run time (``build/gds/optical_sensor.gds`` and the kit's GDS, which is never copied). Junctions, nets and weights follow the laser model (doc/laser_model.rst). The map is ``taclight/laser/fault_map.py`` and its bench ``benches/fault_map/fault_map.py``.

The sensor is turned so that its photodiode lies nearest the flip-flop. The photodiode (the p+ source of MS on SN, 1.0016 um2) is almost centred in the cell, and its area centroid lies at x = 2.551 um as drawn and at 2.509 um mirrored, so the sensor is placed as drawn. That also keeps MD's n+ drain, which works against the photodiode on SN, on the far side of the photodiode. The protected distance is measured from the centroid, (2.551, 2.006) um. dfxtp_1 is placed as drawn. A placer may also mirror it, which brings its output stage next to the sensor, and that placement is not mapped (design review FM1).

Spots, grid and searches
========================

The spot is the laser model's 1 um Gaussian. Its centre steps from (-1, -1) um in equal steps in x and y up to the far edge of the 1 um border, 1 um in ``make test`` (15 by 5 spots, 75 in all) and 0.25 um in ``make fault-map`` (58 by 19 spots, 1102 in all). The last column and line fall short of the border's far edge by less than one step (0.42 um in x and 0.72 um in y on the 1 um grid), where no junction lies.

At each spot the map finds, for each held state of the flip-flop (CLK = 0 and 1, Q = 0 and 1, D held at Q) and each pulse width, the least strength S that leaves Q changed 30 ns after the flat top ends, and for each width the least S that takes ALARM_B below VDD/2 between 0.1 ns before the light and 5 ns after the flat top. The widths are 100 and 10 ns, and 5 ns in ``make fault-map`` as a stretch figure. The light starts at 20 ns with P(t) of the laser model.

Strengths lie on a grid S_k = 1 uA/um2 * 1.02^k. A search starts at its first guess, steps away from it by 1, 2, 4 ... grid steps until the event is bracketed, and bisects the bracket down to neighbouring steps. It returns the least k with the event, so its result does not depend on the guess as long as the event is monotone in S. A flip counts only where Q also flips one step above, so every flip found holds 2 % above and was absent 2 % below. A flip seen at k that does not hold at k + 1 is a latch left near its metastable point. It is kept as unsettled, printed apart, and decides no figure.

The limits of the searches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Limit
     - Value
   * - flip ceiling
     - 1 mA / max A_j over both cells' junctions at the spot (1 mA in the largest junction at g = 1)
   * - alarm ceiling
     - 10 times the spot's least flip strength over the four states at that width, or the flip ceiling where nothing flips
   * - search range
     - from the greatest grid strength at or below the ceiling down 698 steps (a factor of 1e6)
   * - not reached
     - no event at the top of the range, a recorded result ('none' in the tables)
   * - runs
     - at most 60 transients a search

Decks and batches
=================

The two cells share only the ideal supply and bulk sources (VPWR, VGND, VPB, VNB), and a junction source reads the laser's strength, pulse and weight nodes without loading them. A junction of one cell therefore changes no node of the other. A flip deck holds dfxtp_1 alone with all 30 of its junction sources, and an alarm deck the sensor alone with its 9. The alarm does not depend on the flip-flop's held state, so it is searched once a spot and width. ``tests/test_fault_map_runs.py`` shows that a full-row alarm search gives the same strength with CLK 0, Q 0 and with CLK 1, Q 1, and ``make hand-check`` compares the map's flip at the slave drain and alarm at the MS source with the full-row single-spot benches (section 7).

Each junction's A_j is the voltage of a DC source of its own. A batch is four spots, one ngspice process with one thread, whose control loop moves the spot by ``alter`` of those sources, sets the held state by ``alter`` of D and CLK, sets the width by ``alter`` of the pulse, and runs every search of its spots. The map runs the flip batches first and then the alarm batches, whose ceilings come from the flips, each spread over the cores by a process pool. ``run_map`` takes any ``concurrent.futures`` executor, so the same batches go to a dask.distributed cluster through ``client.get_executor()``. ``tests/test_fault_map_runs.py`` runs three batches on a LocalCluster of two workers and gets every outcome of the local pool exactly.

Before each light the deck checks that Q holds its state and that ALARM_B is high, and a run fails otherwise. A test plants D opposite to Q, and one reads a node that is low before the light, and both must stop the run.

First guesses and floors
========================

A flip search starts from the single-junction flip currents of the flip-flop bench (doc/optical_sensor_flipflop_pairs.csv, at tt, scaled to the corner by the ratio of the corner's least flip current in doc/optical_sensor_flipflop.csv). For each pair of the held state, the guess is the pair's current over the node's effective weight, the pushing junctions' A_j at full reverse bias less the opposing ones' at none, and the least over the pairs is taken. An alarm search starts from the pulse threshold over SN's effective weight (doc/optical_sensor_characterisation.csv). The 10 and 5 ns searches start from the found 100 and 10 ns results, the flip at the same step and the alarm moved by the ratio of the thresholds.

Three floors keep searches out of the batches. The first two were set by this map, and the third is the laser model's.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Floor
     - Rule and reason
   * - reach
     - A spot whose largest A_j is below pi c1 / 1000 = 1.133e-3 um2 is out of reach. At its ceiling it would put over 1 A into the silicon (doc/laser_model.rst section 6).
   * - flip-flop
     - The flip searches at a spot are not reached where the summed current of all 30 flip-flop junctions at the flip ceiling, with g at full supply, is below a tenth of the corner's least single-junction flip current (22.87 uA at tt, 27 C, 1.8 V). Every node's photocurrent is part of that sum, and a flip needs a node pushed past its restoring current. The tenth leaves room for nodes that help each other, for the pairs that the bench did not search, and for P(t)'s longer charge.
   * - sensor
     - The alarm searches at a spot are not run where the summed current of the sensor's 9 junctions at the alarm ceiling is below a tenth of the pulse threshold at the width (0.03446, 0.3377 and 0.6776 uA at 100, 10 and 5 ns at tt). SN is the sensor's only undriven node, and the threshold is the least current into it that raises the alarm. One width above the floor runs every width of the spot.

Each map checks its floors against what it found. It fails if any found flip came with a summed flip-flop current below twice the floor's share of the least flip current, or any alarm with a summed sensor current below twice the share of the threshold. Two runs back the floors at their edge. ``tests/test_fault_map_runs.py`` moves a spot from over the sensor towards the flip-flop until it lies just inside the flip-flop's floor, and Q does not flip at the ceiling in any of the four states. It moves another from the flip-flop towards the sensor until it lies just inside the sensor's floor, and the alarm does not come at the ceiling.

Figures
=======

The figures below were printed by ``make fault-map`` into the headers of doc/fault_map_tt.csv (0.25 um grid at tt, 27 C, 1.8 V), doc/fault_map_sf.csv (1 um grid at sf, -40 C, 1.62 V, the least flip current) and doc/fault_map_fs.csv (1 um grid at fs, 125 C, 1.98 V, the highest alarm threshold), on libs.tech/combined. Strengths are in uA/um2 and distances in um from the photodiode's centre. The grid-safe distance is the protected distance less half the grid's diagonal.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, 100 ns
     - tt, 10 ns
     - tt, 5 ns
     - sf, 100 / 10 / 5 ns
     - fs, 100 / 10 / 5 ns
     - 1 um tt, 100 / 10 ns
   * - least flip strength
     - 135.8
     - 135.8
     - 135.8
     - 93.2 / 93.2 / 95.1
     - 318.2
     - 214.1
   * - where (x, y), state
     - (10, 0.5), CLK 0, Q 1
     - (10, 0.5), CLK 0, Q 1
     - (10, 0.5), CLK 0, Q 1
     - (10, 0), CLK 0, Q 1
     - (10, 0), CLK 0, Q 1
     - (10, 0), CLK 0, Q 1
   * - alarm there
     - none below 1358
     - none below 1358
     - none below 1358
     - none below 932 / 932 / 951
     - none below 3182
     - none below 2141
   * - spots that flip Q
     - 392 of 1102
     - 392
     - 392
     - 22 of 75
     - 22 of 75
     - 22 of 75
   * - of them with the alarm first
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - share of spots where a flip comes first
     - 0.356
     - 0.356
     - 0.356
     - 0.293
     - 0.293
     - 0.293
   * - nearest flipping spot
     - 3.907
     - 3.907
     - 3.907
     - 4.449
     - 4.449
     - 4.449
   * - farthest spot with an alarm
     - 3.526
     - 3.526
     - 3.526
     - 3.166
     - 2.475
     - 2.475
   * - protected distance
     - 3.907
     - 3.907
     - 3.907
     - 4.449
     - 4.449
     - 4.449
   * - grid-safe distance
     - 3.730
     - 3.730
     - 3.730
     - 3.742
     - 3.742
     - 3.742
   * - spots with an unsettled flip that would change the verdict
     - 1 (least at 5295)
     - 1 (least at 8861)
     - 1 (least at 8861)
     - 0
     - 0
     - 0

The last column is ``make coarse-map`` as ``make test`` runs it (build/fault_map/tt_1um.txt). The protected distance is the same at every width at each corner, so the datasheet's protected distance, the least over the widths, is 3.907 um at tt on the 0.25 um grid (3.730 um grid-safe) and 4.449 um at sf and fs on the 1 um grid (3.742 um grid-safe). The 1 um grid overstates both the distance and the least flip strength against the 0.25 um grid, by 14 % and 58 % at tt.

No spot that flips Q raises the alarm at a lower strength, at any corner or width. The 1 um spot is narrower than the gap between the photodiode and the flip-flop's junctions, so the alarm comes only within 3.5 um of the photodiode's centre and the nearest flip only beyond 3.9 um. The protected distance is therefore the distance to the nearest spot that flips Q below the ceiling, and it moves with the ceiling, not with the sensor. At tt that spot, (6.25, 0.75) with CLK 0 and Q 0, drives the clock node a_193_47 below ground with about 930 uA, three grid steps under the ceiling. The flip strength is the same at 100, 10 and 5 ns, because the latches regenerate within the pulse, while the alarm needs about ten times more at 10 ns than at 100 ns.

Some alarms near the flip-flop come from the inverter's n+ drain on ALARM_B, not from SN. At (4.75, -0.75) ALARM_B falls at about 0.21 A/um2 at every width with SN at rest, and only while the light is on. Such an alarm meets the specification's definition and is counted, and the tables do not mark it (design review FM6).

One spot at tt, (11, -0.5) with CLK 1 and Q 1, showed flips that did not hold 2 % above, below its counted flip. The least such strength is 5295 uA/um2 at 100 ns and 8861 uA/um2 at 10 and 5 ns, and no alarm comes there, so the spot is unprotected either way. The search counts only flips that hold, and monotonicity of that event in S is assumed. A review's four sweeps of real flips were monotone, and one other sweep showed flips at every second step below a steady edge 17 % higher (design review FM5).

Pictures
========

One picture a width and corner is in doc/figures, written by ``make fault-map`` with ``taclight/laser/map_plot.py`` from the tables, each naming its command in its footer. Each has three panels over the outlines of both cells: the least flip strength over the four held states, the least alarm strength, and the unprotected spots. Grey spots did not reach the event below the ceiling, and the star marks the photodiode's centre.

.. figure:: figures/fault_map_tt_100ns.png

   100 ns at tt, 27 C, 1.8 V, 0.25 um grid (``make fault-map``).

.. figure:: figures/fault_map_tt_10ns.png

   10 ns at tt, 27 C, 1.8 V, 0.25 um grid (``make fault-map``).

.. figure:: figures/fault_map_tt_5ns.png

   5 ns at tt, 27 C, 1.8 V, 0.25 um grid (``make fault-map``).

The 1 um maps are in fault_map_sf_100ns.png, fault_map_sf_10ns.png, fault_map_sf_5ns.png and the same three names with fs.

Benchmark, checks and CPU time
==============================

``make fault-map-benchmark`` (``benches/fault_map/benchmark.py``) maps six spots, (2, 2), (4, 2), (6, 1), (8, 0), (10, 0) and (11, 2) um, at tt, 27 C, 1.8 V and 100 and 10 ns, once in batches of three spots and once with one ngspice process a transient, on a pool of eight workers. Both forms take the same steps, and the run fails unless every outcome agrees. The figures of one run (doc/fault_map_benchmark.txt) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Form
     - Wall time (s)
     - CPU time (s)
     - Transients
   * - batches, one ngspice process a batch
     - 22.0
     - 32.6
     - 129
   * - one ngspice process a transient
     - 356.2
     - 525.5
     - 129
   * - ratio
     - 16.2
     - 16.1
     -

Each ngspice process spends about 3.4 s loading the model library, against 0.05 to 0.3 s a transient, so batching is what keeps the map inside its budget.

The map's figures are checked against second simulations. ``make hand-check`` runs the map's runner at the spots of the single-spot benches of the laser model, whose decks hold the whole row and whose searches bisect on their own grid. At tt, 27 C, 1.8 V the flip on the p+ drain of a_891_413 (CLK 0, Q 0) is 623.8 uA/um2 from dfxtp_1 alone against 628.3 from the full row at both widths, and the alarm at the MS source 0.05662 and 0.5 uA/um2 from the sensor alone against 0.05602 and 0.4917, ratios 0.993, 1.011 and 1.017 (bound 2.5 %, two searches to 2 %). The figure logic (least flip, alarm there, share and protected distance) is checked on a three-spot map whose junction areas and thresholds are written in ``tests/test_fault_map.py``.

The CPU time of each form of the map is listed below, as printed by the bench (``map_cpu_s``, the ngspice runs' user and system time) on the 8-core development machine.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Map
     - Spots
     - Searches run
     - Transients
     - CPU time
   * - ``make coarse-map``, 1 um, tt, 100 and 10 ns
     - 75
     - 374
     - 1009
     - 256.7 s
   * - ``make fault-map``, 0.25 um, tt, 100, 10 and 5 ns
     - 1102
     - 9489
     - 24492
     - 5790 s
   * - ``make fault-map``, 1 um, sf, -40 C, 1.62 V
     - 75
     - 561
     - 1636
     - 358.7 s
   * - ``make fault-map``, 1 um, fs, 125 C, 1.98 V
     - 75
     - 558
     - 1467
     - 299.4 s

The 1 um map at tt stays within its budget of 8 CPU minutes.

Opened photodiode
=================

The planted fault photodiode_opened (``tests/faults/photodiode_opened.patch``) stops the li1 strap of SN short of the MS source, so the photodiode keeps its contacts but no longer reaches SN. ``tests/test_fault_map_runs.py`` applies it to a copy of the project, rebuilds the copy's GDS and extracts it. ``signoff extract`` refuses the patched cell because it no longer matches the schematic, so the test renames MS's source node in the copy's schematic before extracting. The copy's map reads the sensor's nets from the extracted netlist alone (``placement(root, schematic=False)``). At the 1 um grid's spot on the MS source, (3, 2) um, no alarm comes below the ceiling at 100 or 10 ns, while the good build raises it there at both widths. The opened photodiode therefore shows on the map as a blind sensor.
