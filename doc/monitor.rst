===============================
Temperature and process monitor
===============================

.. sectnum::
   :suffix: .

Design
======

``monitor_bias`` is the bias of the temperature and process monitor. It gives the rings a PTAT current, a constant current, their regulated supply VRING and the gate drives of the skew modes, V_GN and V_GP. The cell is an xschem schematic and netlist under ``cells/monitor_bias`` and has no layout yet. The monitor's top cell and its two rings are described in sections 5 and 6; the readout (the temperature and the skew from the counts) is not built yet.

The PTAT current comes from a beta multiplier. MN2 is eight times MN1 (K = 8) and has R1 in its source, and the loop carries n U_T ln(K) / R1. A cascoded pfet_01v8_lvt mirror closes the loop and copies the current in units of 100 nA. The CTAT current is the gate-source voltage of MA across the resistor RC. One PTAT unit and two CTAT units make the constant current, and RC is sized for zero slope at 27 C at tt. Each current leaves the cell twice, sourced from VPWR for the footer rail of a ring and sunk to VGND for its header rail. At tt, 27 C, 1.8 V the PTAT output is 200.1 nA and the constant current 328.1 nA (``make monitor-bias``).

VRING is a linear regulator. Its reference is twice the constant current (two PTAT units and four CTAT units) in the resistor RV. An OTA drives a pfet_01v8_lvt pass device, and the divider RT, RB sets VRING to VREF (1 + RT/RB), 1.383 V at tt, 27 C, 1.8 V (``make monitor-bias``).

V_GN and V_GP are the fixed gate-source voltages of the starving devices in MODE n and MODE p. V_GN is twice the constant current (2 PTAT units and 4 CTAT units, 656 nA at tt, 27 C) in RGN to VGND. V_GP is the drop across RGP, which carries twice the constant current (two copies of MNK) from VRING to the VGP port, where the header rail of MODE p sits. RGN and RGP are res_xhigh_po like RV, so that neither drive follows a regulator error or the resistor corner (D41). Both are flat in temperature: at tt, 1.8 V, V_GN is 0.754, 0.750 and 0.758 V and V_GP 0.850, 0.847 and 0.858 V at -40, 27 and 125 C (``make monitor-bias``). Through the CTAT units both move with the NMOS corner, V_GN by -31.0 mV (sf) to +43.4 mV (fs) from tt and V_GP by -34.9 to +49.0 mV (``make monitor-bias``, worst at 125 C, 1.98 V). They move together, so the skew ratio, which compares the two modes, keeps most of its separation (section 6.6).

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

The start-up pulls the cascode gate VBPC as well as VPG, because a version that pulled only VPG stayed at zero current with the cascodes held off. The planted fault of section 10 ties MS6's gate to VGND and shows the same. The pull-up devices are 15 um long because 0.42/20 um devices stopped every ss run (D45). MS1 and MS6 are 15 um long as well, since longer devices failed the operating point at t = 0 at ss and shorter ones overshot the core current and slowed VRING.

The regulator is compensated at the pass gate, which is the dominant pole. A Miller capacitor across the pass device would see only about 0.2 V, where a MOS capacitor gives almost no capacitance. The pass device trades dropout against ringing. A narrower device let VRING sag at 1.62 V at fs, 125 C, and a wider one rang after a supply step, so the cell uses 4/1 um devices with three 16/16 um capacitors.

On libs.tech/combined, as ngspice evaluates it, res_xhigh_po has no temperature coefficient. The model writes the body resistance as an expression, and ngspice applies no tc1 or tc2 to it. ``make monitor-headroom`` gives 2.5223, 2.5224 and 2.5223 MOhm for a 0.35 by 342 um res_xhigh_po at -40, 27 and 125 C at tt, while a res_high_po of the same size goes from 331.5 to 362.2 kOhm. The -1.5e-3/K given for xhigh in architecture section 10.1 is therefore not what the models simulate. The PTAT current is n U_T ln(K) / R with R flat, and IPTAT_N rises 1.67 times from -40 to 125 C at tt, 1.8 V (``make monitor-bias``). The CTAT current is Vgs / R, whose slope is that of the NMOS Vgs alone.

