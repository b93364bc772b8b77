===============================
Temperature and process monitor
===============================

.. sectnum::
   :suffix: .

Design
======

``monitor_bias`` is the bias of the temperature and process monitor. It gives the rings a PTAT current, a constant current, their regulated supply VRING and the gate drives of the skew modes, V_GN and V_GP. The cell is an xschem schematic and netlist under ``cells/monitor_bias`` and has no layout yet. The monitor's top cell and its two rings are described from section 9 on; the readout (the temperature and the skew from the counts) is not built yet.

The PTAT current comes from a beta multiplier. MN2 is eight times MN1 (K = 8) and has R1 in its source, and the loop carries n U_T ln(K) / R1. A cascoded pfet_01v8_lvt mirror closes the loop and copies the current in units of 100 nA. The CTAT current is the gate-source voltage of MA across the resistor RC. One PTAT unit and two CTAT units make the constant current, and RC is sized for zero slope at 27 C at tt. Each current leaves the cell twice, sourced from VPWR for the footer rail of a ring and sunk to VGND for its header rail. At tt, 27 C, 1.8 V the PTAT output is 200.1 nA and the constant current 328.1 nA (``make monitor-bias``).

VRING is a linear regulator. Its reference is twice the constant current (two PTAT units and four CTAT units) in the resistor RV. An OTA drives a pfet_01v8_lvt pass device, and the divider RT, RB sets VRING to VREF (1 + RT/RB), 1.383 V at tt, 27 C, 1.8 V (``make monitor-bias``).

V_GN and V_GP are the fixed gate-source voltages of the starving devices in MODE n and MODE p. V_GN is twice the constant current (2 PTAT units and 4 CTAT units, 656 nA at tt, 27 C) in RGN to VGND. V_GP is the drop across RGP, which carries twice the constant current (two copies of MNK) from VRING to the VGP port, where the header rail of MODE p sits. RGN and RGP are res_xhigh_po like RV, so that neither drive follows a regulator error or the resistor corner (D41). Both are flat in temperature: at tt, 1.8 V, V_GN is 0.754, 0.750 and 0.758 V and V_GP 0.850, 0.847 and 0.858 V at -40, 27 and 125 C (``make monitor-bias``). Through the CTAT units both move with the NMOS corner, V_GN by -31.0 mV (sf) to +43.4 mV (fs) from tt and V_GP by -34.9 to +49.0 mV (``make monitor-bias``, worst at 125 C, 1.98 V). They move together, so the skew ratio, which compares the two modes, keeps most of its separation (section 10.4).

The drives were PTAT (800 nA in RGN and RGP, 0.635 to 1.062 V over -40 to 125 C) until the rings were built. With those, MODE p of the lvt header ran 3 to more than 7 us a period at ss and sf, -40 C, about 140 counts in 1 ms, and at 125 C the driven edge fell to about half of the period at fs, because the drive then came close to the fully-on device's (scratch runs of the ring with ideal sources, not kept). A flat drive keeps each starving device's overdrive near 0.3 V over temperature.

The start-up branch senses the loop current with MS2 against a weak pull-up. While the loop is off, its node SU rises and MS1 and MS6 pull the PMOS gate line VPG and the cascode gate VBPC low. Once the loop runs, MS2 holds SU low and the branch turns off. The cell has no enable input and runs whenever VPWR is up. The monitor's enable will be part of the top cell.

The figures of this datasheet are simulated on the schematic at the locked corners with an ideal supply and cover the bias currents, VRING and the drives, but not mismatch (no Monte Carlo run yet), layout parasitics (no layout yet), the rings' own load on VRING (a resistor stands in for their supply current), the settling of the gate rails after a MODE change, or the libs.tech/ngspice model library.

Ports
=====

