# Listed misses

Test cases that fail and stay in without failing CI, and faults found in
files this project cannot change.

| where | what fails | found by |
|---|---|---|
| ../shared/design-review.md D29 | Each square micrometre of p+ to n-well junction is said to add about 1 fF to the 2.7 fF on SN and to raise the 10 ns threshold by about a third at fs, 125 C. Architecture 5.4 now gives the measured 0.6 fF, but D29 still says 1 fF. The sizing study measured 2.23 fF of SN capacitance at the minimum area (0.12 um2) and 2.75 fF at 1.0 um2 (MP at twice MN, MS 1.5 um, fs, 125 C, 1.98 V, `make sizing`), about 0.6 fF per um2 at the dark point, where the junction is reverse biased by about 2 V. | sizing study |
| ../shared/lock/signoff/optical_sensor.limits.toml (noise_calibration and dark_noisy about) | The row descriptions name trnoise sources for the noise transients (architecture 8 now names trrandom). ngspice 45 fills trnoise's random pool from its process id at start-up, before `.options seed`, `setseed` or `set rndseed` act, so two runs of the same trnoise deck differ from the second sample on and no seed can be stated. The noise bench uses trrandom Gaussian sources, which draw from the run's seed, so that a run repeats and no random draw gates CI. | two runs of a two-source deck (trnoise and trrandom) with each seed setting |
| ../shared/architecture.md 8, ../shared/design-review.md D4 | SN's noise within one 10 us period is said to behave as a random walk. On the extracted cell at 27 C and below, a white floor dominates both integrals instead: MP's channel noise coupled through the inverter's gate-drain capacitance and the thermal noise of MS's drain resistance, flat at SN to 1 to 10 GHz, about 0.2 mV rms (tt, 27 C, 1.8 V: MP 64 %, MS 35 %, MD 0.5 % of the 10 us integral). MD's random walk dominates only at 125 C on ff and sf (96 % at sf, 125 C, 1.62 V). So the calibration row at a 2 ns lag checks the MP and MS sources, and MD's source, which sets the least noise_ratio, carries at most 5.7 % of the calibration variance at any point. | the noise bench's per-device .noise shares at every corner |
| tests/test_fault_map_runs.py::test_mirrored_flip_flop_is_protected_within_the_coarse_distance | The fault map places dfxtp_1 as drawn. With dfxtp_1 mirrored, which its LEF allows, the spot at (5.5, 1.0) um, 3.12 um from the photodiode's centre, flips Q with CLK 0, Q 0 at 100 ns and no alarm comes below the ceiling, inside the 4.449 um protected distance of the 1 um map at tt (design review FM1). | design review of the fault map, then this test |
