# carrier_readings_crossings, attempt 3: twice the capacitance on d1

Change: CD1/CD2 at 26 x 36 um of cap_cmim in place of 26 x 18 um, on the circuit of attempt 1.

Figures: 2 nm of length on one switch gave 0.077 step in quadrature against 0.082 (one-off runs,
schematic leaves, tt), and the four crossings that missed in attempt 1 still missed in 4 of 40
samples, worst 33.35 dBc (a one-off configuration, schematic leaves). The change was left out.
