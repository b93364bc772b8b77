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
     - Unit test of g at +1 mV and -1 mV, and a fault-map run over a spot on MD's drain that must finish (not built yet)
   * - D2
     - Searches that cannot bracket leave the flip-flop row and the map without a figure.
     - S
     - Row 3 at every corner. About half of the 80 junction and state pairs of dfxtp_1 can never change Q. A 1 to 20 uA pulse on slave node a_891_413 with Q = 0 left Q at 4.7 nV.
     - Every search has a ceiling (1 mA a junction for the flip-flop, 10 times the spot's flip strength for the alarm), and no flip below it is a recorded result. Only pairs that push the node towards the other rail are searched. A run fails if no pair flips, if the p+ junction on a_891_413 with Q = 0 does not flip, or if a simulation errors.
     - Tests of a pair that never flips, a pair that must flip and a run in which nothing flips, which must fail (not built yet)
   * - D3
     - The dark state is set by the gmin of ngspice, not by the devices.
     - S
     - .op with EN_B low at tt, 27 C, 1.8 V gives SN of 0.65 to 0.89 V, ALARM_B near its trip point and 11.4 uA of supply current. gmin (1 pS) puts 1.8 pA into SN, about 1000 times the MS junction leakage at 27 C.
     - The dark and noise benches set gmin to 1e-15 S or lower and state it. For .op and .noise, SN is held at its 10 us dark value by an ideal noiseless current source, and the dark supply current is measured at that point.
     - gmin convergence test of the dark bench (SN at 10 us moves less than 5 mV for a further decade of gmin), and a check that the .noise operating point is within 1 mV of the transient (not built yet)
   * - D4
     - The noise calibration compares unlike quantities.
     - S
     - The static case at tt. SN behaves as a random walk within 10 us (pole between 100 Hz and 2 kHz), so the window variance and the .noise integral from 1/T differ by an rms ratio of 1.81 even with exact sources, on about 2.5 degrees of freedom.
     - The variance of SN increments at a lag d of 1 to 10 ns is compared with the integral of S_v(f) 4 sin^2(pi f d). The trnoise sources sit on the main .noise contributors. Row 5 uses the rms change of SN over one 10 us reset period.
     - noise_calibration row, and a unit test of the increment estimator on a synthetic random walk with a known answer (not built yet)
   * - D5
     - The CI budget does not close on two cores.
     - S
     - optical_sensor and monitor sign-off at the locked corners. The flip-flop bench needs about 2 h over 45 runs and the 10 us trnoise run 16 s a run. The monitor rings have 84 to 92 transistors, not 30, and cost about 160 s a run.
     - Flip currents come from a .dc sweep, confirmed by two transients at plus and minus 2% on the weakest two pairs. The trnoise step is set by the calibration row. Monitor periods come from the last three cycles, with MODE changes and the 27 C trim inside one run and vdd 1.62 and 1.98 V only. Each bench gets a measured CPU budget and CI prints the time of each step.
     - CI's printed step times and the CPU budget table of section 4 (benches not built yet, nothing measured)
   * - D6
     - The count resolution of the monitor uses up the temperature budget.
     - S
     - The PTAT oscillator at ss, -40 C, res high. The PTAT current spans 114 to 391 nA, and a 100 us window gives 105 to 317 counts, so one count is 0.85 to 1.4 K for each counter.
     - The counting window is 1 ms, set in the digital logic outside the block. The resistor and start-up are sized for 114 to 391 nA.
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
     - [[fault]] entry for enlarged alarm-inverter gates (not built yet)
   * - D10
     - The recovery measure fails at cold.
     - M
     - Recovery takes 0.1 to 1 ms at -40 C.
     - Recovery is measured in its own deck, where a failed measure cannot void rows 1 and 2. The run stops at 1 ms and prints "not recovered within 1 ms" as its result.
     - recovery stretch row (not built yet)
   * - D11
     - The dark supply current breaks the unit-prefix rule at -40 C.
     - M
     - About 1e-6 nA is printed.
     - The figure is listed in the bench's as_printed.
     - dark_current stretch row at -40 C (not built yet)
   * - D12
     - The sizing of MS holds.
     - none, not a fault
     - At SN = 0.8 V and 27 C, MS with its gate on EN_B carries 0.30 uA at L = 0.15 um and 60 pA at L = 3 um.
     - None needed. A length of 1 to 3 um meets row 1 and fits the floorplan, and the gate on EN_B is kept as the first choice.
     - Nothing to cover. The length is chosen by the MS sizing study (not built yet).

Coverage status
===============

The layout path of the optical sensor and the layout primitives exist at present. The sensor has its schematic, layout and LEF, with DRC, LVS, extraction and LEF passing sign-off. The seven primitive test cells pass DRC, LVS, extraction and the three rows of ``signoff/primitives.limits.toml`` in ``signoff run signoff/primitives.toml``, and the planted fault "guard ring deleted" is caught there by the own guard-ring check (architecture section 11). None of the tests, rows or runs named in the last column for D1 to D11 has been built, and no finding is covered yet. Each entry will name the test or sign-off row once it exists and passes.

CI prints the time of each step from the first build. The sensor benches whose time D5 budgets are not built yet.

CPU budget per bench
====================

The CPU time allowed for each step of CI is listed below. The measured values are user plus system time from ``/usr/bin/time`` on ``make all`` (with the virtual environment already built), on ``make pytest``, on ``signoff run signoff/optical_sensor.toml`` and ``signoff run signoff/primitives.toml``, and on ``signoff run signoff/primitives.toml --only faults``, on the 8-core development machine. The sensor and build figures come from layout checks, so no simulation corner applies. The primitives figure includes the 125 bench runs of its three rows (45 mirror runs at the five corners, each at three temperatures and three supplies, and 40 mismatch samples each of the mirror and the pair at tt, 27 C, 1.8 V), which took 33.4 s of it when run alone (--only spec). Steps whose benches are not built yet are not measured.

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
     - 14.2 s
   * - pytest with coarse fault map
     - about 100 spots
     - 8 min
     - 7.9 s, unit tests only (no fault map yet)
   * - signoff primitives
     - 6 cells, 45 mirror runs, 80 mismatch runs
     - 8 min
     - 37.8 s, seven cells
   * - signoff optical_sensor
     - 45 runs of pulse, dark, noise and flipflop, 40 mismatch runs, 5 recovery runs
     - 25 min
     - 6.9 s, layout checks only (no bench yet)
   * - planted faults
     - 45 pulse runs and two LVS runs
     - 5 min
     - 5.1 s, guard_ring_deleted only (the sensor's three faults are not built yet)
   * - signoff monitor
     - 30 runs of about 60 s
     - 30 min
     - not measured yet
   * - monitor mismatch
     - 40 skew samples of about 20 s
     - 14 min
     - not measured yet
   * - reset policy test
     - 18 bands, 4 class corners, short dark runs
     - 3 min
     - not measured yet
   * - monitor temperature mismatch
     - 20 samples at -40 and 125 C, each with its own trim at 27 C
     - 10 min
     - not measured yet
   * - own layout checks
     - cell size, guard ring, diode perimeter, photodiode capacitance (one ``signoff extract`` and one ngspice run)
     - none in the plan
     - 7.6 s

The budgets of the plan (architecture section 13) add up to about 110 CPU minutes, about 55 minutes on two fully used cores, so the table must come down by a third before the monitor lands. CI must end within 60 minutes on a machine of two cores. A fresh-clone ``.ci/run`` took 47 s of wall time on the development machine with the present steps.
