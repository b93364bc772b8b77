=============
Design review
=============

.. sectnum::
   :suffix: .

Review
======

The architecture was reviewed once, before any design work started. Three reviewers who had no part in the plan received only the requirements, the plan as first written and the locked limits. One looked for faults in ordinary operation, one at the limits, on errors and on mode changes, and one against the budgets. Each worked by reading and hand calculation, with at most one short ngspice run to confirm a suspected fault. Every finding was checked against the plan and the spike runs, and the plan was corrected. No requirement or limit was eased.

Severity S marks a serious finding and M a minor one.

Findings
========

The findings are listed below with the case that fails, the fix and the test or run planned to cover each.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The bias factor g(V) of the laser model jumps from 0.649 to 0 at zero bias.
     - S
     - A fault-map spot on a junction held at 0 V (MD's drain on SN, an n+ drain of dfxtp_1 at logic 0). The node equation has no solution and ngspice stops with "timestep too small".
     - g takes max(V, 0) and is continuous and never zero. The junction's own diode clamps forward bias.
     - ``tests/test_laser_model.py`` checks g at +1 mV and -1 mV (0.649545 and 0.649351). ``tests/test_laser_deck.py`` runs an alarm search with the spot on MD's drain on SN, which must finish, and ``tests/test_fault_map_runs.py`` runs the fault map's runner over the centroid of that drain, whose searches must all finish.
   * - D2
     - Searches that cannot bracket leave the flip-flop row and the map without a figure.
     - S
     - Row 3 at every corner. About half of the 80 junction and state pairs of dfxtp_1 can never change Q. A 1 to 20 uA pulse on slave node a_891_413 with Q = 0 left Q at 4.7 nV.
     - Every search has a ceiling (1 mA a junction for the flip-flop, 10 times the spot's flip strength for the alarm), and no flip below it is a recorded result. Only pairs that push the node towards the other rail are searched. A run fails if no pair flips, if the p+ junction on a_891_413 with Q = 0 does not flip, or if a simulation errors.
     - ``benches/optical_sensor/flipflop.sp`` searches every pair that pushes its node towards the other rail up to 1 mA and prints no flip below it as a result. ``tests/test_flipflop.py`` runs it on ideal stand-ins: pairs that never flip, a pair that must flip and does, and three runs that must fail (nothing flips, the slave pair does not flip, a transient stops). At tt, 27 C, 1.8 V, 21 of the 36 searched pairs of the real flip-flop never flip (doc/optical_sensor.rst section 7). The laser searches have the same kind of ceiling (1 mA in the spot's largest junction). ``tests/test_laser_deck.py`` runs a flip search at the photodiode that never reaches it and the spot on the p+ drain of a_891_413 with CLK 0 and Q 0, which must flip and does, and ``make hand-check`` fails if that spot has no least flip strength in ``make laser`` (doc/laser_model.rst section 7). In the fault map a width at which no spot flips fails the map (``tests/test_fault_map.py``), and a spot's search that does not reach its ceiling is a recorded result.
   * - D3
     - The dark state is set by the gmin of ngspice, not by the devices.
     - S
     - .op with EN_B low at tt, 27 C, 1.8 V gives SN of 0.65 to 0.89 V, ALARM_B near its trip point and 11.4 uA of supply current. gmin (1 pS) puts 1.8 pA into SN, about 1000 times the MS junction leakage at 27 C.
     - The dark and noise benches set gmin to 1e-15 S or lower and state it. For .op and .noise, SN is held at its 10 us dark value by an ideal noiseless current source, and the dark supply current is measured at that point.
     - ``tests/test_gmin.py`` runs the dark bench on the extracted cell at gmin 1e-15 and 1e-16 S at tt 27 C 1.8 V, ss 125 C 1.62 V, ff -40 C 1.98 V, sf -40 C 1.62 V and fs 125 C 1.98 V, and requires SN at 10 us to move less than 5 mV. Every sensor deck sets gmin to 1e-15 S, and the dark supply current is taken with SN held at its 10 us value. ``noise.sp`` holds SN with an ideal current source taken from a .op at its 10 us value and fails if SN there is more than 1 mV off. The largest difference over the 45 points is 25.8 uV.
   * - D4
     - The noise calibration compares unlike quantities.
     - S
     - The static case at tt. SN behaves as a random walk within 10 us (pole between 100 Hz and 2 kHz), so the window variance and the .noise integral from 1/T differ by an rms ratio of 1.81 even with exact sources, on about 2.5 degrees of freedom.
     - The variance of SN increments at a lag d of 1 to 10 ns is compared with the integral of S_v(f) 4 sin^2(pi f d). The trnoise sources sit on the main .noise contributors. Row 5 uses the rms change of SN over one 10 us reset period.
     - The noise_calibration row (0.899 at tt in ``signoff run``), and ``tests/test_noise.py``: the increment estimator on a random walk and on sampled white noise with known variances, and the sin^2-weighted integral on a flat band, a 1/f^2 spectrum and a single pole with closed forms. The sources are trrandom on a fixed seed, because ngspice 45 seeds trnoise from its process id (``tests/misses.md``). The calibration checks MD's source only weakly, as MD carries at most 5.7 % of the short-lag variance (doc/optical_sensor.rst section 8).
   * - D5
     - The CI budget does not close on two cores.
     - S
     - optical_sensor and monitor sign-off at the locked corners. The flip-flop bench needs about 2 h over 45 runs and the 10 us trnoise run 16 s a run. The monitor rings have 84 to 92 transistors, not 30, and cost about 160 s a run.
     - Flip currents come from a .dc sweep, confirmed by two transients at plus and minus 2% on the weakest two pairs. The trnoise step is set by the calibration row. Monitor periods come from the last three cycles, with MODE changes and the 27 C trim inside one run and vdd 1.62 and 1.98 V only. Each bench gets a measured CPU budget and CI prints the time of each step.
     - CI's printed step times and the CPU budget table of section 6. The flip-flop bench takes 11.4 CPU seconds a run in transients (45 runs, 8.5 CPU minutes), not .dc (D23). The noise bench takes 4.1 CPU seconds a run with 60 ps samples in its 0.5 us calibration run and 2 ns samples in its 10 us dark run. The sensor's three planted faults take 53 to 84 CPU seconds in a whole ``signoff run``, against the 5 minutes of the planted-faults step. The monitor's benches are in the table of section 6.
   * - D6
     - The count resolution of the monitor uses up the temperature budget.
     - S
     - The PTAT oscillator at ss, -40 C, res high. The PTAT current spans 114 to 391 nA, and a 100 us window gives 105 to 317 counts, so one count is 0.32 to 0.95 %, or 0.53 to 1.6 K for each counter at a ratio slope of about 0.6 %/K.
     - The counting window is 1 ms, set in the digital logic outside the block, which makes one count 0.05 to 0.16 K. The resistor and start-up are sized for 114 to 391 nA.
     - Readout tests that quantise the counts with the 1 ms window (not built yet)
   * - D7
     - The skew formula V_M/(VDD - V_M) does not hold for starved rings.
     - M
     - The next stage switches near VDD - \|Vtp\| in MODE n and near Vtn in MODE p.
     - The decision boundaries come only from the simulated tt curve. No formula is stated.
     - skew_margin row at every corner (not built yet)
   * - D8
     - The reset-policy row passes by construction.
     - M
     - It is checked at the points the policy was derived from, so a wrong band edge or the reading error of the monitor cannot show.
     - reset_policy_margin is evaluated at the interval of the band that a reading 5 C below the true temperature would select.
     - reset_policy_margin row (not built yet)
   * - D9
     - The enlarged-gate fault was sized with the oxide capacitance.
     - M
     - MN in depletion gives about a third of 8.4 fF/um2. A 3 um2 gate then gives a 10 ns threshold near 1.5 uA, still under the 2 uA limit.
     - The gate area is found by simulation at 1.98 V so that the 10 ns threshold exceeds 2 uA at every corner. The 20 uA bisection ceiling leaves the faulty run a figure to print.
     - The [[fault]] entry inverter_gates_enlarged of ``signoff/optical_sensor.toml`` with ``fails = "spec:alarm_10ns"``. ``make fault-sizing`` stepped the gate length of 0.58 um fingers by 0.25 um on the extracted patched cell at every corner, temperature and supply (kit corners without res and cap), and 3.25 um is the least length whose least threshold (2.205 uA, sf, -40 C, 1.62 V) is above 2 uA by more than the search's 2 % bracket. The faults check of ``signoff run`` gave 2.205 to 2.891 uA, every point over the limit. At 1.5 um, 2.6 um2 of inverter gate in all, the least threshold was 1.04 uA, under the limit as the finding expects for 3 um2. MN in depletion gives 0.193 of Cox at SN = 0 V, not a third, and ``make hand-check`` compares the added capacitance with that fraction (ratio 1.145, doc/optical_sensor.rst section 11).
   * - D10
     - The recovery measure fails at cold.
     - M
     - Recovery takes 0.1 to 1 ms at -40 C.
     - Recovery is measured in its own deck, where a failed measure cannot void rows 1 and 2. The run stops at 1 ms and prints "not recovered within 1 ms" as its result.
     - ``benches/optical_sensor/recovery.sp`` is its own deck with a 1 ms ceiling. It runs 2 us with 100 ps steps and, only if the alarm has not cleared, 1 ms with 1 us steps. At sf, -40 C the extracted cell prints the ceiling (1000 us), and rows 1 and 2 are measured by the pulse deck whatever it prints. The ideal stand-in of ``tests/test_bench.py`` checks the "not recovered" branch.
   * - D11
     - The dark supply current breaks the unit-prefix rule at -40 C.
     - M
     - About 1e-6 nA is printed.
     - The figure is listed in the bench's as_printed.
     - ``supply_current_na`` is in the dark bench's ``as_printed``. At -40 C the extracted cell prints about 6.6e-06 nA, which signoff accepts (dark_current stretch row).
   * - D12
     - The sizing of MS holds.
     - none, not a fault
     - At SN = 0.8 V and 27 C, MS with its gate on EN_B carries 0.30 uA at L = 0.15 um and 60 pA at L = 3 um.
     - None needed. A length of 1 to 3 um meets row 1 and fits the floorplan, and the gate on EN_B is kept as the first choice.
     - Nothing to cover. The sizing study (doc/optical_sensor.rst section 4) chose MS at 1.5 um with its gate on EN_B.
   * - D13
     - The Verilog model holds the alarm that the circuit clears by itself. Review case 7.1.
     - S
     - A strike 2 us after EN_B falls, read just before the next 10 us reset. The model held ALARM_B low until EN_B rose, while the cell clears in about 0.1 us at hot, fast corners. The recovery bench on the extracted cell gave 0.097 us of alarm at fs, 125 C, 1.98 V, so the case held.
     - Fixed. The model's ``light`` task takes the light's duration, and ALARM_B stays low for that duration plus ``TAIL_NS`` (default 6.542 ns, the shortest tail of ``make characterise``), or until EN_B rises. The datasheet states that ALARM_B must set an asynchronous latch.
     - ``tests/test_verilog.py`` with ``benches/optical_sensor/model_tb.v``: reset, arm, a 100 ns and a 10 ns strike, each read 2 us later, and re-arm. The hold-until-reset model of ``tests/cases/optical_sensor_latching.v`` fails it at the 2 us read.
   * - D14
     - The reset policy row never tests a band edge. Review case 7.2.
     - S
     - Bands split midway leave the 27 C band's interval set at 27 C up to 76 C, where leakage is about 40 times higher, while the row tests readings of -45, 22 and 120 C only.
     - Not built yet. Fixed band edges every 10 C from -50 to 130 C, each band's interval from dark runs at its upper edge plus 5 C over the class's corners and both supply ends (architecture 10.4). The rule stands in the pending row of reset_policy_margin.
     - reset_policy_margin row and the policy test at every band edge (not built yet)
   * - D15
     - The fault map judges 10 ns attacks by the 100 ns alarm. Review case 7.3.
     - S
     - A spot where Q flips at strength 1 and the 100 ns alarm needs 0.2 is counted as protected, though a 10 ns pulse of strength 1 flips Q without an alarm. The sensor's side held on the extracted cell: at tt, 27 C, 1.8 V the 10 ns threshold is 0.338 uA and the 100 ns threshold 0.034 uA, 9.8 times less (``make characterise``).
     - The map searches the flip and the alarm at each width for every spot, at 100 and 10 ns in ``make test`` and also at 5 ns in ``make fault-map``, and the datasheet's protected distance is the least over the widths. flip_ratio_10ns is a locked row.
     - ``make coarse-map`` in ``make test`` (1 um grid, tt, 27 C, 1.8 V, 100 and 10 ns), ``make fault-map`` (doc/fault_map.rst section 5) and the flip_ratio_10ns row
   * - D16
     - Mirror mismatch can put a die in the wrong skew class. Review case 7.4.
     - S
     - The input device's error of the footer or header mirror is common to all seven stages. The mirror primitive's test cell gives -2.08 to +2.10 % at three sigma about the mean (mirror_mismatch of ``signoff run signoff/primitives.toml``, 40 samples at tt), the size of error that moves a die 1 % inside its boundary into the next class.
     - Not built yet. skew_margin_mismatch is a locked row, and until it is met the policy takes the shortest interval over all skew classes in each band. Both stand in the pending rows of the monitor and the policy.
     - skew_margin_mismatch row (not built yet)
   * - D17
     - Trimming at each test supply hides the monitor's supply error. Review case 7.5.
     - S
     - A bench that trims at 1.62 V for the 1.62 V run has zero error at 27 C by construction, and about 8 C of supply error is never seen.
     - Not built yet. One trim per die at 27 C and 1.8 V serves every temperature and supply (architecture 10.2). The rule stands in the pending row of temperature_error.
     - temperature_error row at 1.62 and 1.98 V (not built yet)
   * - D18
     - The sensor of the first layout fails row 1 at the fast-PMOS hot corner.
     - S
     - The review gave a trip point of 1.19 V and SN of 1.14 V at fs, 125 C, 1.98 V for MS at 2 um and MP at twice MN, on the models of libs.tech/ngspice (D39). On libs.tech/combined, which signoff loads, the pulse bench on the first layout's extracted cell (commit 8977a71) gave a trip point of 1.104 V and a 100 ns threshold of 0.351 uA there, so row 1 held with 30 % to spare.
     - The inverter ratio was swept anyway (doc/optical_sensor.rst section 4). MN at twice MP lowers the hot trip point and the 100 ns threshold at that corner to 0.091 uA.
     - alarm_100ns and alarm_10ns rows at every corner, temperature and supply of ``signoff run signoff/optical_sensor.toml``
   * - D19
     - The model's alarm width comes from the wrong pulse.
     - S
     - A model whose alarm lasts the recovery bench's width (100 ns pulse) is about eight times too long for a 10 ns strike.
     - Fixed with D13. The alarm lasts the light's duration plus the tail.
     - ``tests/test_verilog.py``: a copy of the model whose alarm lasts 100 ns plus the tail for every strike, made from the product model in the test, fails the 10 ns strike and passes the 100 ns one.
   * - D20
     - CI overruns 60 minutes on two cores once the monitor lands.
     - S
     - The skew mismatch row, the map's extra widths and the policy test take the plan's table from about 80 to about 118 CPU minutes.
     - Not built yet. Budgets are re-set from measured times and cut at the bench, never by dropping a corner or a row.
     - CI's printed step times and the CPU table below
   * - D21
     - No temperature band holds a reading of -45 C.
     - M
     - At a true -40 C the policy row looks up a reading of -45 C, below the first band.
     - Not built yet. Bands run from -50 to 130 C, and a reading outside the table takes its shortest interval.
     - policy tests at -45 and 130 C (not built yet)
   * - D22
     - The skew classes were named backwards for this kit.
     - M
     - fs is slow NMOS and fast PMOS in this kit, so a bench that took the truth from the names would fail or pass with the classes swapped.
     - The monitor's classes are measured: ``taclight/monitor/classes.py`` takes the currents of the rings' starving devices at the mode drives of each corner, temperature and supply (D44) and classes a corner N-fast above 1.5 times tt's I_n / I_p and P-fast below 1/1.5. The sensor's benches take no strength from a corner's name. They run every corner, and the sizing study records fs as the corner of the lowest 100 ns margin from measurement.
     - ``tests/test_monitor_class_truth.py`` over the 35 points of ``make monitor-ring``: sf is N-fast (1.90 to 4.78), fs P-fast (0.42 to 0.64), tt, ss and ff balanced (0.80 to 1.40), as the readout assumes; the ring's own period ratio leans the same way within a factor of 1.5.
   * - D23
     - The .dc search of flip currents fails at the cold corners.
     - S
     - dfxtp_1 at ff, 1.98 V and sf, 1.62 V, both at -40 C. Newton fails at almost every point of a .dc sweep of the junction current, and .dc reports flips that no transient confirms.
     - Every flip current comes from transients: a screening of every pair at 2 % below the least flip found so far, bisection of the pairs that flip there, and a confirmation at plus and minus 2 %. Flip is Q still changed 30 ns after the pulse.
     - The flip-flop bench at every corner, temperature and supply in ``signoff run``. Its transient form costs 11.4 CPU seconds a run (section 6). The one .dc that remains, ``slave_hold.sp`` of the hand check, runs at tt, 27 C only. The laser's flip searches are transients too, each found flip confirmed at 2 % above and below (``benches/laser/flip_spot.py``).
   * - D24
     - The kit's flip-flop netlist has no junctions.
     - M
     - The kit's SPICE netlist of dfxtp_1 gives no drain areas, so no junction diode or capacitance, and a struck node is driven past the rail.
     - The benches use the flip-flop that signoff extracts from the kit's layout, with areas and the same net names. signoff supplies it to the flip-flop bench, and ``make pytest``, ``make hand-check`` and ``make flipflop-table`` write it to ``build/extracted/sky130_fd_sc_hd__dfxtp_1.spice`` (``signoff extract``) for own runs.
     - ``tests/test_flipflop.py`` requires a current source on every source and drain net of that netlist for each diffusion type on it. The laser model's decks use the same netlist, and ``tests/test_laser_junctions.py`` requires both junctions of every transistor of the kit's netlist of dfxtp_1 in the junction map, with the kit's net names.
   * - D25
     - The monitor's bias does not start at 125 C.
     - S
     - A hold-out bias with an always-on pull-up on its start-up node stayed at 5 to 8 nA at 125 C at every corner after a 1 us supply ramp, and its CTAT loop oscillated between 79 and 1660 nA at tt, 27 C, 1.98 V.
     - The start-up senses the loop current (MS2, four copies of MN1) against a pull-up of three pfet_01v8 of 0.42/15 um and, while the loop is off, pulls both the PMOS gate line and the cascode gate low (MS1 and MS6). The first version pulled only the gate line and stayed at zero current at every corner, because the cascodes were held off. The CTAT loop has a 4/4 um gate capacitor on its high-impedance node.
     - ``benches/monitor/startup.sp`` with ``benches/monitor/settle_post.py``, which fails a run that ends in the leakage state (a current under 50 nA or VRING under 1 V) or has not settled. ``make monitor-bias`` ran it at every corner, temperature and supply: every run started, and the last output settled within 0.5 % after 6.78 to 10.19 us (fs, 125 C, 1.62 V, VRING). ``benches/monitor/supply_step.sp`` found no ringing after a 50 mV step at any point. The stretch rows bias_settle and bias_step_rings of ``signoff run signoff/monitor.toml`` run both on the schematic.
   * - D26
     - Starved rings follow the supply, and MODE n and p do not oscillate cleanly.
     - S
     - The hold-out's PTAT ring moved about 170 %/V while its current moved 7.5 %/V, and with a bypass switch on each stage MODE n and p jittered by 40 to 94 %.
     - The rings run from VRING with their PMOS in an n-well on VRING, the starving devices next to the output and no bypass switch; the fully-on levels are VRING and VGND, not VPWR. The two rings are one cell. ``benches/monitor/ring.sp`` fails a run whose last three periods differ by more than 1 %, and checks Vds - Vdsat of stage 3's starving devices in every mode and the swing of the stage outputs.
     - ``make monitor-ring`` at 35 points: last three periods within 0.64 %, saturation margins at least 0.40 V in MODE both and 0.088 V in the skew modes, full swing everywhere; the count ratio moves at most 0.26 % and the skew ratio 0.77 % from 1.62 to 1.98 V. The temperature_error and skew_margin rows wait for the readout.
   * - D29
     - The photodiode area was chosen after the sizes that depend on it.
     - S
     - Each square micrometre of MS source adds capacitance to SN and raises the 10 ns threshold, so a change after the fault map would reopen rows 1 to 4 and the planted gate fault. The finding says about 1 fF per um2; the sizing study measured about 0.6 fF per um2 at the dark point (``tests/misses.md``).
     - The sizing study fixed the area at 1.0 um2 with the other sizes, before the planted faults and the fault map (doc/optical_sensor.rst section 4).
     - The sizing study's table. The enlarged-gate fault was sized on the cell with that area (section 11 of the datasheet).
   * - D30
     - The map's pulse contradicted the model.
     - M
     - The laser order gave 100 ps edges and the plan 1 ns edges and a 1 ns tail, which adds charge at 10 ns and moves the protected distance.
     - The map's sources use the plan's P(t) (a 1 ns rise, the flat width, a 1 ns exponential tail), and the specification's benches keep 100 ps edges.
     - ``tests/test_laser_model.py`` checks the charge of P(t) at 10 ns against the hand value of 11.5 ns, and ngspice's integral of the PWL source that the decks write against the same value within 0.2 %. That is 14 % more charge than the pulse bench's 10.1 ns at 10 ns (doc/laser_model.rst section 3). The fault map's decks write the same P(t) (``fault_map.search_lines``), and ``make hand-check`` compares the map's alarm at the MS source with ``alarm_spot.py`` at both widths.
   * - D31
     - Layout faults without a build catch nothing.
     - M
     - A patch to a layout generator with no build leaves the old GDS, so signoff judges the good cell.
     - Each [[fault]] that patches a generator has a build that reruns it. inverter_gates_enlarged remakes the GDS, LEF and netlist with ``make``, sensing_node_shorted and photodiode_opened rerun the sensor's generator, and guard_ring_deleted reruns the mirror's.
     - The faults check of ``signoff run signoff/optical_sensor.toml`` (3 of 3 caught) and of ``signoff/primitives.toml`` (1 of 1). The two layout faults fail LVS, and their patched layouts are clean in DRC.
   * - D32
     - The skew reading follows the supply more than the process.
     - S
     - In the unregulated hold-out the MODE n period rose 36 % from 1.62 to 1.98 V at tt, -40 C, and the balanced class spanned -16 to +37 %.
     - The rings will run from VRING, a regulator in the bias cell (OTA with an NMOS pair, lvt pass device, gate-dominant compensation at the pass gate).
     - VRING moves at most 2.52 mV over 1.62 to 1.98 V at any corner and temperature (``make monitor-bias``, fs, 125 C), V_GN 1.78 mV and V_GP 0.86 mV, against 8 mV. The skew_margin row itself waits for the rings and readout.
   * - D33
     - Mismatch spoils the trimmed temperature reading.
     - S
     - Forty samples of the hold-out read with a sigma of 5.5 C after their own trims.
     - Not built yet. The bias's mirror units are 2/8 um lvt devices with 4/1 um cascodes, and no mismatch run of the bias has been made.
     - temperature_error_mismatch row (not built yet)
   * - D34
     - The constant current's slope differs by corner.
     - S
     - The hold-out's constant current was flat at tt and moved by about 0.02 %/K at sf and fs.
     - The constant current is one PTAT unit and two CTAT units, the CTAT current a Vgs across a res_xhigh_po resistor, with RC set for zero slope at tt, 27 C.
     - ``make monitor-bias``: the slope at 27 C, 1.8 V is -0.0024 %/K at tt and within -0.0049 to +0.0021 %/K at the other corners (doc/monitor.rst section 4). The temperature_error row waits for the readout.
   * - D36
     - A released gate rail settles too slowly for the skew.
     - S
     - Eight 4/16 um headers at 200 nA took about 5.5 us to settle to 1 % after MODE n released their rail.
     - The rails are small (seven 0.5/8 or 1/4 um gates), the drives are 1.1 to 1.3 MOhm sources and the counter's user blanks 3 us after every MODE change (doc/monitor.rst section 6.5).
     - ``benches/monitor/ring.sp`` judges the settling after each change on two-cycle means against 0.5 % and fails past 3 us: at most 2.42 us over 35 points; a count started at the blanking is off by at most 0.0005 %, one started at the change by up to -0.21 % (``make monitor-ring``).
   * - D37
     - The headroom at 1.62 V and -40 C needs low-threshold PMOS.
     - S
     - At ss, -40 C and 200 nA a 4/16 um pfet_01v8 needs 1.29 V of source-gate voltage.
     - Every PMOS of the bias's mirrors, cascodes, OTA load and pass device is pfet_01v8_lvt. ``make monitor-headroom`` prints 1.13 to 1.21 V for a 4/4 um pfet_01v8 at 200 nA and -40 C against 0.50 to 0.77 V for the lvt device, while the NMOS side takes 0.57 to 0.62 V, so a standard diode, two saturation voltages and the NMOS exceed 1.62 V.
     - ``make monitor-headroom``, and the bias runs at 1.62 V and -40 C of ``make monitor-bias``. The lvt device's own LVS test cell is not built (no layout of the monitor yet).
   * - D38
     - VRING was bounded over the supply only.
     - S
     - A reference built on gate-source voltages reads about 50 mV high at ss.
     - Not met. VRING is the constant current times a resistor, flat in temperature (1.383 V at tt, 27 C) so that the rings keep headroom at -40 C and dropout at 125 C and 1.62 V. Its CTAT half is an NMOS Vgs, so it departs from tt by -56.8 mV (sf, 125 C) to +76.1 mV (fs, 125 C). A reference from resistor ratios and n U_T alone does not move with the corner but is proportional to absolute temperature. The drives do not follow VRING's error (D41). The rings measure the reading's sensitivity: the skew ratio moves at most 0.077 %/mV with VRING at the drives held, so 8 mV moves it by 0.62 % and the corner departure by up to about 6 %, which the class truth at each corner includes.
     - ``make monitor-bias`` (departures in doc/monitor_bias.csv), ``make monitor-ring`` (skew_vring_pct_mv); listed in ``tests/misses.md``
   * - D41
     - Drives taken from a divider follow VRING.
     - S
     - At tt, -40 C the MODE p period moves about 1.5 %/mV of V_GP, so a divider across VRING moves the reading by -6 %.
     - V_GN is twice the constant current in a res_xhigh_po resistor to VGND, and V_GP twice the constant current sunk through a res_xhigh_po resistor from VRING, the type of RV. A first version used 800 nA of PTAT current, but its MODE p ran 3 to more than 7 us a period at ss and sf, -40 C, and its driven edge fell to about half the period at 125 C (doc/monitor.rst section 1). The constant current's CTAT half moves both drives with the NMOS corner.
     - ``make hand-check`` compares V_GN and V_GP with their reference currents in their resistors at tt, 27 C, 1.8 V (ratios 1.000 and 0.996). ``make monitor-bias`` gives departures from tt of -31.0 to +43.4 mV (V_GN) and -34.9 to +49.0 mV (V_GP), worst at 125 C on sf and fs; the MODE n and p periods move -0.38 to -0.68 and -0.13 to -1.02 %/mV with their own drive (``make monitor-ring``); listed in ``tests/misses.md`` and design review RR4.
   * - D42
     - The bench's time step quantises the periods.
     - S
     - At a 0.5 ns step and reltol 1e-3 the MODE n period locked to whole steps and the skew ratio read 1.87 % high.
     - ``benches/monitor/ring.sp`` runs at reltol 1e-4 and a 0.5 ns step throughout, and ``make monitor-ring`` reruns it at tt, 27 C, 1.8 V with a 0.05 ns step and compares the skew ratio.
     - Not met: 1.5841 against 1.5883, -0.27 % against the 0.1 % limit; the MODE p period is 0.25 % long at 0.5 ns. At 1 ns the design review saw a cycle-to-cycle scatter of 0.15 to 0.27 %. ``tests/test_monitor_ring_runner.py`` tests the comparison; listed in ``tests/misses.md``.
   * - D43
     - MODE n gauged the headers, not the footers.
     - M
     - With fully-on 2/2 um headers MODE n at sf, -40 C ran 7.5 % slower than tt although sf is N-fast.
     - The header's W/L is four times the footer's, so that the fully-on device is several times stronger in each skew mode, and the drives are flat at about 0.75 and 0.85 V. The bench prints the driven share and each mode's sensitivity to its own drive and to VRING.
     - ``make monitor-ring``: the driven edge is 0.75 to 0.87 of the MODE n period and 0.68 (fs, 125 C, 1.62 V) to 1.11 of the MODE p period; every point has a negative sensitivity to its own drive (-0.13 to -1.02 %/mV). ``make monitor-ring`` fails a share under 0.5.
   * - D44
     - The class truth of ff depended on which devices were measured.
     - M
     - At L = 0.15 um ff is 13.9 % N-leaning, and for long devices within 0.1 % of tt.
     - The truth table takes only the starving devices MNF and MPH, read from the ring's netlist, at the drives and VRING measured at each point.
     - ``tests/test_monitor_class_truth.py``; ff reads 0.80 to 0.95, balanced.
   * - D45
     - Three datasheet statements false or missing.
     - M
     - OUT_PTAT stops high in MODE n and p; near threshold the model outlasts the cell; a sensor armed at power-up alarms in the dark.
     - Datasheets and model comment corrected.
     - Documents only.

Review of the fault map
=======================

The fault map's method (split decks, strength grid, guesses, floors, figures and placement) was given to one reviewer with the map's requirements. The reviewer read the code, parsed an earlier 0.25 um map at tt and made short ngspice runs of their own. The findings are listed below with what was done. FM5's confirmation scheme changed while the review ran, as the finding notes.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FM1
     - The placement rule ignores the flip-flop's orientation, which a placer may flip (its LEF has SYMMETRY X Y R90).
     - S
     - dfxtp_1 flipped (FN) at x = 5.06 with the sensor as drawn. Q flips at 7868 uA/um2 at (5.5, 1.0), CLK 0, Q 0, 100 ns, 3.116 um from the photodiode's centre, with no alarm up to the ceiling, inside the 3.9 um that the as-drawn map gives.
     - Open. The map covers the sensor as drawn and dfxtp_1 as drawn on its right. A map of every legal orientation pair, or a placement rule in the datasheet, is still to come.
     - the reviewer's run (fn1); doc/fault_map.rst section 1 names the placement the figures hold for
   * - FM2
     - On a grid the protected distance is the first unsafe radius, and a coarse grid overstates it.
     - M
     - The same tt data give 4.449 um on the 1 um grid and 3.907 um on the 0.25 um grid, and the least flip strength 214.1 and 135.8 uA/um2.
     - Each map prints the distance less half the grid's diagonal (protected_grid_safe_um) beside the distance, and the datasheet names the step of every figure.
     - ``tests/test_fault_map.py`` (grid-safe line)
   * - FM3
     - The protected distance protects nothing, and that was not said.
     - M
     - No spot that flips raises the alarm first, at either grid. The figure is the distance to the nearest spot that flips under the ceiling.
     - Each map prints the number of protected flipping spots, the nearest flipping spot and the farthest alarm, and the datasheet states it.
     - ``tests/test_fault_map.py``; doc/fault_map.rst section 5
   * - FM4
     - The cell floor had no written justification, and the flip-flop bench's least current covers only pairs that push a node towards the other rail.
     - M
     - The nearest flip, at (6.25, 0.75) with CLK 0 and Q 0, drives the low clock node a_193_47 below ground, a pair that bench never searched.
     - The floor is justified in doc/fault_map.rst section 4, and each map fails if any event came with less than twice the floor's share of its cell's least event current (FLOOR_MARGIN).
     - ``tests/test_fault_map.py`` (just either side of the margin), the map runs, and two runs just inside each floor (``tests/test_fault_map_runs.py``)
   * - FM5
     - The grid search finds a local edge where the event is not monotone in the strength.
     - M
     - Synthetic events at k 400 to 410 and from 450 give 450 from a start at 460 and 400 from 405. The reviewer's four sweeps of real flips were monotone. Real flips are not always monotone either. At (11, -0.25), CLK 1, Q 1, 10 ns, Q flips at k = 500, 502, 504 and 506 and not at the odd k between, and steadily only from 508, 17 % higher (the reviewer's sweep). At (11, -0.5) k = 555 flips, 556 does not, and 562 on all flip. With a flip that did not hold 2 % above, the reviewed code stopped the 0.25 um map.
     - A flip now counts only where it holds one step above too, as architecture 9 asks of every flip that decides a figure. A flip that does not hold is kept as unsettled, and each map prints the least unsettled strength and the number of spots whose verdict rests on the rule. Monotonicity of the counted event is an assumption the datasheet states. Scanning below each found flip for unsettled ones was not done.
     - ``tests/test_fault_map.py`` (window case); doc/fault_map.rst section 2
   * - FM6
     - An alarm raised directly on ALARM_B by the inverter's n+ drain is counted like an SN alarm.
     - M
     - At (4.75, -0.75) the alarm comes at 0.21 A/um2 at every width with SN at rest, about 91 uA in MN's drain, and lasts only while the light is on.
     - Open. Such an alarm meets the specification's wording (ALARM_B below VDD/2). The table does not yet mark it.
     - doc/fault_map.rst section 5
   * - FM7
     - The share treated ties as the protected distance does.
     - M
     - A spot whose flip and alarm come at the same grid strength.
     - The share counts a flip that needs less strength than the alarm (flip_first), while protection needs the alarm strictly below the flip.
     - ``tests/test_fault_map.py`` (tie case)
   * - FM8
     - The grid stops short of the far border.
     - M
     - The 1 um grid ends at x = 13 and y = 3, with the border at 13.42 and 3.72.
     - Open. The gap is under one step and holds no junction.
     - doc/fault_map.rst section 2
   * - FM9
     - Outputs dropped information.
     - M
     - No alarm below the ceiling at the least-flip spot was printed as not reached, without the ceiling.
     - The ceiling is printed as alarm_there_above. A flip at the floor would enter as an upper bound only (none was seen).
     - ``tests/test_fault_map.py``
   * - FM10
     - The ceiling takes g = 1.
     - M
     - At 1.98 V g(VDD) is 1.035, so the largest junction can carry a little over 1 mA at the ceiling.
     - none. The ceiling is 1 mA at g = 1, as doc/laser_model.rst states.
     - not applicable

Review of the monitor rings
===========================

The rings, the monitor's top cell and the change of the drives to the constant current (commit 2e58039) were given to one reviewer with the monitor's requirements (architecture 10, the locked rows) and a description of the change. The reviewer read the netlists and benches and made ngspice runs of their own with the project's compose (one thread each, libs.tech/combined): the start-up bench at 35 points, the ring bench without its twins at 14 points, 10 fixed-seed mismatch samples at tt at -40, 27 and 125 C, and benches of their own for EN, a load step of the regulator, the cell without its bleed and the MODE p period at two time steps. The reviewer's tt, 27 C, 1.8 V run reproduced the change's figures (603.4 and 437.4 ns, start-up 5.66 us, 8.77 uA). The findings are listed below with what was done. RR1 to RR4 are not fixed in this change; they bind the readout's design.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 27 25 15

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RR1
     - The temperature reading misses 5 C at ss and ff after one trim at 27 C.
     - S
     - The reviewer fitted the tt curve of the count ratio (constant period over PTAT period) and trimmed each corner at 27 C, 1.8 V. With a gain trim: +5.68 C (ss, 125 C, 1.62 V), +5.31 C (ss, 125 C, 1.98 V), -5.42 and -5.49 C (ff, 125 C), -2.7 C (ss, -40 C), +3.1 C (ff, -40 C). With an offset trim the worst is -3.96 C (fs, 125 C, 1.62 V). The periods do not follow the currents: at tt the PTAT current rises 1.67 times from -40 to 125 C but its period falls 1.26 times, and the constant ring's period rises 14 % at a flat current. A fit T = K / I + t0 gives t0 of about 160 to 190 ns, about 40 % of the constant ring's period; the count ratio moves 0.22 %/K against the currents' 0.31 %/K.
     - Not fixed. The starved edges must set the period: the internal node between a switch at the rail and a starving device at the output charges through the starving device to its gate voltage less a threshold, a charge that grows with the overdrive and does not scale with the current. A fix needs the stage redone (more load capacitance with more current, or less starving-device capacitance on the internal node) and must keep RR2's larger devices. The readout must also state which trim it uses.
     - temperature_error row (pending); doc/monitor.rst section 6
   * - RR2
     - Mismatch takes the trimmed temperature error past 5 C.
     - S
     - Ten fixed-seed samples at tt (tt_mm), each trimmed at 27 C: untrimmed -8 to +21.7 C; after a gain trim worst +7.89 C (seed 9, 125 C), four of ten past 5 C, sigma about 3.9 C; after an offset trim worst +6.80 C. The kit's Avt is 10.9 mV um for the lvt PMOS and 5.5 mV um for the lvt NMOS, so a 1/4 um header has a sigma of 5.4 mV, and one mirror diode sets all seven stages' gates in MODE both.
     - Not fixed. Larger mirror diodes and starving devices (at least four times the area, the PMOS most), several diodes in parallel and a common-centroid layout, with all 20 samples run again.
     - temperature_error_mismatch row (pending)
   * - RR3
     - The ring reads fs at 125 C nearer the balanced corners than the currents do.
     - S
     - At fs, 125 C, 1.98 V the class truth (I_n / I_p at the drives against tt) is 0.635, P-fast, but the ring's period ratio gives 0.792 (2.918 against 2.311 at tt), inside a 1/1.5 bound. The header carries 2.55 uA in MODE p there, 7.7 times the design current, the period is 138 ns and the driven share 0.678. At ss, -40 C the ring reads 1.46, 2.5 % inside the 1.5 bound.
     - Not fixed. The class of a corner is set by the starving devices' currents (D44) and the readout's boundaries, one pair a 10 C band, from the ring's own tt curve and separations (architecture 10.3). The drives may be lowered at 125 C so that the skew modes' currents stay within about twice that of MODE both.
     - the class truth test; skew_margin row (pending)
   * - RR4
     - Both drives follow the NMOS corner, which takes most of the NMOS half out of the skew.
     - M
     - The footer current at V_GN against tt is +3.8 % at sf, -40 C and -3.9 % at fs, -40 C, and +4.2 % at fs, 125 C, where the NMOS is slow. The classes rest on the lvt PMOS's shift; the truth shrinks to 0.635 and 1.90 at 125 C.
     - Not fixed. V_GN and V_GP from a corner-independent reference, or trimmed at 27 C (architecture 10.2). The trade against the PTAT drives is in doc/monitor.rst section 1.
     - ``make monitor-bias`` departures; listed in ``tests/misses.md``
   * - RR5
     - A MODE change kicks VRING, and the regulator with the bleed is only moderately damped.
     - M
     - From MODE both to MODE n VRING dips to 1.003 V at tt, 27 C and to 0.857 V at ff, 125 C, 1.98 V, then overshoots to 1.68 V, and V_GN is knocked to 0.57 to 0.64 V. A 0.5 uA load step with the rings off rings at 1.9 MHz at fs, 125 C, 1.98 V (-108, +41, -15, +6 mV, about 30 degrees of phase margin). Without the bleed the decay is 0.75 a half cycle. The reviewer did not see the 770 kHz oscillation of the first version, which took the footers' fully-on level from VPWR.
     - The count is blanked for 3 us after every MODE change, and ``benches/monitor/ring.sp`` holds every run to it (section 6). A regulator that takes tens of pF on VRING, and rail switches that break before they make, are not built.
     - ``make monitor-ring`` (blank_us, count_error figures)
   * - RR6
     - The blanking check sat below the bench's time resolution.
     - M
     - At 1 ns steps the MODE p period scattered by 0.15 to 0.27 % from cycle to cycle (tt, -40 C, 1.62 V), and one cycle at +0.27 % after 6 us in band made the committed check report 8.87 us; at 0.1 ns the scatter was 0.024 % and the period 0.14 % shorter.
     - Fixed. The ring bench runs at 0.5 ns, the blanking is judged on two-cycle means against 0.5 %, and the bench prints the error that the change leaves in a 1 ms count started after the blanking. The 0.05 ns comparison of D42 is part of ``make monitor-ring``.
     - ``make monitor-ring``; ``tests/test_monitor_rings.py``
   * - RR7
     - EN powers nothing down, and the startup row is not measured from EN.
     - M
     - At tt, 27 C, 1.8 V the monitor draws 7.94 uA with EN low against 8.76 uA running; with the supply up, EN to both periods within 1 % took 0.46 and 0.63 us (reviewer's bench).
     - Not fixed. EN stops the rings only, as doc/monitor.rst states. The start-up bench raises EN with the supply, which is the later of the two starts.
     - startup row (from the supply ramp)
   * - RR8
     - The bench could pass a bad ring.
     - M
     - The edge share can exceed 1 (1.106 at sf, -40 C, MODE p), saturation was checked in MODE both only, the stage outputs' swing was not checked, and the 5 mV VRING step moved a period by about as much as the 1 ns scatter.
     - Fixed except the first: saturation is checked on stage 3 in every mode, the swing of y2 to y5 must reach 95 % of VRING, and the VRING twin steps 20 mV. A share above 1 means the other edge crosses before its input and is kept as a figure; the limit is a share of at least 0.5.
     - ``make monitor-ring``; ``tests/test_monitor_ring_runner.py``
   * - RR9
     - Counts fall below about 1000 in MODE p.
     - M
     - At sf, -40 C, 1.62 V the MODE p period is 1267 ns, 789 counts in 1 ms.
     - Not fixed. The 1000 of architecture 10.5 is for the PTAT count of MODE both; a MODE p count of 789 resolves 0.13 %, against the skew row's 1 % margin.
     - ``make monitor-ring`` periods

The reviewer found no fault in the leakage of the off switches at 125 C, the level shifter and outputs (full swing near 50 % duty at all 35 start-up points), the start-up from the supply (at most 6.81 us), the supply current (at most 12.4 uA) or the lengths of the switches.

Coverage status
===============

The optical sensor has its schematic, layout, LEF, Verilog model, the pulse, dark, recovery, noise and flip-flop benches, and its datasheet (doc/optical_sensor.rst). ``signoff run signoff/optical_sensor.toml`` passes drc, lvs, pex, lef, rebuilt, the lock and the faults check (inverter_gates_enlarged, sensing_node_shorted and photodiode_opened, each caught), and meets alarm_100ns, alarm_10ns, flip_ratio, flip_ratio_10ns, dark_margin, dark_margin_mismatch, noise_ratio, noise_calibration, dark_noisy and width on the extracted netlist at every corner, temperature and supply where the specification sets them. Its run ends SIGNOFF OPEN on the reset policy row, whose monitor is not built yet, and on the height row, whose pending reason starts with 'tool:'. The seven primitive test cells pass DRC, LVS, extraction and the three rows of ``signoff/primitives.limits.toml`` in ``signoff run signoff/primitives.toml``, and the planted fault "guard ring deleted" is caught there by the own guard-ring check (architecture section 11).

The laser model (doc/laser_model.rst) has its spot profile, junction map, decks and two single-spot benches, which ``make laser`` runs in ``make test``. The fault map (doc/fault_map.rst) runs on a 1 um grid at tt in ``make test`` and on the full grids with ``make fault-map``.

Of the findings, D2 to D4, D9 to D13, D19, D23, D24, D29, D30 and D31 are covered by the tests and rows named above, D5 for the sensor's benches, and D18, whose figures came from libs.tech/ngspice, did not reproduce on libs.tech/combined. D1 and D15 are covered by the fault map as well. D25, D32, D34, D37 and D41 are covered for the monitor's bias by its benches on the schematic (``make monitor-bias``, ``make hand-check`` and the stretch rows of ``signoff run signoff/monitor.toml``), and D22, D26, D36, D43 and D44 for its rings by ``make monitor-ring``, the class truth test and the startup row on the schematic. D38 is not met (VRING departs from tt by up to 76 mV) and D42 is not met (the skew ratio is 0.27 % off a 0.05 ns run); D33 waits for a mismatch run (the review of the rings ran ten samples, RR2). D5 for the monitor, D6 to D8, D14, D16, D17, D20, D21 and D40 wait for the readout and the reset policy. The review of the fault map's method is in section 3 and that of the rings in section 4. D27, D28, D35, D39 and D45 have no row in this table yet. The review cases of issue 7 are D13 to D17.

CPU budget per bench
====================

The CPU time allowed for each step of CI is listed below. The measured values are user plus system time from ``/usr/bin/time`` on ``make all`` (with the virtual environment already built), on ``make pytest``, on ``make laser``, on ``make own-checks``, on ``signoff run signoff/optical_sensor.toml`` and ``signoff run signoff/primitives.toml``, and on ``signoff run signoff/primitives.toml --only faults``, on the 8-core development machine. The sensor's figure covers its benches at every corner, temperature and supply of its limits file. The primitives figure includes the 125 bench runs of its three rows (45 mirror runs at the five corners, each at three temperatures and three supplies, and 40 mismatch samples each of the mirror and the pair at tt, 27 C, 1.8 V), which took 33.4 s of it when run alone (--only spec). Steps whose benches are not built yet are not measured.

.. list-table::
   :header-rows: 1
   :widths: 30 45 12 13

   * - Step
     - Runs
     - Budget
     - Measured
   * - build
     - eight cells (GDS, netlists, the sensor's LEF)
     - 2 min
     - 15.0 s
   * - pytest with coarse fault map
     - about 100 spots
     - 8 min
     - The coarse map runs as its own step (next row). pytest took 154.4 s before the fault map: unit tests, the sensor decks on ideal stand-ins (36 runs), the flip-flop deck on five stand-ins, the noise deck on the schematic and two stand-ins, the gmin test (10 dark runs), the model testbench and the laser model's tests (17.9 s of it). The fault map's tests add about 84 s, measured on ``tests/test_fault_map_runs.py`` when it held five of its nine tests (dask cluster and local pool, opened photodiode, MD's drain, alarm against held state, one floor). The whole pytest step was not measured again. The monitor's tests (``tests/test_monitor_*.py``, 266 tests with one run of the bias bench and the class truth's 35 operating points) took 24.2 s of wall time and 126 s of CPU (``/usr/bin/time``, with other jobs sharing the cores). The whole pytest step took 198 s in a fresh-clone ``.ci/run``.
   * - coarse fault map (``make coarse-map``)
     - 75 spots of the 1 um grid at tt, 100 and 10 ns, 374 searches, 1009 transients
     - 8 min
     - 256.7 s (45.3 s of wall time on eight workers), as printed by the bench
   * - signoff primitives
     - 6 cells, 45 mirror runs, 80 mismatch runs
     - 8 min
     - 50.8 s, seven cells
   * - signoff optical_sensor
     - 45 runs of pulse, dark, noise and flipflop, 40 mismatch runs, 5 recovery runs
     - 25 min
     - 628.8 to 640.6 s without the faults check: layout checks and 236 bench runs. Measured alone with ``signoff sim`` in an earlier run of the same benches (814.4 s for the whole check then), pulse took 72.8 s for 50 runs (45 points and the five corners of the stretch rows), dark 38.3 s for 90 runs (45 points, 40 mismatch samples, five corners), recovery 7.1 s for 5 runs, noise 187.8 s for 46 runs (45 points and tt) and flipflop 511.4 s for 45 runs. The reset policy row is not built yet.
   * - planted faults
     - 45 pulse runs and two LVS runs
     - 5 min
     - 53 to 84 s for the sensor's three faults in a whole ``signoff run signoff/optical_sensor.toml``, from two pairs of runs (693.9 and 713.0 s with the faults check, 640.6 and 628.8 s for the same run with every other check, ``--only lock,rebuilt,lef,lvs,pex,drc,spec``), where one alarm_10ns search at 45 points is the bulk. Run alone (``--only faults``) the check also runs the whole spec of the clean copy at two jobs, 695.5 s (351 s of wall time). guard_ring_deleted takes 5.1 s in ``signoff run signoff/primitives.toml``.
   * - signoff monitor
     - 30 runs of about 60 s
     - 30 min
     - The spec check took 416 s of wall time on eight cores in a fresh-clone ``.ci/run`` (503 s in an earlier one): 15 runs of the bias bench, 30 each of the bias start-up and supply-step benches, and 110 runs of the whole monitor's start-up (``startup.sp``, the readout bench): 30 for the startup row's points and 80 for the samples of the two mismatch rows, which run although they cannot be met yet. One start-up run takes 23.8 s of CPU (tt, 27 C, 1.8 V, ``/usr/bin/time``), so the readout bench is about 44 CPU minutes, over the 30 minutes of this row and the 24 of the two mismatch rows below taken together only once the readout's own decks replace it. A whole ``signoff run signoff/monitor.toml`` took 4767 s of CPU (``/usr/bin/time``) while eight ring runs shared the cores. The faults check (three bias start-up runs on the patched copy) took 4 s of wall time.
   * - monitor mismatch
     - 40 skew samples of about 20 s
     - 14 min
     - The 40 samples run the start-up bench for now (in the row above); the skew readout is not built.
   * - reset policy test
     - 18 bands, 4 class corners, short dark runs
     - 3 min
     - not measured yet
   * - monitor temperature mismatch
     - 20 samples at -40 and 125 C, each with its own trim at 27 C
     - 10 min
     - The 40 runs are the start-up bench for now (in the signoff monitor row); the temperature readout is not built.
   * - laser single-spot benches (``make laser``)
     - two searches at two widths, 52 transients
     - none in the plan
     - 31.6 s (18.8 s of wall time in four ngspice processes)
   * - own layout checks
     - cell size, guard ring, diode perimeter, photodiode capacitance, the sensor's hand checks (three ``signoff extract`` and four ngspice runs), the laser flip on one junction (one search), the fault map's runner at two spots, the monitor bias's hand check (one run) and start-up check (three runs)
     - none in the plan
     - 31.7 s before the fault map's check; ``make hand-check`` alone then took 64.6 s (50.9 s of wall time), not measured again as part of the step. The monitor bias's hand check took 2.0 s and its start-up check 5.1 s of CPU time (``/usr/bin/time``). The whole step took 54 s of wall time in a fresh-clone ``.ci/run`` with the rings in.

The budgets of the plan (architecture section 13) add up to about 110 CPU minutes, about 55 minutes on two fully used cores, so the table must come down by a third before the monitor lands. CI must end within 60 minutes on a machine of two cores. A fresh-clone ``.ci/run`` of this change took 939 s of wall time on the development machine (eight cores) with the monitor's rings in, as the script prints its steps (python environment 21 s, make all 7 s, pytest 198 s, make laser 22 s, make coarse-map 53 s, own checks 54 s, signoff 584 s, of which the monitor's spec check took 416 s). The readout bench's mismatch samples make the monitor's step the largest, and on two cores CI would overrun 60 minutes (D20).

Four sensor studies run outside CI and rewrite committed tables. ``make sizing`` took 52 CPU minutes (540 runs), ``make characterise`` 12.9 CPU minutes (135 runs), ``make flipflop-table`` 12.7 CPU minutes (46 runs of the flip-flop bench, one of them bisecting every pair) and ``make fault-sizing`` 50.4 CPU minutes (15 patched cells built and extracted, 675 pulse runs), all measured with ``/usr/bin/time``. ``make monitor-bias`` took 239.9 s of ngspice CPU time and 34.4 s of wall time for 135 runs of the bias, start-up and supply-step benches, as it prints. ``make monitor-ring`` runs 35 ring runs, 35 start-up runs and one ring run at a 0.05 ns step. One ring run (``benches/monitor/ring.sp``, 38 us with its three twin rings at a 0.5 ns step) takes 318.8 s of CPU and one start-up run 23.8 s at tt, 27 C, 1.8 V (``/usr/bin/time``), about 3.3 CPU hours for the 70 runs; the 0.05 ns run was not timed on its own. The run behind doc/monitor_ring.csv took 49 minutes of wall time while ``signoff run signoff/monitor.toml`` shared the cores, and was read again with ``--reuse`` (17.1 s) after the twins' spread limit changed. ``make fault-map`` took 107 CPU minutes (5790 s for the 0.25 um map at tt, 358.7 s at sf and 299.4 s at fs, as its bench prints) and ``make fault-map-benchmark`` 9.3 CPU minutes (doc/fault_map.rst section 7).
