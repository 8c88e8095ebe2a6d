# carrier_readings_crossings, attempt 5: quad switches with a smaller gate area

Change: M3 to M6 at 40/0.13 um in place of 55/0.18 um (the same W/L, so the same overdrive, and 2 nm
of length a 1.4 times larger share), on the circuit as it stands. Three other sizes were run the same
way: 30/0.13, 30/0.18 and 40/0.18 um.

Figures: 20 samples at typical, 85 C, 1.26 V and fast, -20 C, 1.26 V (one-off configurations,
`signoff sim studies/crossings.toml carrier --corner ff_cold_high,tt_hot_high`, schematic leaves;
the draws stay the same, since no instance was added). The parts are in steps of the circuit as it
stands, so that they compare across sizes.

| Switches | calibration-to-use rms / max | quadrature rms / max | both, rms | under 35 dBc | held before, miss now |
|---|---|---|---|---|---|
| 55/0.18 um (as it stands) | 0.086 / 0.153 | 0.189 / 0.268 | 0.208 | 2, worst 33.28 dBc | - |
| 40/0.13 um | 0.104 / 0.204 | 0.155 / 0.217 | 0.187 | 1, 33.89 dBc | typical sample 8 (43.02 before) |
| 30/0.13 um | 0.120 / 0.233 | 0.145 / 0.198 | 0.188 | 3, worst 32.99 dBc | 3 samples |
| 30/0.18 um | 0.102 / 0.205 | 0.160 / 0.231 | 0.190 | 4, worst 33.96 dBc | 2 samples |
| 40/0.18 um | 0.090 / 0.174 | 0.174 / 0.248 | 0.196 | 3, worst 33.76 dBc | 1 sample |

A smaller switch turns the term from quadrature towards the in-phase part and leaves its size within
10 %. At 40/0.13 um the three named samples at these crossings read 39.60, 38.91 and 37.74 dBc, but
typical, 85 C, 1.26 V sample 8 fell from 43.02 to 33.89 dBc, a sample that held. None was kept.
