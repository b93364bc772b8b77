# Listed misses

Test cases that fail and stay in without failing CI, and faults found in
files this project cannot change.

| where | what fails | found by |
|---|---|---|
| ../shared/design-review.md D29 | Each square micrometre of p+ to n-well junction is said to add about 1 fF to the 2.7 fF on SN and to raise the 10 ns threshold by about a third at fs, 125 C. Architecture 5.4 now gives the measured 0.6 fF, but D29 still says 1 fF. The sizing study measured 2.23 fF of SN capacitance at the minimum area (0.12 um2) and 2.75 fF at 1.0 um2 (MP at twice MN, MS 1.5 um, fs, 125 C, 1.98 V, `make sizing`), about 0.6 fF per um2 at the dark point, where the junction is reverse biased by about 2 V. | sizing study |
| ../shared/architecture.md 8, ../shared/design-review.md D4 | SN's noise within one 10 us period is said to behave as a random walk. On the extracted cell at 27 C and below, a white floor dominates both integrals instead: MP's channel noise coupled through the inverter's gate-drain capacitance and the thermal noise of MS's drain resistance, flat at SN to 1 to 10 GHz, about 0.2 mV rms (tt, 27 C, 1.8 V: MP 64 %, MS 35 %, MD 0.5 % of the 10 us integral). MD's random walk dominates only at 125 C on ff and sf (96 % at sf, 125 C, 1.62 V). So the calibration row at a 2 ns lag checks the MP and MS sources, and MD's source, which sets the least noise_ratio, carries at most 5.7 % of the calibration variance at any point. | the noise bench's per-device .noise shares at every corner |
| tests/test_fault_map_runs.py::test_mirrored_flip_flop_is_protected_within_the_coarse_distance | The fault map places dfxtp_1 as drawn. With dfxtp_1 mirrored, which its LEF allows, the spot at (5.5, 1.0) um, 3.12 um from the photodiode's centre, flips Q with CLK 0, Q 0 at 100 ns and no alarm comes below the ceiling, inside the 4.449 um protected distance of the 1 um map at tt (design review FM1). | design review of the fault map, then this test |
| ../shared/architecture.md 10.1 | The resistor table gives res_xhigh_po a temperature coefficient of about -1.5e-3/K. On libs.tech/combined as ngspice 45 evaluates it, the resistor has none: a 0.35 by 342 um res_xhigh_po with 0.9 V across it measures 2.5223, 2.5224 and 2.5223 MOhm at -40, 27 and 125 C at tt (`make monitor-headroom`), because the model's body resistance is an expression to which no tc1 or tc2 is applied; res_high_po does change (+0.51e-3/K). The PTAT output current therefore rises 1.67 times from -40 to 125 C (158.8 to 265.6 nA at tt, 1.8 V, `make monitor-bias`), not about 2.2 times. | the bias design, `make monitor-headroom` |
| monitor bias, VRING against tt (architecture 10.2, D38) | VRING departs from its tt value at the same temperature and supply by -56.8 mV (sf, 125 C, 1.98 V) to +76.1 mV (fs, 125 C, 1.98 V), against the 8 mV of the plan. VRING is the constant current in a resistor, flat in temperature, and the CTAT half of that current is an NMOS Vgs that moves with the corner. A reference from resistor ratios and n U_T alone would not move with the corner but would be proportional to absolute temperature (about 0.9 V at -40 C for 1.45 V at 125 C), which the rings could not run from. Attempts: VRING from the PTAT current in res_xhigh_po (flat only if that resistor had the plan's temperature coefficient); from the constant current (this design). | `make monitor-bias` |
| monitor bias, V_GN and V_GP against tt (architecture 10.2: bounded like VRING, 8 mV, or trimmed at 27 C) | The drives are twice the constant current in res_xhigh_po, flat in temperature, and the constant current's CTAT half is an NMOS Vgs, so V_GN departs from tt by -31.0 mV (sf, 125 C, 1.98 V) to +43.4 mV (fs, 125 C, 1.98 V) and V_GP by -34.9 to +49.0 mV, about the same at every temperature. No trim is built. Attempts: PTAT drives (800 nA in the same resistors), within 5 mV at -40 and 27 C and +23.5 mV at 125 C, but their MODE p period reached 3 to more than 7 us at ss and sf, -40 C and their driven edge fell to about half the period at 125 C; drives from the constant current (this design). Both drives move the same way, so most of the shift cancels in the skew ratio; the design review (doc/design_review.rst RR4) measured the footer's current at V_GN +3.8 % at sf and -3.9 % at fs, -40 C. | `make monitor-bias`, the rings' scratch runs, design review |
| ngspice 45, transient branch current of a 0 V source | In the bias's start-up transient the current of a 0 V meter in series with a footer diode read 73 nA and drifted by about 0.5 nA/us while the diode's own drain current stayed at 158.8 nA and its voltage was steady to 0.1 mV (tt, -40 C, 1.98 V, with and without uic). The transient benches read the diodes' drain currents (`@m...[id]`) instead; the .dc runs agreed with the device current. | start-up bench, first version |
| ngspice 45 with signoff's start-up file, res_xhigh_po in .dc and .op | Under `set ngbehavior=hsa` a .dc sweep of the supply from 0 V through the bias gave 13 of 15 runs with 'out of range' errors from the resistor's expression and false states (VRING spread 2394 mV), and an .op at zero supply at ff, -40 C gave VREF = -2e8 V. The bias benches therefore step the supply in transients that start with every node at 0 V. | `signoff run signoff/monitor.toml --only spec`, first version of the bias bench |
| `make monitor-ring`, the 0.05 ns comparison of the ring bench (D42) | At tt, 27 C, 1.8 V the skew ratio of `benches/monitor/ring.sp` at its 0.5 ns step is 1.5841 against 1.5883 with a 0.05 ns step, -0.27 % against the 0.1 % limit; the MODE p period is 0.25 % long at 0.5 ns. Attempts: a 1 ns step (the design review saw 0.15 to 0.27 % cycle-to-cycle scatter of the MODE p period and a 0.14 % longer period than at 0.1 ns); a 0.5 ns step (this run). A 0.1 ns step over the 35 points would take about four times the CPU of `make monitor-ring`. | `make monitor-ring`, `tests/test_monitor_ring_runner.py` |