The ports are listed below in netlist order. VPB is tied to VPWR and VNB to VGND in every bench.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Meaning
   * - IPTAT_N
     - output
     - PTAT current sourced from VPWR by a cascoded lvt PMOS copy, into the footer-rail reference diode of a ring (NMOS to VGND)
   * - IPTAT_P
     - output
     - PTAT current sunk to VGND by an NMOS copy (2/8 um), from the header-rail reference diode of a ring (PMOS from VRING)
   * - ICONST_N
     - output
     - constant current, sourced as IPTAT_N
   * - ICONST_P
     - output
     - constant current, sunk as IPTAT_P
   * - VRING
     - output
     - regulated ring supply
   * - VGN
     - output
     - skew drive of MODE n, V_GN above VGND
   * - VGP
     - output
     - skew drive of MODE p, at V_GP below VRING
   * - VPWR, VGND
     - supply
     - power and ground
   * - VPB, VNB
     - bulk
     - n-well and substrate

Devices and sizes
=================

NMOS devices are nfet_01v8. All PMOS mirrors and cascodes, the OTA load, the pass device and its compensation capacitor are pfet_01v8_lvt, and pfet_01v8 appears only in the start-up pull-up. All resistors are res_xhigh_po of W = 0.35 um, and the cell holds no ideal element. A PMOS mirror unit is a 2/8 um lvt device with a 4/1 um lvt cascode and carries 100 nA at tt, 27 C. The blocks are listed below with the instance names of the schematic and sizes as W/L in um.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Devices and sizes
   * - PTAT core
     - MN1 nfet 8/2. MN2 8 x nfet 8/2 (K = 8) with R1 (L = 45.7 um, 337 kOhm) in its source. PMOS mirror MPA, MPB of 2 units each with wide-swing cascodes MPAC, MPBC. NMOS cascode MNBC nfet 8/1 above MN2.
   * - Cascode biases
     - VBPC from MPX, an lvt 1/16 diode fed by MNX, a copy of MN1. VBNC from two stacked nfet 8/2 diodes MNY1, MNY2 fed by a PMOS copy, so that the drain of MN2 sits near that of MN1.
   * - Start-up
     - MS2 4 x nfet 8/2 with its gate on that of MN1. Pull-up of three pfet_01v8 0.42/15 in series. MS1 (on VPG) and MS6 (on VBPC) nfet 0.42/15.
   * - NMOS copy source
     - MND nfet 2/8 diode fed by 2 PTAT units. Copies XMNO1 (IPTAT_P) and XMT (OTA tail, 2 copies).
   * - CTAT current
     - MA nfet 4/2 biased by 2 PTAT units. Follower MB 2 x nfet 4/1 puts Vgs(MA) across RC (L = 155 um). The drain current of MB, about 460 nA at tt, 27 C, is the CTAT reference VPC of 4 lvt units with a wide-swing cascode. XCY nfet 4/4 gate capacitor on node cy.
   * - Constant current
     - ICONST_N is 1 PTAT unit and 2 CTAT units of the 4-unit CTAT diode. ICONST_P through the diode MNK, fed likewise. MNK also feeds XMNG (VGP, 2 copies).
   * - Ring supply
     - VREF from 2 PTAT units and 4 CTAT units in RV (L = 184 um). OTA with nfet 4/1 pair, lvt 4/2 load and a tail of 2 x 2/8 copies of MND (400 nA). Pass device lvt 4/1 x 2. Divider RT, RB (L = 219 um and 394 um). XCC lvt 16/16 x 3 gate capacitor from the pass gate PG to VPWR. XCL nfet 4/4 on VRING.
   * - Drives
     - V_GN from 2 PTAT units (MPG) and 4 CTAT units (MPG2), 656 nA at tt, 27 C, in RGN (L = 155 um, about 1.14 MOhm) to VGND. V_GP from 2 copies of MNK (656 nA) sunk through RGP (L = 175.8 um) from VRING.

The start-up pulls the cascode gate VBPC as well as VPG, because a version that pulled only VPG stayed at zero current with the cascodes held off. The planted fault of section 8 ties MS6's gate to VGND and shows the same. The pull-up devices are 15 um long because 0.42/20 um devices stopped every ss run (D45). MS1 and MS6 are 15 um long as well, since longer devices failed the operating point at t = 0 at ss and shorter ones overshot the core current and slowed VRING.