VRING is built on the constant current in RV and is flat in temperature, to keep the headroom of the rings at -40 C and the dropout of the regulator at 125 C and 1.62 V. At tt, 1.8 V it is 1.391 V at -40 C and 1.397 V at 125 C (``make monitor-bias``). A reference built only from resistor ratios and n U_T would be PTAT, 0.9 V at -40 C for 1.45 V at 125 C. A flat reference needs the CTAT Vgs, which moves with the transistor corner, and VRING departs from tt as a result (section 9).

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

Top cell and rings
==================

``monitor`` (``cells/monitor``, xschem schematic, symbol and netlist, no layout yet) holds the bias ``XBIAS``, two instances of one ring cell, ``XRP`` on the PTAT current and ``XRC`` on the constant current, a MODE decoder and a bleed resistor on VRING. ``monitor_ring`` (``cells/monitor_ring``) is the ring cell. Every device is a kit transistor or res_xhigh_po, and neither cell holds an ideal element. The netlist ``cells/monitor/monitor.spice`` holds the three subcircuits; ``signoff/monitor.toml`` names all three cells, so that the bias benches find ``monitor_bias``.

Ports
-----

The ports of ``monitor`` are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Use
   * - EN
     - in
     - high runs the rings; low holds stage 1 of each ring high, stops both oscillators and their ring current. The bias runs whenever VPWR is up, whatever EN is.
   * - MODE_N
     - in
     - high with MODE_P low selects MODE n
   * - MODE_P
     - in
     - high with MODE_N low selects MODE p; both low or both high select MODE both
   * - OUT_PTAT
     - out
     - PTAT oscillator, full swing on VPWR; runs in MODE both only, held high otherwise
   * - OUT_CONST
     - out
     - constant-current oscillator, full swing on VPWR, in every mode
   * - VPWR, VGND
     - supply
     - 1.62 to 1.98 V
   * - VPB, VNB
     - bulk
     - n-well and substrate of the VPWR devices, tied to VPWR and VGND in every bench. The rings' PMOS sit in an n-well on VRING.

MODE_N, MODE_P and EN are static CMOS inputs on VPWR. The counters are outside the cell and count rising edges of OUT_PTAT and OUT_CONST over a 1 ms window.

Modes
-----

Each ring has one gate rail GN for its seven footers and one GP for its seven headers. The decoder turns the rail switches as below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 22 14 18

   * - MODE_N, MODE_P
     - Mode
     - Footer rail GN
     - Header rail GP
     - Rings running
     - Period set by
   * - 0, 0 or 1, 1
     - both
     - mirror diode MDN of the ring's bias current
     - mirror diode MDP of the ring's bias current
     - both
     - the bias current, PTAT or constant
   * - 1, 0
     - n
     - V_GN (0.75 V above VGND at tt)
     - VGND: headers fully on
     - constant-current ring
     - the footers at V_GN
   * - 0, 1
     - p
     - VRING: footers fully on
     - V_GP (0.85 V below VRING at tt)
     - constant-current ring
     - the headers at V_GP

The PTAT ring's enable is EN and MODE both, so the PTAT ring stops in MODE n and p. A first version ran both rings in MODE n, at nearly the same period on the shared drives and VRING; their last three periods then differed by 1.0 and 0.8 % at tt, 27 C, 1.8 V (a scratch run, which also had no bleed on VRING). The skew reading uses the constant-current ring only.

Ring
----

A stage is, from VRING down, a switch pfet_01v8 1/0.35 um, the header (starving PMOS, pfet_01v8_lvt 1/4 um, gate on GP), the output, the footer (starving NMOS, nfet_01v8_lvt 0.5/8 um, gate on GN) and a switch nfet_01v8 0.5/0.25 um to VGND. The starving devices sit at the output and the switches at the rails (architecture 10.2). Stage 1 has a second series nfet gated by EN and a pull-up pfet_01v8 0.42/0.35 um gated by EN, so that EN low holds its output at VRING. The ring's PMOS sit in an n-well on VRING, so that no body effect follows VPWR. Seven stages close the ring, and stage 7's output drives the output buffer.

In MODE both the footers mirror MDN, a footer-sized diode fed by the bias's sourced copy (IPTAT_N or ICONST_N), and the headers mirror MDP, a header-sized diode on VRING drained by the sunk copy. The starving devices carry the bias current one to one.

