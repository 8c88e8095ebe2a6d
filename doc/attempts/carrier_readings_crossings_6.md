# carrier_readings_crossings, attempt 6: a quarter less current in the quad

Change: RQ, the rsil resistor that sets the quad's share (vdd/8 across it), from 160 to 213 um, so
that the quad carries about 1.5 mA a side in place of 2.0 mA at tt by the design ratio, on the
circuit as it stands. The
injection and the follower were left as they are.

Figures: 20 samples at typical, 85 C, 1.26 V and fast, -20 C, 1.26 V (one-off configuration,
`signoff sim studies/crossings.toml carrier --corner ff_cold_high,tt_hot_high`, schematic leaves).
The drop across the loads fell from 0.315 to 0.249 V (typical, 85 C, 1.26 V, sample 1), 21 % less
quad current. Both parts of the switches' term fell by about a fifth, in steps of the circuit as it
stands: calibration-to-use difference rms 0.069 step (max 0.118) against 0.086 (0.153), quadrature
rms 0.148 step (max 0.211) against 0.189 (0.268). Two of 20 samples still missed: 33.64 dBc at fast,
-20 C, 1.26 V sample 1 (33.28 before), and 34.55 dBc at the same crossing's sample 4, which held at
35.68 dBc before. The term falls only as the quad current, and the quad's current at -16 dBm is
already under its own limit (quad_current, pending, extracted core), so the change was not kept.