The regulator is compensated at the pass gate, which is the dominant pole. A Miller capacitor across the pass device would see only about 0.2 V, where a MOS capacitor gives almost no capacitance. The pass device trades dropout against ringing. A narrower device let VRING sag at 1.62 V at fs, 125 C, and a wider one rang after a supply step, so the cell uses 4/1 um devices with three 16/16 um capacitors.

On libs.tech/combined, as ngspice evaluates it, res_xhigh_po has no temperature coefficient. The model writes the body resistance as an expression, and ngspice applies no tc1 or tc2 to it. ``make monitor-headroom`` gives 2.5223, 2.5224 and 2.5223 MOhm for a 0.35 by 342 um res_xhigh_po at -40, 27 and 125 C at tt, while a res_high_po of the same size goes from 331.5 to 362.2 kOhm. The -1.5e-3/K given for xhigh in architecture section 10.1 is therefore not what the models simulate. The PTAT current is n U_T ln(K) / R with R flat, and IPTAT_N rises 1.67 times from -40 to 125 C at tt, 1.8 V (``make monitor-bias``). The CTAT current is Vgs / R, whose slope is that of the NMOS Vgs alone.

VRING is built on the constant current in RV and is flat in temperature, to keep the headroom of the rings at -40 C and the dropout of the regulator at 125 C and 1.62 V. At tt, 1.8 V it is 1.391 V at -40 C and 1.397 V at 125 C (``make monitor-bias``). A reference built only from resistor ratios and n U_T would be PTAT, 0.9 V at -40 C for 1.45 V at 125 C. A flat reference needs the CTAT Vgs, which moves with the transistor corner, and VRING departs from tt as a result (section 7).

The PMOS devices are lvt for headroom at -40 C and 1.62 V. ``make monitor-headroom`` prints the gate-source voltage of 4/4 um devices at 200 nA and -40 C over the corners, given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Device
     - abs(Vgs) at 200 nA, -40 C
   * - pfet_01v8
     - 1.13 to 1.21 V
   * - pfet_01v8_lvt
     - 0.50 to 0.77 V
   * - nfet_01v8
     - 0.57 to 0.62 V

A core branch of a PMOS diode, a cascode and the NMOS side needs about Vsg + 0.1 V + 0.1 V + Vgs. With the standard PMOS that is 1.21 + 0.2 + 0.62 = 2.03 V, more than the 1.62 V supply.

Characterisation
================

Benches
-------

``make monitor-bias`` (``taclight/monitor/bias.py``) runs three decks of ``benches/monitor/`` on the schematic netlist of the cell with the libs.tech/combined models. ``make monitor-bias`` covers the five process corners (ss with res and cap high, ff with res and cap low), -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, 135 runs in 34.4 s of wall time and 240 s of ngspice CPU on 8 cores. It writes ``doc/monitor_bias.csv`` with the departure of each figure from tt at the same temperature and supply, and ``taclight/monitor/tables.py`` then writes the tables of this section from that file to ``doc/monitor_bias_tables.rst``. It fails if the supply sensitivity of a current or the spread of a voltage over the supply exceeds its limit, or if a step rings. The decks are described below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Method
   * - ``bias.sp``
     - The load is two rings' worth of mirror inputs, footer diodes nfet 4/16 on IPTAT_N and ICONST_N and header diodes lvt 4/16 from VRING on IPTAT_P and ICONST_P, and a 700 kOhm resistor for the rings' supply current (2 uA at 1.4 V). The supply ramps to 1.62 V, settles by 24 us and rises to 1.98 V in 90 mV steps of 6 us. Figures are read at the end of each step. A supply sensitivity is the change from 1.62 to 1.98 V over the value at the point, per volt. A spread is the greatest less the least value of the five steps. The slope of the constant current comes from two runs at the temperature of the point less and plus 1 K.
   * - ``bias_startup.sp``
     - The supply ramps from 0 V in 1 us and the run lasts 30 us. ``settle_post.py`` (``taclight/monitor/settle.py``) takes for IPTAT (the current of the footer diode), ICONST, VRING, V_GN and V_GP the time after which each stays within 0.5 % of its final value, and bias_settle_us is the largest. The run fails if an output has not settled 5 us before the end, or if IPTAT or ICONST ends below 50 nA or VRING below 1 V (the leakage state of D25).
   * - ``supply_step.sp``
     - The same start, then a 50 mV supply step in 1 ns at 15 us, up from 1.62 V and down from 1.8 and 1.98 V, with the run ending at 25 us. step_settle_us is the time after which an output stays within 1 % of its final value, step_rings counts its returns past the 1 % band once back inside, and step_peak_pct is its largest excursion.