The starving devices are low-threshold devices. V_GN and V_GP are flat at about 0.75 and 0.85 V (section 1), so the overdrive of each stays near 0.3 V over temperature. The PMOS header has W/L = 1/4 against the footer's 0.5/8, four times the footer's, because the PMOS carries about a third of the NMOS current per square: in each skew mode the fully-on device is then several times stronger than the driven one, and the driven edge takes 0.75 to 0.87 of the MODE n period and 0.68 to 1.11 of the MODE p period (``make monitor-ring``, section 6.3). The switches are standard-threshold. With low-threshold switches a stage at fs, 125 C in MODE n could not pull its output down: the off switch, 70 mV from VRING, passed the footer's whole 0.5 uA, and the ring stopped at a DC point with every output near 1.26 V (a scratch DC run of one stage). That is the stop that the second hold-out saw at fs, 125 C.

Fully on means GN at VRING and GP at VGND. A first version took GN to VPWR, and MODE p then followed the supply by 3.6 % over 1.62 to 1.98 V at tt, 27 C, because the fully-on footer, about 15 % of the period, followed its gate (a scratch run of the ring, not kept). The rail switches are 0.42/0.5 um transmission gates to MDN, MDP, V_GN and V_GP, and single 0.42/0.5 um devices for the fully-on levels. Every switch of the cell is at least 0.25 um long.

The output takes stage 7 through two 0.42 um inverters on VRING to a cross-coupled level shifter (nfet 0.84/0.15, pfet 0.42/0.5) on VPWR and an output inverter (pfet 1.68/0.15, nfet 0.84/0.15), so that OUT swings from VGND to VPWR at every supply.

Bleed on VRING
--------------

RBL, a res_xhigh_po of L = 95 um (about 700 kOhm, 2 uA), runs from VRING to VGND. The regulator is compensated at its pass gate and was designed against a 700 kOhm load, the stand-in of the bias bench (section 4). A ring draws its current as a current source, with little conductance. In a first version, whose fully-on footer level was VPWR, VRING oscillated without the bleed at about 770 kHz with 220 to 240 mV peak to peak in MODE n at tt, 27 C, 1.8 V, and a MOS capacitor of 1.7 to 10 pF on VRING made it worse, because it moved the output pole down onto the dominant one (scratch runs). The design review's run of this design without the bleed rang at 1.83 MHz and decayed by 0.75 a half cycle; with the bleed a 0.5 uA load step still rings at 1.9 MHz at fs, 125 C, 1.98 V, about 30 degrees of phase margin, and a MODE change kicks VRING by up to 0.5 V for about a microsecond (doc/design_review.rst RR5). The blanking of section 6.5 covers that recovery. With the bleed VRING holds its mean within 0.4 mV across the modes at tt, 27 C, 1.8 V and carries 47 to 63 mV peak to peak of ring ripple, which repeats with each period.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Devices and sizes (W/L in um)
   * - Stage (x 7)
     - MPS pfet_01v8 1/0.35, MPH pfet_01v8_lvt 1/4, MNF nfet_01v8_lvt 0.5/8, MNS nfet_01v8 0.5/0.25; stage 1 also MNE nfet_01v8 0.5/0.25 and MPE pfet_01v8 0.42/0.35 on EN
   * - Mirror diodes
     - MDN nfet_01v8_lvt 0.5/8, MDP pfet_01v8_lvt 1/4
   * - Rail switches
     - MGN1, MGN1P, MGN2, MGN2P, MGP1, MGP1P, MGP2, MGP2P (transmission gates) and MGN3, MGP3, all 0.42/0.5
   * - Output
     - MB1P, MB2P pfet_01v8 0.42/0.35 and MB1N, MB2N nfet_01v8 0.42/0.25 on VRING; ML1N, ML2N nfet 0.84/0.15; ML1P, ML2P pfet 0.42/0.5; MOP pfet 1.68/0.15, MON nfet 0.84/0.15
   * - Decoder (top)
     - static inverters and NOR gates of nfet_01v8 0.42/0.15 and pfet_01v8 0.84/0.15, and a NAND of 0.84/0.15 devices for the PTAT ring's enable
   * - Bleed (top)
     - RBL res_xhigh_po 0.35/95

A ring holds 52 transistors, the top cell 28 besides, and the bias 66 devices.

Oscillator characterisation
===========================

