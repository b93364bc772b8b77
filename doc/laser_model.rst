===========
Laser model
===========

.. sectnum::
   :suffix: .

Model
=====

A laser strike is modelled as a current source across every reverse-biased source and drain junction that the layouts draw, after section III of the LFI assessment paper ("Laser Fault Injection Vulnerability Assessment and Mitigation with Case Study on PG-TVD Logic Cells"). For junction j and a spot centred at (x0, y0) the current is

.. code-block:: text

   I_j(t) = S * A_j(x0, y0) * g(V_j) * P(t)

An n+ junction in the p-substrate sinks current from its node to VNB, and a p+ junction in the n-well sources current from VPB into its node. The model is ``taclight/laser/model.py``, the junction map ``taclight/laser/junctions.py`` and the decks ``taclight/laser/deck.py``.

The terms are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Term
     - Meaning
     - Value
   * - S
     - laser strength, the photocurrent density at the spot centre
     - A/um2, found by search
   * - alpha(d)
     - spot profile, beta exp(-d^2 / c1) + gamma exp(-d^2 / c2), d in um from the centre
     - beta = 1, gamma = 0, c1 = 0.25 um2 / ln 2 = 0.36067 um2, so alpha(0.5 um) = 0.5 (a 1 um spot)
   * - A_j
     - integral of alpha over the junction's drawn area
     - um2, at most pi c1 = 1.1331 um2
   * - g(V)
     - reverse-bias factor (1 + k max(V, 0)) / (1 + 1.8 k), V the junction's reverse bias
     - k = 0.3 /V; 1 at 1.8 V, 0.649 at and below 0 V
   * - P(t)
     - pulse shape of unit height
     - 1 ns linear rise, flat for the pulse width, then exp(-t / 1 ns)

Spot profile and junction weight
================================

For a rectangle from (x1, y1) to (x2, y2) the weight has the closed form

.. code-block:: text

   A = pi c1 / 4 * (erf((x2 - x0) / sqrt(c1)) - erf((x1 - x0) / sqrt(c1)))
                 * (erf((y2 - y0) / sqrt(c1)) - erf((y1 - y0) / sqrt(c1)))

A junction that is no rectangle is split into non-overlapping rectangles, and their weights add. A 1 um square centred on the spot has A = 0.6561 um2, 58 % of the spot's whole integral.

Pulse
=====

P(t) rises linearly over 1 ns from the start of the light, stays at 1 for the pulse width W and then decays with a 1 ns time constant. The exponential tail is the falling edge, with no linear fall before it, so the width is the flat top as in the specification's pulse. Its charge is W + 1.5 ns, 11.5 ns at W = 10 ns. The specification's pulse bench uses a rectangle with 100 ps edges, whose charge is W + 0.1 ns, so the laser's pulse carries 14 % more charge at 10 ns and 1.4 % more at 100 ns (finding D30 estimated about 10 % at 10 ns). The decks write P(t) as a PWL source with the tail sampled every 0.1 ns for 12 ns. ngspice integrates that source to 11.5 ns within 0.2 % (``tests/test_laser_model.py``).

Junctions
=========

