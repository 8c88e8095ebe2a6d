# carrier_readings_crossings, attempt 2: quad switches at half the overdrive

Change: M3 to M6 at 110/0.18 um in place of 55/0.18 um, on the circuit of attempt 1.

Figures: 2 nm of length on one switch of the nominal circuit gave 0.036 step of calibration-to-use
difference at the quad current's code against 0.056, and 0.092 step in quadrature against 0.084
(one-off runs, schematic leaves, tt). The four crossings that missed in attempt 1 held, 40 samples
from 35.13 dBc (a one-off configuration with the wider quad, schematic leaves). The lower impedance
at d1 cut the follower loop's gain and if_s11 read -9.26 dB at slow, 85 C, 1.14 V against -10.29 dB
(schematic leaves), so the change was left out.
