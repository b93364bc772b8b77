# Listed misses

Test cases that fail and stay in without failing CI, and faults found in
files this project cannot change.

| where | what fails | found by |
|---|---|---|
| ../shared/design-review.md D6, ../shared/architecture.md 10.2 | The count resolution does not add up. 1/317 to 1/105 is 0.32 to 0.95% a count, which at 0.6%/K is 0.53 to 1.6 K, not the 0.85 to 1.4 K stated. With the 1 ms window the lowest count is about 1050, so one count is 0.16 K, above the "under 0.15 K" stated. | arithmetic on the figures as written |
| ../shared/design-review.md D18, ../shared/architecture.md 5.1 | The first layout (MS 2 um, MP at twice MN) is said to fail row 1 at fs, 125 C, 1.98 V, with a trip point of 1.19 V and SN lifted only to 1.14 V by 0.5 uA for 100 ns. On this project's benches the first layout's extracted cell (commit 8977a71, `signoff sim signoff/optical_sensor.toml pulse --corner fs`) has a trip point of 1.104 V and a 100 ns threshold of 0.351 uA there, so row 1 held with 30 % to spare. The sizing of the cell was redone anyway. | pulse and dark benches on the old cell |
| ../shared/architecture.md 5.4, ../shared/design-review.md D29 | Each added square micrometre of MS source is said to put about 1 fF on SN. The sizing study measured 2.23 fF at the minimum area (0.12 um2) and 2.75 fF at 1.0 um2 (MP at twice MN, MS 1.5 um, fs, 125 C, 1.98 V, `make sizing`), about 0.6 fF per um2 at the dark point, where the junction is reverse biased by about 2 V. | sizing study |
| ../shared/architecture.md 8, ../shared/lock/signoff/optical_sensor.limits.toml (noise_calibration about) | Both name trnoise sources for the noise transients, with fixed seeds. ngspice 45 fills trnoise's random pool from its process id at start-up, before `.options seed`, `setseed` or `set rndseed` act, so two runs of the same trnoise deck differ from the second sample on and no seed can be stated. The noise bench uses trrandom Gaussian sources, which draw from the run's seed, so that a run repeats and no random draw gates CI. | two runs of a two-source deck (trnoise and trrandom) with each seed setting |
| ../shared/architecture.md 8, ../shared/design-review.md D4 | SN's noise within one 10 us period is said to behave as a random walk. On the extracted cell at 27 C and below, a white floor dominates both integrals instead: MP's channel noise coupled through the inverter's gate-drain capacitance and the thermal noise of MS's drain resistance, flat at SN to 1 to 10 GHz, about 0.2 mV rms (tt, 27 C, 1.8 V: MP 64 %, MS 35 %, MD 0.5 % of the 10 us integral). MD's random walk dominates only at 125 C on ff and sf (96 % at sf, 125 C, 1.62 V). So the calibration row at a 2 ns lag checks the MP and MS sources, and MD's source, which sets the least noise_ratio, carries at most 5.7 % of the calibration variance at any point. | the noise bench's per-device .noise shares at every corner |
