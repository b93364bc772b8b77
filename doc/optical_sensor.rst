==============
Optical sensor
==============

.. sectnum::
   :suffix: .

Circuit
=======

``optical_sensor`` detects a laser strike on the light itself. It is a row cell of sky130_fd_sc_hd, placed among the cells it protects, after the four-transistor sensor of the sub-Vt optical sensor paper. MD resets the sensing node SN, the source junction of MS to the n-well is the photodiode, and MN with MP form the alarm inverter.

The devices and their sizes are listed below. The sizes come from the study of section 4 and are kept in ``cells/optical_sensor/sizes.toml`` and the xschem schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 20 10 10 10 8 34

   * - Device
     - Type, W/L (um)
     - Drain
     - Gate
     - Source
     - Bulk
     - Role
   * - MD
     - nfet_01v8, 0.42/0.15
     - SN
     - EN_B
     - VGND
     - VNB
     - resets SN while EN_B is high
   * - MS
     - pfet_01v8, 0.42/1.5
     - VGND
     - EN_B
     - SN
     - VPB
     - photodiode (its 1.0 um2 source junction to the n-well) and weak recovery path
   * - MNa, MNb
     - nfet_01v8, 2 x 0.42/0.15
     - ALARM_B
     - SN
     - VGND
     - VNB
     - alarm inverter pull-down
   * - MP
     - pfet_01v8, 0.42/0.15
     - ALARM_B
     - SN
     - VPWR
     - VPB
     - alarm inverter pull-up

The ports follow the kit's conventions.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Meaning
   * - EN_B
     - input
     - active-low enable. High resets SN to ground and holds ALARM_B high, low arms the sensor. Must be high while the supply comes up.
   * - ALARM_B
     - output
     - low while light has raised SN above the inverter trip point
   * - VPWR, VGND
     - supply
     - met1 rails at the cell's top and bottom edges
   * - VPB, VNB
     - bulk
     - n-well and substrate, tied by the row's tap cells

Operation
=========

While EN_B is high, MD holds SN at ground. When EN_B falls, SN is left about 80 to 115 mV below ground by the coupling of the EN_B edge through MD and MS (pulse bench on the extracted cell, every corner of ``signoff run signoff/optical_sensor.toml``). Light on the MS source junction drives a photocurrent from VPB into SN. When SN passes the trip point of the inverter, ALARM_B falls.

Hold EN_B high while the supply comes up, and clear the alarm latch after that first reset. A sensor armed during the supply ramp is not reset: SN follows the ramp and ALARM_B can fall in the dark.

MS has its gate on EN_B, so it conducts in weak inversion while the sensor is armed. After the light stops it pulls SN back below the trip point, and ALARM_B rises by itself, from about 0.1 us after a 100 ns pulse at hot, fast corners to more than 1 ms at sf, -40 C (``make characterise``, section 6). **ALARM_B must therefore set an asynchronous latch in the protected logic**, a set-reset latch or the asynchronous set of a flip-flop. Sampling ALARM_B at the next reset is not enough, because a strike early in the reset period has usually cleared by then.

In the dark, junction leakage lifts SN slowly, and most at 125 C. The sensor is reset every 10 us, the period at which the dark margin of row 4 is specified. SN is at most 29 mV above ground 10 us after EN_B falls at every corner, and reaches 188 to 524 mV after 100 us at 125 C (``make characterise``, every process corner and supply, section 6), so a longer period needs the reset policy of the temperature monitor.

Layout
======

The cell is 11 sites wide (5.06 um) and one row high (2.72 um), tapless like the kit's cells. MS and MP sit in the n-well, MD and the two fingers of MN below it. The SN diffusion of MS is L-shaped: the full 0.42 um channel height runs 1.07 um to the right of the gate, and a lower part steps down to 1.51 um. The shape is the one ``cells/optical_sensor/layout.py`` draws from ``sizes.toml``. Magic extracts it as MS's SN terminal with 1.00 um2 and 4.09 um (``signoff extract signoff/optical_sensor.toml optical_sensor``), and those values are in the schematic. The n-well overhangs the boundary by 0.19 um on each side, so the cell measures 5.44 um over every drawn layer. EN_B and ALARM_B are li1 pins on track crossings, and SN is labelled on li1 in the top cell.

