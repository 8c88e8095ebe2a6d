# carrier_readings_crossings, attempt 1: a DAC reference that follows the pin transconductance

Change: the trim DAC's reference resistor from a quarter rsil and three quarters rppd to 85 % rsil
(RDAC, 2.0 kohm) and 15 % rppd (RDACP, 354 ohm), so that the step holds over temperature.

Figures: the step referred to the IF pins 0.650 to 0.703 mV over the 13 corners and crossings,
against 0.60 to 0.79 mV, and 0.657 to 0.728 mV with the passives moved (dac_range and passives,
extracted core). The carrier at the 13 corners and crossings, 10 samples each, the worse of the two
readings of the DC null: 4 of 130 under 35 dBc, worst 33.28 dBc (fast, -20 C, 1.26 V, sample 1, at
the quad current's code), then 34.50, 34.72 and 34.88 dBc; 36.09, 36.30 and 38.10 dBc worst at tt,
ss_cold and ff_hot (`make carrier-crossings`, schematic leaves). Kept.