Junctions are read with klayout.db from the built sensor (``build/gds/optical_sensor.gds``) and from sky130_fd_sc_hd__dfxtp_1 in the kit's GDS, at run time. A junction is diffusion with its n or p implant, less poly. Each is given the net of the netlist that ``signoff extract`` writes from the same layout. The layout's own connectivity (diffusion, licon, li1, mcon, met1 and their labels) and its gates are matched to that netlist's devices with KLayout's netlist comparer, so a diffusion between two gates with no contact (a_592_47, a_1017_47, a_561_413 and a_975_413 of dfxtp_1) takes the net of the device terminals it joins. The flip-flop's nets are then given the names of the kit's SPICE netlist (a_891_413 is a_891_413#), and the sensor's the names of its schematic, from a second comparison of the same layout netlist.

The junction counts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Cell
     - n+ in p-substrate
     - p+ in n-well
     - Width used for the row
   * - optical_sensor
     - 5
     - 4
     - 5.06 um, its prBoundary
   * - sky130_fd_sc_hd__dfxtp_1
     - 15
     - 15
     - 7.36 um, the SIZE of its macro in the kit's LEF

The photodiode is the p+ source of MS on SN, 1.0016 um2 drawn as an L of two rectangles, and MD's n+ drain is the other junction on SN. Every transistor of the kit's netlist of dfxtp_1 has both of its junctions in the map (``tests/test_laser_junctions.py``).

Left out
========

The model leaves out the following, for the reasons given.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Left out
     - Reason
   * - the n-well to substrate junction
     - it carries current from VPWR to VGND and changes no node
   * - taps
     - neither cell has one; the row's tap cells tie VPB and VNB
   * - the paper's (a V + b) and W_coef terms (section III-B)
     - laser power and wafer thickness are folded into S, and g(V) keeps the rise with reverse bias, normalised to 1 at 1.8 V
   * - the paper's double-exponential pulse
     - it models picosecond pulses; the specification's widths are 5 to 100 ns
   * - a wide tail of the spot (gamma)
     - the plan's 1 um spot has none
   * - photocurrent in channels, and substrate or well potential shifts
     - the current sources act on junction nodes only, and the rails are ideal sources

The junction diodes and their capacitance are not part of the sources. They come with the extracted netlists, whose devices carry drain and source areas (finding D24), and they clamp a node driven into forward bias, where g holds its 0 V value.

Decks and searches
==================

A deck holds the sensor (instance xs) at x = 0 and dfxtp_1 (instance xff) abutted on its right at x = 5.06 um, both from the netlists of ``signoff extract``, with one behavioural source for each of their 39 junctions. EN_B falls at 10 ns, D is held at Q, CLK is pulsed at 2 ns and left at the held state's level, and ALARM_B and Q each carry 5 fF. The light starts at 20 ns, and gmin is 1e-15 S as in the sensor benches.

A search runs in one ngspice process with one thread for each width. It tries the ceiling, then a floor a million times lower, then log midpoints until the bracket is within 2 %, and prints the upper end. The alarm is ALARM_B below VDD/2 from 0.1 ns before the light to 5 ns after the flat top ends. A flip is Q changed 30 ns after the flat top ends, and a found flip is confirmed at 2 % above and below. A run fails if Q has not taken its held state or ALARM_B is low 0.1 ns before the light, or if a transient stops early.

The limits of a search are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Limit
     - Value
   * - ceiling
     - the strength at which the spot's largest junction carries 1 mA at g = 1, 1 mA / max A_j
   * - floor of reach
     - a spot whose largest A_j is below pi c1 / 1000 = 1.133e-3 um2 is out of reach and not simulated. At its ceiling it would put more than 1 A of photocurrent into the silicon under it, a thousand times the junction ceiling, where a single Gaussian with gamma = 0 no longer stands for a lens's tail.
   * - not reached
     - no event at the ceiling is a recorded result, printed as EVENT_reached = 0 with the ceiling as the strength
   * - at the floor
     - an event already at a millionth of the ceiling is printed as EVENT_at_floor = 1 with the floor as the strength, an upper bound only, and without confirmation runs

Single-spot benches
===================

``make laser`` runs ``benches/laser/alarm_spot.py`` and ``benches/laser/flip_spot.py`` at tt, 27 C, 1.8 V on libs.tech/combined, and ``make test`` runs it. The first puts the spot on the centre of the MS source's bounding box, the second on the centre of the p+ drain on slave node a_891_413 of dfxtp_1 with CLK = 0 and Q = 0, the pair that is known to flip. Both print every figure whatever the searches find, and ``make hand-check`` fails if that known pair has no least flip strength between the floor and the ceiling at either width.

The figures are listed below, as printed by ``make laser``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Spot on the MS source
     - Spot on a_891_413
     - Unit
   * - spot centre
     - (2.53, 1.998)
     - (9.65, 2.275)
     - um
   * - A_j of the junction under the spot
     - 0.6548
     - 0.1071
     - um2
   * - ceiling
     - 1527
     - 9334
     - uA/um2
   * - least alarm strength, 100 ns
     - 0.05602
     - not searched
     - uA/um2
   * - least alarm strength, 10 ns
     - 0.4917
     - not searched
     - uA/um2
   * - least flip strength, 100 ns
     - not reached (test)
     - 628.3
     - uA/um2
   * - least flip strength, 10 ns
     - not reached (test)
     - 628.3
     - uA/um2
   * - S A_j of that junction, 100 ns
     - 0.03668
     - 67.32
     - uA
   * - S A_j of that junction, 10 ns
     - 0.3220
     - 67.32
     - uA

The shares of the spot's weight below are sums of A_j over the 39 junctions of the row at each bench's spot, from ``taclight.laser.deck.weights``. At the photodiode 98.6 % of the spot's weight over all junctions falls on the MS source. The p+ source of MP on VPWR takes 1.3 % and the rest is under 0.1 %. At the slave drain the weight is spread: 32 % on the drain itself, 32 % on the p+ drain of a_634_159 and 26 % on a_975_413, so the spot flips Q at 67.3 uA on the drain where one source on that junction alone needs 94.3 uA. The flip strength is the same at 10 and 100 ns, because the latch regenerates within the pulse.

Both benches take ``--corner PROCESS,TEMP,VDD``. They were also run at the two other corners of the fault map, sf, -40 C, 1.62 V (least flip current) and fs, 125 C, 1.98 V (highest alarm threshold), as ``build/venv/bin/python benches/laser/alarm_spot.py --corner sf,-40,1.62`` and likewise, outside CI, each in its own run folder under build/laser. The figures are listed below with the pulse bench's thresholds at the same points (doc/optical_sensor_characterisation.csv).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Alarm S A_j, 100 ns (uA)
     - Pulse bench, 100 ns (uA)
     - Alarm S A_j, 10 ns (uA)
     - Pulse bench, 10 ns (uA)
     - Flip S, 100 and 10 ns (uA/um2)
     - Flip S A_j (uA)
   * - tt, 27 C, 1.8 V
     - 0.03668
     - 0.03446
     - 0.3220
     - 0.3377
     - 628.3
     - 67.32
   * - sf, -40 C, 1.62 V
     - 0.02801
     - 0.02578
     - 0.2492
     - 0.2576
     - 748.8
     - 80.22
   * - fs, 125 C, 1.98 V
     - 0.1065
     - 0.09064
     - 0.4511
     - 0.4602
     - 454.5
     - 48.70

At fs, 125 C, 1.98 V the laser needs 17 % more than the pulse bench at 100 ns, because the trip point is highest there and g falls furthest before SN reaches it.

The spot on MD's drain, the spot on the MS source searched for a flip, which never reaches its ceiling, and a spot 20 um from both cells, which is out of reach for both events, are cases of ``tests/test_laser_deck.py`` (findings D1 and D2).

Hand checks
===========

``make hand-check`` compares two laser figures with figures of the sensor's own benches at tt, 27 C, 1.8 V. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 20 28 10 10

   * - Figure
     - Laser model
     - Against
     - Ratio
     - Bound
   * - 100 ns alarm, S A_j of the MS source
     - 0.03668 uA
     - 0.03446 uA, 100 ns threshold of the pulse bench (doc/optical_sensor_characterisation.csv, ``make characterise``)
     - 1.064
     - 1 +- 0.30
   * - 100 ns flip with the source of the a_891_413 p+ drain alone and g = 1
     - 94.32 uA
     - 94.32 uA, ip_a_891_413 with CLK 0 and Q 0 in doc/optical_sensor_flipflop_pairs.csv (``make flipflop-table``)
     - 1.000
     - 1 +- 0.10

The laser's alarm needs 6 % more photocurrent than the pulse bench's because g falls from 1 to 0.85 as SN rises from ground to the 0.79 V trip point. The other junctions of the sensor carry only 1.4 % of the spot. The flip comparison runs the same bisection as the flip-flop bench, whose grid from 1 uA up it shares, so the figures agree to the printed digit. It checks the source's sense, its node in the extracted netlist and the held state.

CPU time
========

``make laser`` took 31.6 CPU seconds (18.8 s of wall time) for 52 transients in four ngspice processes, and the laser tests of ``make pytest`` (``tests/test_laser_*.py``) 17.9 CPU seconds, both measured with ``/usr/bin/time`` on the 8-core development machine.