.. figure:: figures/optical_sensor.png
   :width: 70%

   The cell as drawn by ``cells/optical_sensor/layout.py``, rendered by ``make figures``.

Sizing study
============

MS length, the inverter ratio and the area of the MS source diffusion were swept together on schematic-level variants of the cell. MS length sets the trade between the alarm thresholds (a strong MS needs more photocurrent) and the recovery and dark drift. The ratio moves the trip point, which is highest at fs (slow NMOS, fast PMOS in this kit), 125 C, 1.98 V, where row 1 is hardest, and lowest at sf, -40 C, 1.62 V, where the dark margin is smallest. The photodiode area adds capacitance to SN, which raises the 10 ns threshold, and collects laser current in proportion to its area.

The swept values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Values
   * - MS length
     - 1.0, 1.5, 2.0, 2.5, 3.0 um, width 0.42 um
   * - inverter
     - MP at twice MN (0.84/0.42 um, the paper's ratio), equal widths (0.42 um), MN at twice MP (two fingers of 0.42 um against 0.42 um)
   * - photodiode area
     - minimum (0.12 um2, the contacted region), 0.5 um2 and 1.0 um2, with the perimeter of an L-shaped region

Each variant ran the pulse bench at fs, 125 C, 1.98 V, the dark bench at sf, -40 C, 1.62 V and at every process corner at 125 C, 1.98 V, and the recovery bench at tt at -40, 27 and 125 C and at sf, -40 C, 1.62 V and fs, 125 C, 1.98 V. The table below was made by ``make sizing`` (``benches/optical_sensor/sizing.py``, 540 ngspice runs, 50 CPU minutes). Thresholds are at fs, 125 C, 1.98 V; the SN columns give the highest value over the process corners at 125 C, 1.98 V. Every variant reached the 1 ms ceiling of the recovery bench at sf, -40 C, 1.62 V, so that column is left out.

.. include:: optical_sensor_sizing.rst

At the study's points every variant keeps rows 2 and 4 with wide margins. Row 1 (0.5 uA at 100 ns) fails at MS 1.0 and 1.5 um with MP at twice MN (0.888 and 0.507 uA), because MS clamps SN below the high trip point of that inverter. The largest area, 1.0 um2, keeps every row, so it was chosen. Among the 1.0 um2 variants, MS at 1.5 um with MN at twice MP gives the least 10 ns threshold over the photodiode area (0.351 uA/um2), with a 100 ns threshold of 0.091 uA, 5.5 times under the limit, and was chosen. Its alarm lasts 111 us after the recovery pulse at tt, -40 C, and 2.3 us at 27 C.

Specification
=============

The rows of ``signoff/optical_sensor.limits.toml`` hold at every process corner, at -40, 27 and 125 C and at 1.62, 1.8 and 1.98 V, on the netlist that ``signoff`` extracts from the layout. The table below gives the worst value of each row over those points from ``signoff run signoff/optical_sensor.toml``. The reset policy row is not measured, as its monitor is not built yet, and the height row is open because signoff's bounding box takes in the rails and n-well of a row cell (2.72 um boundary, checked by ``make size-check``). The stretch rows are printed and gate nothing.

.. include:: optical_sensor_rows.rst

In that run the recovery stretch row (0.1 to 20 us) is met at tt, 27 C (3.03 us) and ss, 125 C (0.244 us) only. At ff, -40 C it is 96.7 us, at sf, -40 C the alarm had not cleared at the 1 ms ceiling, and at fs, 125 C it is 0.0973 us. MS carries too little current to clear the alarm quickly at the cold corners, and a stronger MS would fail row 1 at fs, 125 C. A user that needs the alarm cleared sooner resets the sensor with EN_B.

Benches and characterisation
============================

The benches are ngspice decks under ``benches/optical_sensor/``. Each instantiates the cell by name, feeds it from {vdd}, loads ALARM_B with 5 fF (two gate inputs and their wire), sets gmin to 1e-15 S and prints its figures as "name = number".

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Method
   * - ``pulse.sp``
     - EN_B falls at 10 ns and the light starts at 20 ns, where SN is lowest. A log-spaced bisection of the amplitude of 5, 10 and 100 ns pulses with 100 ps edges, from 1 nA to a 20 uA ceiling, stops when the bracket is within 2 %. An alarm is ALARM_B below VDD/2 within the pulse plus 5 ns. A threshold not reached below the ceiling prints the ceiling with a note. The sense capacitance is a 10 nA step over 5 ns against the same run in the dark.
   * - ``dark.sp``
     - SN 10 us and 100 us after EN_B falls, the trip point from a DC sweep of SN forced through 1 Ohm (output equal to input), and the supply current from VPWR and VPB with SN held at its 10 us value.
   * - ``recovery.sp``
     - ALARM_B low time after a 0.5 uA, 100 ns pulse with EN_B held low, and the tail from the end of the light to ALARM_B rising. A 2 us run with 100 ps steps serves the hot corners, and a 1 ms run with 1 us steps the others. A cell not recovered at 1 ms prints 1000 us with a note.
   * - ``capacitance.sp``
     - small-signal capacitance of SN at 100 MHz, with SN held at -0.1 V through an inductor, for the hand check of section 9

``make characterise`` runs the pulse, dark and recovery decks on the extracted cell at every process corner, temperature and supply (135 ngspice runs, 13 CPU minutes, kit corners without the res and cap corners) and writes ``doc/optical_sensor_characterisation.csv``. Its figures of rows 1, 2 and 4 agree with those of the signoff run within 0.3 % at all 45 points, although the signoff run adds the res and cap corners to ss and ff. The recovery figures over temperature are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Process
     - Alarm width at -40 C (us)
     - at 27 C (us)
     - at 125 C (us)
   * - tt
     - 57 to 709
     - 1.9 to 6.0
     - 0.18 to 0.26
   * - ss
     - 29 to 595
     - 1.3 to 5.1
     - 0.16 to 0.24
   * - ff
     - 97 to 642
     - 2.5 to 6.3
     - 0.19 to 0.26
   * - sf
     - not cleared at 1 ms
     - 288 to 572, not cleared at 1 ms at 1.62 V
     - 2.3 to 5.3
   * - fs
     - 0.64 to 2.3
     - 0.14 to 0.22
     - 0.097 to 0.103

Each range runs over 1.62, 1.8 and 1.98 V, the widest alarm at 1.62 V. The shortest tail is 6.54 ns, at fs, 125 C, 1.98 V, which is the default tail of the Verilog model (section 10). The other extremes of the characterisation are a 10 ns threshold of 0.258 to 0.460 uA, a 100 ns threshold of 0.026 to 0.091 uA, a 5 ns threshold of 0.507 to 0.906 uA, a sense capacitance of 3.31 to 3.56 fF, a dark margin of 603 to 1070 mV, SN at 10 us of -110 to 29 mV, and an armed dark supply current of 6.6e-6 to 0.44 nA (sf, 125 C, 1.98 V).

Flip-flop margin
================

Rows 3 (flip_ratio at 100 ns and flip_ratio_10ns at 10 ns) require that the least junction current that flips sky130_fd_sc_hd__dfxtp_1 is at least twice the sensor's alarm threshold at the same pulse width. ``benches/optical_sensor/flipflop.sp`` holds the sensor and the flip-flop in one deck. signoff supplies the flip-flop extracted from the kit's layout, with the junction areas that the kit's SPICE netlist lacks, and own runs use the same netlist from ``signoff extract`` (``build/extracted/sky130_fd_sc_hd__dfxtp_1.spice``).

The deck places a current source on every source and drain net of the flip-flop for each diffusion type on it, 20 in all on 12 nets. An n+ junction sinks its node to VNB and a p+ junction sources VPB into its node. The bench runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Method
   * - held states
     - CLK 0 and 1 with Q 0 and 1, D equal to Q. CLK rises at 2 ns so that Q takes D, and falls again at 6 ns for the CLK 0 states. A state whose Q differs from D at 20 ns fails the run.
   * - pairs
     - A junction and state pair is searched only if its current pushes the node towards the other rail, from the node's level at 19.9 ns: n+ above VDD/2, p+ below. At tt, 27 C, 1.8 V that leaves 36 of the 80 pairs (``make flipflop-table``).
   * - flip
     - The current is a pulse of 100 or 10 ns with 100 ps edges from 20 ns. Q on the other side of VDD/2 30 ns after the pulse is a flip. A Q that follows the pulse and returns is not.
   * - search
     - The p+ drain on slave node a_891_413 with CLK 0 and Q 0 is searched first, from 1 uA to the 1 mA ceiling. Every other pair is screened at 2 % below the least flip current found so far and bisected only if it flips there. Bisection is in log steps to 2 %. No flip up to the ceiling is a recorded result.
   * - confirmation
     - The least flip current is run again at 2 % above (must flip) and 2 % below (must not).
   * - thresholds
     - The sensor's 100 and 10 ns thresholds come from the same run, with the light, search and alarm of ``pulse.sp``.
   * - failures
     - The run fails if no pair flips, if the p+ drain on a_891_413 with CLK 0 and Q 0 does not flip or its node is not low, if a transient stops short, if a search does not close in 40 runs, or if a confirmation fails.

The flip-flop transients take steps of at most 1 ns. An own run of the deck at tt, 27 C, 1.8 V with 0.1 ns steps gave the same least flip current (22.87 uA) to four digits. ``tests/test_flipflop.py`` runs the deck on ideal stand-ins of the flip-flop (``tests/cases/dfxtp_ideal*.spice``): a latch whose flip currents follow from its 10 kOhm keeper and 10 ns time constant (90 and 141.6 uA at 100 and 10 ns, within 3 %), pairs that never flip and a node that only follows, and a latch that nothing flips, one whose slave node cannot flip and one whose transient stops, all three of which must fail.

``signoff run signoff/optical_sensor.toml`` meets both rows at every corner, temperature and supply. The least flip_ratio is 342.6 and the least flip_ratio_10ns 34.28, both at ss, -40 C, 1.62 V. The flip-flop needs the same current at 10 ns as at 100 ns within the 2 % of the search, because its latches regenerate in well under a nanosecond, while the sensor needs about ten times more at 10 ns, so flip_ratio_10ns binds.

The weakest pair at every corner, temperature and supply is the n+ drain on slave node a_891_413 with CLK 0 and Q 1. The node is then held high only by the two series pfet_01v8_hvt of the slave's feedback (X17 and X12, 0.42/0.15 um), whose upper gate is the slave inverter's output, so the loop gives way before the pair reaches its saturation current (section 9). The table below is ``doc/optical_sensor_flipflop.csv``, written by ``make flipflop-table`` (own runs of the deck on the extracted cells at every process corner without the res and cap corners). Its ratios agree with those of ``signoff sim signoff/optical_sensor.toml flipflop`` within 1.6 % at all 45 points, although signoff adds the res and cap corners to ss and ff, and its least flip current runs from 9.53 uA (sf, -40 C, 1.62 V) to 37.8 uA (fs, -40 C, 1.98 V).

.. include:: optical_sensor_flipflop.rst

The next table gives every searched pair at tt, 27 C, 1.8 V, each bisected to its own figure (``flipflop.sp`` with every_pair = 1, from ``make flipflop-table``). 21 of the 36 pairs never flip up to 1 mA: the output Q, whose driver does not feed back, the clock nodes, since a clock glitch stores D, which equals Q, the master's nodes while the master is transparent and the slave node while the slave is transparent.

.. include:: optical_sensor_flipflop_pairs.rst

Noise
=====

Row 5 (noise_ratio) requires the dark margin to be at least 20 times the rms change of SN in one 10 us reset period. noise_calibration checks the transient noise sources against .noise at tt, and dark_noisy requires no alarm in a 10 us dark run with those sources. ``benches/optical_sensor/noise.sp`` measures all three and ``benches/optical_sensor/noise_post.py`` computes the figures from the files the deck writes, with the integrals of ``taclight/noise.py``. The steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Method
   * - dark point
     - As ``dark.sp``: SN 10 us after EN_B falls, and the trip point. With EN_B held low, a .op with SN forced to that value through 1 MOhm gives the hold current, and a second .op with an ideal noiseless current source of that value in its place must leave SN within 1 mV of it. The largest difference over the 45 points is 25.8 uV, and the hold current runs from 1.8 fA at -40 C to 25.8 pA at 125 C (``signoff sim signoff/optical_sensor.toml noise``).
   * - spectrum
     - .noise of v(SN) from 1 Hz to 10 GHz at 20 points a decade, with the hold source as input. At ss, 125 C, 1.62 V the 10 us integral changes by 0.03 % at 100 points a decade (own runs of the deck).
   * - margin ratio
     - The dark margin over the square root of the integral of S_v(f) 4 sin^2(pi f T), T = 10 us. The density is taken as a power law between points. Where the grid resolves the weight's 100 kHz period it is integrated exactly, and above, the weight becomes its mean of 2.
   * - sources
     - A Gaussian current source on each of MD (SN to VGND), MP (ALARM_B to VPWR) and MS, sized from its .noise share at SN over the square of its transimpedance to SN, at the frequency where that is least (where the device is white). MS's share is the thermal noise of its drain resistance, which reaches SN through the drain junction, so it enters as a voltage on a 1 fF capacitor whose far end follows SN. MN carries 0.4 % and is left out. The placed sources carry at least 99.4 % of the calibration integral at every point.
   * - calibration
     - A static 0.5 us transient (EN_B low, no light, SN held by the hold source) with 60 ps source samples. The variance of SN's increments over a 2 ns lag, on a grid of 6 ps, against the integral of S_v(f) 4 sin^2(pi f d) at d = 2 ns, as an rms ratio.
   * - dark run
     - 10 us from reset with the same source densities at 2 ns samples, counting ALARM_B falls through VDD/2.

The sources are ngspice trrandom sources on seed 1, so every run repeats exactly. The architecture names trnoise, but ngspice 45 seeds trnoise from its process id, which no deck setting overrides, so a trnoise run cannot be repeated and would make the calibration row a random draw (``tests/misses.md``). The sample time is the largest, in 20 ps steps, that keeps the calibration 10 % inside its lower limit on both netlists. At tt, 27 C, 1.8 V own runs of the deck give the ratios below (extracted cell and schematic).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Source sample time
     - 40 ps
     - 60 ps
     - 80 ps
     - 100 ps
     - 150 ps
   * - extracted
     - 1.00
     - 0.90
     - 0.83
     - 0.78
     - 0.68
   * - schematic
     - 1.02
     - 0.89
     - 0.81
     - 0.75
     - 0.64

At 27 C and below, SN's noise in a reset period is not the random walk of its leakage but a white floor up to 1 to 10 GHz, about 0.2 mV rms. The shares below are those of the .noise summary of each device in the runs of ``signoff run signoff/optical_sensor.toml``. At tt, 27 C, 1.8 V MP's channel noise, coupled through the inverter's gate-drain capacitance, gives 64 % of the 10 us integral and MS's drain resistance 35 %. MD's leakage noise dominates only at 125 C on ff and sf, where it sets the least noise_ratio (96 % of the integral at sf, 125 C, 1.62 V). The calibration at a 2 ns lag therefore checks the MP and MS sources, and MD carries at most 5.7 % of its variance at any point. BSIM4 in ngspice has no junction shot noise, so the photodiode's own leakage adds nothing to the spectrum.

``signoff run signoff/optical_sensor.toml`` meets the three rows. The least noise_ratio is 639.9 at sf, 125 C, 1.62 V, where the rms change over 10 us is 0.94 mV against a margin of 603 mV. The calibration ratio is 0.899 at tt, and no dark run raised an alarm. The least noise_ratio of each process corner, each at 125 C and 1.62 V, is given below from ``signoff sim signoff/optical_sensor.toml noise``.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Process
     - Least noise_ratio
     - rms change in 10 us (mV)
     - Calibration ratio over the 9 points
   * - tt
     - 3432
     - 0.213
     - 0.880 to 0.902
   * - ss
     - 3965
     - 0.192
     - 0.888 to 0.909
   * - ff
     - 1470
     - 0.480
     - 0.878 to 0.898
   * - sf
     - 640
     - 0.942
     - 0.891 to 0.907
   * - fs
     - 4393
     - 0.194
     - 0.869 to 0.897

The calibration ratio is judged at tt only and is printed at every point. ``tests/test_noise.py`` tests the integrals against closed forms (a flat band, a 1/f^2 spectrum and a single pole), the increment estimator on a random walk and on sampled white noise with known variances, cases just either side of each limit on made-up runs, missing and garbled files, and the deck on the schematic, on a leaky stand-in that must count exactly one alarm and on a stand-in without the named devices, which must fail.

Hand checks
===========

Four figures are compared with hand calculations or a second simulation at tt, 27 C, 1.8 V by ``make hand-check`` (``python -m taclight.hand_checks``), which fails outside 30 %.

.. list-table::
   :header-rows: 1
   :widths: 25 25 35 15

   * - Figure
     - Simulated
     - Hand calculation
     - Ratio
   * - 10 ns threshold
     - 0.338 uA
     - 0.303 uA, C_SN (3.43 fF) times the trip point less dark SN (794 mV less -99 mV) over 10.1 ns
     - 1.114
   * - sense capacitance
     - 3.429 fF
     - 3.437 fF, the extracted wiring on SN (0.900 fF) and the devices of the schematic at SN = -0.1 V from ``capacitance.sp`` (2.537 fF)
     - 0.998
   * - 100 ns flip current of n+ a_891_413, CLK 0, Q 1 (``doc/optical_sensor_flipflop.csv``)
     - 22.87 uA
     - 22.76 uA, the peak of the current that the flip-flop drives into a_891_413 while a DC sweep forces the node down from 1.8 V with CLK 0 (``slave_hold.sp``)
     - 1.005
   * - SN capacitance added by the enlarged inverter of ``inverter_gates_enlarged.patch`` (``doc/optical_sensor_fault_sizing.csv`` less ``doc/optical_sensor_characterisation.csv``)
     - 23.73 fF
     - 20.72 fF, the whole Cox over the area that MP gains and 0.193 of Cox over the area that MN gains, in depletion at SN = 0 V (section 11)
     - 1.145

The threshold is 11 % above the charge alone because MS carries part of the photocurrent. The 10.1 ns counts the charge of the two 100 ps edges.

The flip current is also set against the saturation current of one device that holds the node, pfet_01v8_hvt of 0.42/0.15 um alone at abs(Vgs) = abs(Vds) = 1.8 V (``hold_device.sp``, 55.54 uA). The ratio is 0.412. Two such devices hold the node in series, which carry less than one alone, and as the node falls the slave inverter lifts the gate of the upper device, so the loop gives way before the pair carries its full current. The check fails if the flip current reaches one device's saturation current. The same sweep gives 94.18 uA for the peak that lifts the node with Q 0, against 94.32 uA from the transients for the p+ drain on a_891_413 with CLK 0 and Q 0 (section 7). The decks themselves are tested on ideal stand-ins with known answers in ``tests/test_bench.py``: a capacitor with a resistor and an inverter that trips at 0.8 V, for the thresholds (within the 2 % of the search), the ceiling, the sense capacitance, the recovery width and tail, and the trip point.

Verilog model
=============

``cells/optical_sensor/optical_sensor.v`` models the reset, the alarm and its self-recovery. ALARM_B is 1 while EN_B is 1. A testbench strikes the cell with the task ``dut.light(duration_ns)``. With EN_B at 0, ALARM_B falls at once and stays low for the light's duration plus ``TAIL_NS``, then rises by itself, or at once when EN_B rises. A light still on when EN_B falls raises the alarm at that moment, and a strike while EN_B is 1 does nothing. ``TAIL_NS`` defaults to 6.542 ns, the shortest tail of the characterisation, so that, for the specified strikes (100 ns of 0.5 uA, 10 ns of 2 uA), the model never holds an alarm longer than the cell. Near the threshold the cell's alarm starts later and ends sooner than the model's, and a strike below the threshold raises no alarm in the cell. An unknown EN_B gives an unknown ALARM_B, and with ``USE_POWER_PINS`` so do unpowered rails.

``benches/optical_sensor/model_tb.v`` runs reset, arm, a 100 ns strike and a 10 ns strike, each read 2 us later, overlapping strikes, a reset during an alarm and a re-arm under light. ``tests/test_verilog.py`` runs it with Icarus and requires that a model holding the alarm until reset, and one with a fixed 100 ns alarm, both fail.

Planted faults
==============

Three faults of the specification are planted in a copy of the project by ``signoff run signoff/optical_sensor.toml`` (the faults check). Each is a patch under ``tests/faults`` whose first lines say that it is a deliberate test bug, with a build that remakes what the patch touches, and each must turn a passing item into a failing one. The good cell keeps the sizes of section 4.

.. list-table::
   :header-rows: 1
   :widths: 22 38 18 22

   * - Fault
     - Patch
     - Build
     - Caught by
   * - inverter_gates_enlarged
     - MNa, MNb and MP from 0.42/0.15 um to 0.58/3.25 um in the schematic, the committed netlist and ``sizes.toml``; the generator's site bound raised to 32
     - GDS, LEF and netlist remade with ``make``
     - alarm_10ns, 2.205 to 2.891 uA at the 45 points, every one over the 2 uA limit
   * - sensing_node_shorted
     - the generator extends SN's li1 strap from the MD drain down to the VGND rail
     - the generator rerun
     - lvs, SN merged into VGND
   * - photodiode_opened
     - the generator stops SN's li1 strap at the inverter's gate contact, so the MS source keeps its contacts and li1 but is cut from SN
     - the generator rerun
     - lvs, the MS source on a net of its own

The patched layouts of the two layout faults are clean in DRC (``signoff run --only drc`` on a patched copy), so LVS alone catches them. The pulse, dark and noise benches inject their photocurrent at the SN net, not at the MS source diffusion, so an opened photodiode leaves every row of the specification met. Only LVS and the fault map, which injects at the diffusion itself, see it, and the map shows the opened photodiode as a blind sensor (doc/fault_map.rst section 8).

The enlarged gates keep LVS matched and make only the circuit worse. The patched cell is clean in DRC and its LEF in the lef check (``signoff run --only lvs,drc,lef`` on a patched copy with its LEF rebuilt). The added gate capacitance on SN raises the 10 ns threshold, which is set by the charge that lifts SN to the trip point. The gate length was found by simulation. Every inverter finger is drawn at 0.58 um, the widest that keeps one contact row. From 0.59 um a second row runs li1 within li.3 (0.17 um) of a rail or a gate contact pad, which the generator refuses. The common gate length is stepped by 0.25 um from 0.5 to 4.0 um. At each step ``make fault-sizing`` (``benches/optical_sensor/fault_sizing.py``) applies the patch to a copy, sets the step's sizes, runs the generator and ``signoff extract``, and runs ``pulse.sp`` at every process corner (kit corners without the res and cap corners), temperature and supply, 675 ngspice runs in 50 CPU minutes. The chosen length is the smallest at which the least 10 ns threshold over the 45 points is above 2 uA by more than the 2 % bracket of the search, because the bench prints the upper end of its bracket. At 3.0 um the least threshold prints as 2.002 uA (sf, -40 C, 1.62 V), so the threshold there may lie below the limit. At 3.25 um it is 2.205 uA, so that length was chosen. The steps are summarised below (``doc/optical_sensor_fault_sizing.csv`` holds every figure).

.. include:: optical_sensor_fault_sizing.rst

The least threshold is at sf, -40 C, 1.62 V at every step. The cell of the fault is 24 sites wide, so it would fail the width row as well, which the faults check does not run for this entry. ``signoff run`` gave the same least figure as ``make fault-sizing`` (2.2048 uA), with the res and cap corners at ss and ff.

The added capacitance is compared with a hand calculation at tt, 27 C, 1.8 V by ``make hand-check`` (section 9). MP is inverted while SN is near ground, so its added gate area (1.822 um2) counts with the whole oxide capacitance of the pfet_01v8 bin, 8.163 fF/um2 (toxe 4.23 nm). MN is then in depletion, where its gate sees Cox in series with the depletion layer. With BSIM4's long-channel depletion charge and the nfet_01v8 bin's k1 = 0.309 and vth0 = 0.480 V, the flat band is at -0.62 V and the fraction at SN = 0 V is 1 / sqrt(1 + 4 x 0.62 / 0.309^2) = 0.193 of Cox, 8.325 fF/um2, over the 3.644 um2 that MN gains. That is 20.72 fF against the 23.73 fF by which the sense capacitance of the patched extracted cell (``make fault-sizing``) exceeds the good cell's (``make characterise``), a ratio of 1.145. The rest is the weak-inversion charge that the model already gives MN below its threshold, the overlap of the wider fingers and the longer wiring of the wider cell. The plan's "about a third" for MN is the fraction over the ramp towards the trip point, not at its foot, where the pulse bench measures.