All runs are transients from all nodes at 0 V (uic), because a .dc sweep or .op lands in false states of the res_xhigh_po model under the start-up file of signoff.

Currents
--------

The currents at 1.8 V from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) are given below with their departure from tt and their supply sensitivity. The limit on supply sensitivity is 2 %/V for each current. Over all 45 points IPTAT moves 0.14 to 0.28 %/V and ICONST 0.11 to 0.24 %/V (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low).

.. include:: monitor_bias_tables.rst
   :start-after: .. table-start: currents
   :end-before: .. table-end: currents

At ss and ff the resistor corner sets the departures. Over all supplies and temperatures IPTAT departs -13.6 to -13.5 % at ss with res and cap high and +18.4 to +19.0 % at ff with res and cap low, and ICONST -12.5 to -11.9 % and +16.2 to +17.6 % (``make monitor-bias``, libs.tech/combined). At sf and fs IPTAT departs -0.4 to 0.0 % and 0.0 to +2.1 %, and ICONST -4.1 to -3.8 % and +3.8 to +5.7 % (``make monitor-bias``, libs.tech/combined), because the CTAT half follows Vgs(MA).

Voltages
--------

VRING, V_GN and V_GP at 1.8 V from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) are given below with their departure from tt and their spread over 1.62 to 1.98 V. The limit on the spread is 8 mV. The largest spreads (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low) are 2.50 mV for VRING at fs, 125 C, and 0.68 mV for V_GN and 0.82 mV for V_GP at ss, -40 C.

.. include:: monitor_bias_tables.rst
   :start-after: .. table-start: voltages
   :end-before: .. table-end: voltages

Over all supplies (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low) VRING departs from tt by -56.8 mV (sf, 125 C, 1.98 V) to +76.3 mV (fs, 125 C, 1.98 V), V_GN by -31.0 to +43.4 mV and V_GP by -34.9 to +49.0 mV, each least at sf, 125 C, 1.98 V and greatest at fs, 125 C, 1.98 V.

Slope of the constant current
-----------------------------

The slope of the constant current at 27 C, 1.8 V from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) is given below for each process corner.

.. include:: monitor_bias_tables.rst
   :start-after: .. table-start: slope
   :end-before: .. table-end: slope

Start-up and supply step
------------------------

All start-up runs of ``make monitor-bias`` start, with both currents above 50 nA and VRING above 1 V at the end. The settling time after the 1 us supply ramp from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) is given below as the worse of the 1.62 and 1.98 V runs, with the output that set it. The slowest point (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low) is fs, 125 C, 1.62 V at 8.87 us, set by VRING.

.. include:: monitor_bias_tables.rst
   :start-after: .. table-start: startup
   :end-before: .. table-end: startup

The response to the 50 mV supply step from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) is given below as the worst value of each process corner over temperature and supply. No output rings at any of the 45 points (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low), and all outputs are back within 1 % after at most 0.62 us (VRING at fs, 125 C, 1.62 V). The largest excursion (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low), 4.69 % on V_GN at sf, 125 C, 1.62 V, is the fast edge of the step coupling through.