``make monitor-ring`` (``taclight/monitor/ring.py``) runs ``benches/monitor/ring.sp`` and ``benches/monitor/startup.sp`` on the schematic netlist of ``monitor`` with the libs.tech/combined models, at the five process corners (ss with res and cap high, ff with res and cap low), at -40, 27 and 125 C at 1.62 and 1.98 V and at 27 C, 1.8 V, 70 runs, and one run of ring.sp at a 0.05 ns step at tt, 27 C, 1.8 V. It writes ``doc/monitor_ring.csv``, from which ``taclight/monitor/ring_tables.py`` renders the tables of this section and ``taclight/monitor/classes.py`` the class table of section 6.6. It fails if a run fails or if a figure misses its limit: start-up at most 10 us, each driven edge at least half of its mode's period, saturation margins of at least 0 V, the stage outputs swinging at least 95 % of VRING, and the 0.05 ns comparison within 0.1 %. One ring run takes 318.8 s and one start-up run 23.8 s of CPU at tt, 27 C, 1.8 V (``/usr/bin/time``), about 3.3 CPU hours for the 70 runs; the run behind the tables took 49 minutes of wall time on 8 cores shared with a ``signoff run``. That run ended with one miss, the 0.05 ns comparison (section 9).

What these figures cover and what they do not: the schematic at the locked corners and supply ends with an ideal supply, the start-up and every mode of both rings, their blanking, drive and VRING sensitivities and the skew classes. They do not cover mismatch (no Monte Carlo run of the rings; the design review's ten samples are in doc/design_review.rst RR2), layout parasitics (no layout), the readout (no temperature or skew reading is made from the counts yet) or the libs.tech/ngspice model library.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - What it does
   * - ``startup.sp``
     - The supply ramps from 0 V in 1 us with EN tied to it, MODE both, 16 us at reltol 1e-3. ``benches/monitor/ring_post.py startup`` (``taclight/monitor/rings.py``) takes each output's final period as the mean of its last three cycles, fails a run whose last three periods differ by more than 1 %, and gives startup_us, the start of the first cycle from which both oscillators stay within 1 % of their final periods, counted from the start of the ramp. It also prints both periods, their counts in 1 ms and the mean supply current over the last three PTAT cycles. This is the ``readout`` bench of ``signoff/monitor.toml``, which holds the startup row to it.
   * - ``ring.sp``
     - One run at reltol 1e-4 and a 0.5 ns step: the same start-up in MODE both to 14 us, MODE n to 23 us, MODE p to 32 us and MODE both again to 38 us. Each mode's period is the mean of the interpolated rising crossings of its last three cycles before the next change, after a blanking of 3 us; a run fails if those three periods differ by more than 1 %. The blanking needed is the time after a change from which every two-cycle mean stays within 0.5 % of the final period; the bench fails if that exceeds 3 us, and prints the error that the change leaves in a 1 ms count started at the blanking. Three twin rings on filtered ideal copies of VRING, V_GN and V_GP run in MODE n and p: a nominal one, one with VRING and V_GP raised 20 mV (the drop held) and one with both drives raised 5 mV, which give each mode's sensitivity to VRING and to its own drive. The driven share is the mid-swing delay of stages 3 to 5 on the driven edge over the sum of both edges' delays. The saturation margin is Vds - Vdsat of stage 3's footer at its output's falling mid-swing crossings and of its header at the rising ones, in MODE both (both devices) and in MODE n and p (the driven device).

Periods and counts
------------------

Periods of the PTAT and constant-current oscillators in MODE both and of the constant-current oscillator in MODE n and MODE p, from ``make monitor-ring`` (libs.tech/combined, ss with res and cap high, ff with res and cap low), with the counts of MODE both in the counters' 1 ms window from ``startup.sp``. MODE n / MODE p is the skew ratio. Over all points the PTAT oscillator runs 452.6 ns (ff, 125 C, 1.62 V) to 755.5 ns (ss, -40 C, 1.62 V), 1324 to 2211 counts in 1 ms, and the constant-current oscillator 360.2 to 517.5 ns, 1931 to 2777 counts. MODE n runs 277.8 to 470.6 ns. MODE p runs 138.5 ns (fs, 125 C, 1.98 V) to 1267 ns (sf, -40 C, 1.62 V), 789 counts in 1 ms, which resolves 0.13 %. At tt the skew ratio is 1.00, 1.58 and 2.30 at -40, 27 and 125 C, and the ratio of the constant period to the PTAT period, which the temperature reading uses, is 0.608, 0.725 and 0.876, 0.22 %/K. From 1.62 to 1.98 V that ratio moves at most 0.26 % and the skew ratio at most 0.77 % (both at fs, -40 C). The periods do not follow the bias currents in proportion: at tt the PTAT current rises 1.67 times from -40 to 125 C and its period falls only 1.26 times (doc/design_review.rst RR1).

.. include:: monitor_ring_tables.rst
   :start-after: .. table-start: periods
   :end-before: .. table-end: periods

Modes: driven share and sensitivities
-------------------------------------

The driven share of each skew mode and each mode's sensitivity to its own drive and to VRING, from the same runs. The driven edge takes 0.75 (sf, -40 C, 1.62 V) to 0.87 of the MODE n period and 0.68 (fs, 125 C, 1.62 V) to 1.11 of the MODE p period; a share above 1 means that the fully-on edge crosses mid-swing before its input does. A MODE n period moves -0.38 to -0.68 %/mV of V_GN and a MODE p period -0.13 (fs, 125 C, 1.98 V) to -1.02 %/mV (sf, -40 C, 1.62 V) of the drop V_GP, and each moves at most 0.085 %/mV with VRING at its drive held; the skew ratio moves -0.002 to +0.077 %/mV with VRING. VRING's 8 mV bound thus moves the skew reading by at most 0.62 %, and its departures from tt of -57 to +76 mV (section 4) by up to about 6 %, an offset of the corner that the class truth includes.

.. include:: monitor_ring_tables.rst
   :start-after: .. table-start: modes
   :end-before: .. table-end: modes

Start-up, blanking, saturation and supply current
-------------------------------------------------

Both oscillators run within 1 % of their final periods 4.60 us (ff, -40 C, 1.98 V) to 6.81 us (fs, 125 C, 1.62 V) after the start of the supply ramp, against the startup row's 10 us; ``signoff run signoff/monitor.toml`` gives 6.81 us at fs as well. After a MODE change every two-cycle mean is within 0.5 % of its final period after at most 2.42 us (sf, -40 C, 1.62 V, MODE p); a 1 ms count started 3 us after the change is off by at most 0.0005 %, and one started at the change by up to -0.21 % (MODE p, sf, -40 C, 1.98 V). The last three periods of a mode differ by at most 0.64 % (MODE n, ss, -40 C, 1.98 V, where the ring's odd and even periods alternate by a few tenths of a percent for several microseconds after the change). Stage 3's starving devices keep at least 0.40 V between Vds and Vdsat in MODE both and 0.32 V (footer, MODE n) and 0.088 V (header, MODE p, fs, 125 C, 1.62 V) in the skew modes, and every stage output swings the whole of VRING. With both oscillators running the monitor draws 7.17 to 12.39 uA, and up to 16.7 uA in MODE p (ff, 125 C, 1.98 V), against the 20 uA stretch row.