.. include:: monitor_bias_tables.rst
   :start-after: .. table-start: step
   :end-before: .. table-end: step

Supply current
--------------

The supply current at 1.8 V from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) is given below. It includes the 2 uA ring stand-in and the four mirror inputs of ``bias.sp``. Over all 45 points (``make monitor-bias``, libs.tech/combined, ss with res and cap high, ff with res and cap low) it runs from 6.93 uA (ss, -40 C, 1.62 V) to 9.88 uA (ff, 125 C, 1.98 V).

.. include:: monitor_bias_tables.rst
   :start-after: .. table-start: supply_current
   :end-before: .. table-end: supply_current

Hand checks
===========

Four figures are compared with hand calculations at tt, 27 C, 1.8 V by ``make hand-check`` (``taclight/monitor/hand_check.py``). The PTAT current must agree within 10 % and each voltage within 3 %.

.. list-table::
   :header-rows: 1
   :widths: 20 16 50 14

   * - Figure
     - Simulated
     - Hand calculation
     - Ratio
   * - PTAT core current
     - 200.09 nA
     - 199.84 nA, n U_T ln(K) / R1 with n = 1.252 (1 + gmbs/gm of MN1 from the run), K = 8 from the netlist and R1 = 336.9 kOhm from the kit's 2000 Ohm/sq and the model's geometry
     - 1.001
   * - VRING
     - 1.3828 V
     - 1.3849 V, VREF (1 + RT/RB)
     - 0.998
   * - V_GN
     - 0.7499 V
     - 0.7500 V, 656.2 nA (twice ICONST, read as the drain current of the ICONST_N load) in RGN
     - 1.000
   * - V_GP
     - 0.8472 V
     - 0.8507 V, 656.1 nA (twice MNK's current) in RGP
     - 0.996

Hold-out cases
==============

The hold-out designs of architecture sections 10.1 and 10.2.1 broke in the cases below. Each is answered with the figure of this design from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Case
     - Hold-out
     - This design
   * - start-up at 125 C and from 0 V
     - The first design stayed in its 5 to 8 nA leakage state for 30 us at 125 C at every corner. The second settled within 2 % in 7.3 us at 30 of 30 points.
     - Every run starts. The bias settles within 0.5 % in 6.78 to 10.19 us at every corner, at -40, 27 and 125 C and at 1.62 and 1.98 V. The slowest point is over 10 us (section 7).
   * - CTAT loop
     - relaxation oscillation between 79 and 1660 nA after power-up at tt, 27 C, 1.98 V
     - XCY compensates the loop. ICONST settles within 0.5 % in 5.54 to 7.75 us, and no output rings after a supply step.
   * - supply sensitivity
     - PTAT 6 to 10 %/V and the constant current up to 55 %/V at -40 C, 1.62 V in the first design, at most 2.2 %/V in the second
     - IPTAT 0.14 to 0.28 %/V and ICONST 0.11 to 0.24 %/V, with cascoded lvt mirrors.
   * - supply current
     - 1.5 to 2.5 uA of bias, 2.7 to 6.8 uA with both rings
     - 6.88 to 10.84 uA with the 2 uA ring stand-in and the four mirror inputs, against the 20 uA stretch row of the whole monitor.
   * - slope of the constant current
     - moved by about 0.02 %/K at sf and fs in the second design
     - -0.0049 to +0.0021 %/K at 27 C, 1.8 V over the five corners.
   * - supply dependence of the skew reading through VRING
     - classes overlapped over supply
     - VRING spreads at most 2.52 mV over 1.62 to 1.98 V, V_GN 1.78 mV and V_GP 0.86 mV. VRING departs from tt by -56.8 to +76.1 mV (section 7). V_GN is referred to VGND and V_GP to VRING, and the current of the driven device does not follow VRING. The sensitivity of the reading to VRING is measured with the rings.
   * - ring oscillation
     - MODE n and p jittered 40 to 94 %, and MODE n stopped at fs, 125 C, 1.98 V in the second design
     - rings or readout issue, not built yet
   * - temperature error after one trim
     - -13 to +15 C from supply alone in the first design, 9.3 C worst in the second
     - rings or readout issue, not built yet
   * - mismatch, 40 seeds at tt
     - count ratio sigma 9 % and 10.7 %
     - rings or readout issue, not built yet
   * - CPU
     - 0.5 to 3 s and 2.5 s per simulated us
     - rings or readout issue, not built yet

Open items
==========

The bias misses the items below. The figures are from ``make monitor-bias`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Item
     - Figure
     - Limit
   * - VRING departure from tt
     - -56.8 mV (sf, 125 C, 1.98 V) to +76.1 mV (fs, 125 C, 1.98 V)
     - 8 mV (architecture section 10.2, D38)
   * - V_GN departure from tt at 125 C
     - +11.7 to +12.1 mV at ff, +21.7 to +22.2 mV at fs
     - 8 mV, or a trim at 27 C (architecture section 10.2)
   * - V_GP departure from tt at 125 C
     - +11.7 to +11.8 mV at ff, +23.4 to +23.5 mV at fs
     - 8 mV, or a trim at 27 C (architecture section 10.2)
   * - bias_settle
     - 10.19 us at fs, 125 C, 1.62 V, set by VRING, and 10.21 us in ``signoff run signoff/monitor.toml``
     - 10 us for the period of the whole monitor (startup row)
   * - drive output impedance
     - about 1 MOhm (V_GN of 0.8003 V for 800.4 nA in RGN, ``make hand-check``)
     - none yet, set with the rings (D36)

The CTAT half of VRING is Vgs(MA), which moves with the transistor corner. VRING reads low at sf and high at fs. The startup row asks for the ring period within 1 % in 10 us, and the bias alone already takes longer at fs, 125 C, 1.62 V, which leaves the rings no time. A gate rail of seven footers on a 1 MOhm drive takes time to settle after a MODE change (D36). The rings must blank the count for that time or buffer the drives.

Sign-off
========

``signoff run signoff/monitor.toml`` runs the three benches on the schematic netlist. A binding row cannot be met before the monitor has a layout, so the bias's rows below are stretch rows, which are printed and gate nothing. The bias is held to its limits by ``make monitor-bias``, which fails on any miss of supply sensitivity, supply spread or ringing, and by the own checks of ``make test``: ``make hand-check`` (section 5) and ``make monitor-startup-check``, which runs the start-up bench at tt, 125 C, ss, -40 C and fs, 125 C, all at 1.62 V, and fails if a run ends in the leakage state or does not settle.

.. list-table::
   :header-rows: 1
   :widths: 24 30 16 30

   * - Row
     - Figure
     - Limit
     - Points
   * - bias_iptat_supply
     - ``bias.iptat_supply_pct_v``
     - -2 to 2 %/V
     - 15, each corner at -40, 27 and 125 C
   * - bias_vring_supply
     - ``bias.vring_supply_mv``
     - 8 mV
     - 15, each corner at -40, 27 and 125 C
   * - bias_settle
     - ``startup.bias_settle_us``
     - 10 us
     - 30, each corner at -40, 27 and 125 C and 1.62 and 1.98 V
   * - bias_step_rings
     - ``supply_step.step_rings``
     - 0
     - 30, each corner at -40, 27 and 125 C and 1.62 and 1.98 V

bias_settle is missed in that run at fs, 125 C, 1.62 V (10.21 us). The planted fault startup_cascode_gate_held (``tests/faults/startup_cascode_gate_held.patch``) ties the gate of MS6 to VGND in the schematic and netlist, and ``make monitor-startup-check`` must then fail with the leakage state. The faults check of the same run applies it to a copy of the project. The locked rows of the monitor (temperature_error, skew_margin, startup and their mismatch and stretch forms) stay on ``signoff/pending``. Only a run whose last line is ``SIGNOFF PASS`` is signed off.