.. include:: monitor_ring_tables.rst
   :start-after: .. table-start: timing
   :end-before: .. table-end: timing

Instructions to the counter's user
----------------------------------

Count rising edges of OUT_PTAT and OUT_CONST over 1 ms. After EN rises or the supply comes up, wait 10 us before the first count. After every change of MODE_N or MODE_P, discard the first 3 us. MODE n and MODE p give a count on OUT_CONST only; OUT_PTAT is held high in those modes, and both outputs are held high while EN is low. The skew reading is the MODE n count of OUT_CONST over its MODE p count, inverted to a period ratio, against the tt curve at the temperature read in MODE both. EN low stops both oscillators but not the bias, which draws about 7.9 uA at tt, 27 C, 1.8 V with the bleed (design review RR7) whenever VPWR is up.

Skew class truth
----------------

The class of each corner is set by the currents of the ring's starving devices at the mode drives (D22, D44): the footer MNF (nfet_01v8_lvt 0.5/8 um) at V_GN and the header MPH (pfet_01v8_lvt 1/4 um) at V_GP below VRING, each with its drain at half of VRING, with the drives and VRING that ``make monitor-ring`` measured at that corner, temperature and supply. I_n / I_p over its tt value above 1.5 is N-fast, below 1/1.5 P-fast, and balanced in between. ``tests/test_monitor_class_truth.py`` fails if a corner's class at any point differs from the one the readout assumes (``taclight/monitor/classes.py``: tt, ss and ff balanced, sf N-fast, fs P-fast), and if the ring's own skew (the tt period ratio over the corner's) leans the other way or differs from the currents' by more than a factor of 1.5. At the points of ``make monitor-ring`` the corners keep the assumed classes: sf's skew is 1.90 to 4.78 and fs's 0.42 to 0.64, while ss lies at 1.08 to 1.40 and ff at 0.80 to 0.95 (table below, generated from doc/monitor_ring.csv). fs at 125 C (0.635) and ss at -40 C (1.40) are the nearest to the 1/1.5 and 1.5 bounds, and the ring's own period ratio puts fs at 125 C at 0.79 (doc/design_review.rst RR3): the readout's boundaries must come from the ring's tt curve and separations in each 10 C band (architecture 10.3), not from these bounds.

.. include:: monitor_classes.rst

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

The hold-out designs of architecture sections 10.1 and 10.2.1 broke in the cases below. Each is answered with the figure of this design from ``make monitor-bias`` or ``make monitor-ring`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) as named.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Case
     - Hold-out
     - This design
   * - start-up at 125 C and from 0 V
     - The first design stayed in its 5 to 8 nA leakage state for 30 us at 125 C at every corner. The second settled within 2 % in 7.3 us at 30 of 30 points.
     - Every run starts. The bias settles within 0.5 % in 5.77 to 8.87 us (``make monitor-bias``), and both oscillators run within 1 % of their periods 4.60 to 6.81 us after the supply ramp (``make monitor-ring``), at every corner, at -40, 27 and 125 C and at 1.62 and 1.98 V.
   * - CTAT loop
     - relaxation oscillation between 79 and 1660 nA after power-up at tt, 27 C, 1.98 V
     - XCY compensates the loop. ICONST settles within 0.5 % in 4.63 to 6.43 us, and no output rings after a supply step (``make monitor-bias``).
   * - supply sensitivity
     - PTAT 6 to 10 %/V and the constant current up to 55 %/V at -40 C, 1.62 V in the first design, at most 2.2 %/V in the second
     - IPTAT 0.14 to 0.28 %/V and ICONST 0.11 to 0.24 %/V, with cascoded lvt mirrors (``make monitor-bias``). The count ratio moves at most 0.26 % and the skew ratio at most 0.77 % from 1.62 to 1.98 V (``make monitor-ring``, fs, -40 C).
   * - supply current
     - 1.5 to 2.5 uA of bias, 2.7 to 6.8 uA with both rings
     - 7.17 to 12.39 uA with both oscillators running, the bleed included (``make monitor-ring``), against the 20 uA stretch row.
   * - slope of the constant current
     - moved by about 0.02 %/K at sf and fs in the second design
     - -0.018 to +0.088 %/K at 27 C, 1.8 V over the five corners (``make monitor-bias``).
   * - supply dependence of the skew reading through VRING
     - classes overlapped over supply
     - VRING spreads at most 2.50 mV over 1.62 to 1.98 V, V_GN 0.68 mV and V_GP 0.82 mV (``make monitor-bias``). The skew ratio moves at most 0.077 %/mV with VRING (``make monitor-ring``).
   * - ring oscillation
     - MODE n and p jittered 40 to 94 %, and MODE n stopped at fs, 125 C, 1.98 V in the second design
     - Every mode oscillates at every corner, temperature and supply end, with the last three periods within 0.64 % and every stage output swinging the whole of VRING (``make monitor-ring``). Standard-threshold switches keep MODE n running at fs, 125 C (section 5.3).
   * - temperature error after one trim
     - -13 to +15 C from supply alone in the first design, 9.3 C worst in the second
     - The readout is not built. The design review trimmed this design's count ratio at 27 C and read up to +5.68 C at ss, 125 C (doc/design_review.rst RR1).
   * - mismatch, 40 seeds at tt
     - count ratio sigma 9 % and 10.7 %
     - Not run by the project. The design review's ten samples read a trimmed temperature sigma of about 3.9 C (RR2).
   * - CPU
     - 0.5 to 3 s and 2.5 s per simulated us
     - One ring run (38 us of the monitor and its three twin rings at a 0.5 ns step) takes 318.8 s of CPU, 8.4 s per simulated us, and one start-up run (16 us at reltol 1e-3) 23.8 s, at tt, 27 C, 1.8 V (``/usr/bin/time``).

Open items
==========

The monitor misses the items below. The figures are from ``make monitor-bias`` and ``make monitor-ring`` (libs.tech/combined, ss with res and cap high, ff with res and cap low) as named.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Item
     - Figure
     - Limit
   * - VRING departure from tt
     - -56.8 mV (sf, 125 C, 1.98 V) to +76.3 mV (fs, 125 C, 1.98 V), ``make monitor-bias``
     - 8 mV (architecture section 10.2, D38)
   * - V_GN departure from tt
     - -31.0 mV (sf) to +43.4 mV (fs), both at 125 C, 1.98 V, ``make monitor-bias``
     - 8 mV, or a trim at 27 C (architecture section 10.2)
   * - V_GP departure from tt
     - -34.9 mV (sf) to +49.0 mV (fs), both at 125 C, 1.98 V, ``make monitor-bias``
     - 8 mV, or a trim at 27 C (architecture section 10.2)
   * - skew ratio against a 0.05 ns run
     - -0.27 % at tt, 27 C, 1.8 V (1.5841 at the bench's 0.5 ns step against 1.5883), ``make monitor-ring``
     - 0.1 % (D42)
   * - temperature and skew readings
     - not built; the design review's trims and samples are in doc/design_review.rst RR1 to RR3
     - temperature_error, skew_margin and their mismatch rows
   * - enable
     - EN stops the rings only; the bias, VRING and the bleed draw about 7.9 uA with EN low (design review RR7)
     - none in the specification

The CTAT half of VRING and of the drives is Vgs(MA), which moves with the transistor corner. VRING reads low at sf and high at fs, and the drives with it. The MODE p period at the 0.5 ns step of ring.sp is 0.25 % longer than with a 0.05 ns step at tt, 27 C, 1.8 V, which makes the skew ratio 0.27 % low; a finer step over all 35 points would take about four times the CPU of ``make monitor-ring``.

Sign-off
========

``signoff run signoff/monitor.toml`` runs the bias benches (bias, bias_startup, supply_step) and the whole monitor's start-up (the readout bench, ``startup.sp``) on the schematic netlists of ``monitor_bias``, ``monitor_ring`` and ``monitor``. A binding row cannot be met before the monitor has a layout. The startup row is held on the schematic by its item startup/schematic, which passes: 6.81 us at fs, 125 C, 1.62 V against 10 us; its layout item stays on ``signoff/pending``. The bias's rows and the counts are stretch rows, which are printed and gate nothing. The bias is held to its limits by ``make monitor-bias``, which fails on any miss of supply sensitivity, supply spread or ringing, the rings by ``make monitor-ring`` (section 6), and both by the own checks of ``make test``: ``make hand-check`` (section 7) and ``make monitor-startup-check``, which runs the bias start-up bench at tt, 125 C, ss, -40 C and fs, 125 C, all at 1.62 V, and fails if a run ends in the leakage state or does not settle.

.. list-table::
   :header-rows: 1
   :widths: 24 30 16 30

   * - Row
     - Figure
     - Limit
     - Points
   * - startup (binding)
     - ``readout.startup_us``
     - 10 us
     - 30, each corner at -40, 27 and 125 C and 1.62 and 1.98 V
   * - supply_current (stretch)
     - ``readout.supply_current_ua``
     - 20 uA
     - 5, each corner at its own temperature and supply
   * - ring_ptat_count, ring_const_count
     - ``readout.ptat_count_1ms``, ``readout.const_count_1ms``
     - at least 1000
     - 30 each
   * - bias_iptat_supply
     - ``bias.iptat_supply_pct_v``
     - -2 to 2 %/V
     - 15, each corner at -40, 27 and 125 C
   * - bias_vring_supply
     - ``bias.vring_supply_mv``
     - 8 mV
     - 15, each corner at -40, 27 and 125 C
   * - bias_settle
     - ``bias_startup.bias_settle_us``
     - 10 us
     - 30, each corner at -40, 27 and 125 C and 1.62 and 1.98 V
   * - bias_step_rings
     - ``supply_step.step_rings``
     - 0
     - 30, each corner at -40, 27 and 125 C and 1.62 and 1.98 V

The readout bench also runs for the samples of the mismatch rows and for the temperature and skew rows, which it cannot meet: it prints no temperature or skew figure yet. The planted fault startup_cascode_gate_held (``tests/faults/startup_cascode_gate_held.patch``) ties the gate of MS6 to VGND in the bias's schematic and netlist, and ``make monitor-startup-check`` must then fail with the leakage state. The faults check of the same run applies it to a copy of the project. The locked rows temperature_error, skew_margin and their mismatch and stretch forms stay on ``signoff/pending``. Only a run whose last line is ``SIGNOFF PASS`` is signed off.
