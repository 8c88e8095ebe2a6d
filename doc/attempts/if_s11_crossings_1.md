# if_s11_crossings, attempt 1: R0 centred lower, the follower source with more headroom

Change: RF from 30 to 27 um of rsil (about 99 ohm) and RFR's bars from 15 to 13.5 um, so that R0 is
near 60 ohm at tt; M11/M12, their replica M11R and the pb_fb diode MPF at L = 0.2 um, since the
larger level shift left M11 at the edge of saturation at slow, 85 C, 1.14 V (0.315 V across it
against 0.315 V of saturation voltage at L = 0.3 um, 0.313 against 0.275 V at 0.2 um). The core was
redrawn with both and passed DRC and LVS.

Figures: if_s11_crossings -10.62 dB, at slow, 85 C, 1.14 V with the DAC common mode 20 mV low
(-10.83 dB centred), every crossing met; if_s11 -17.00, -16.00 and -19.09 dB at tt, ss_cold and
ff_hot; usb_gain -5.05 dB and dc_power 18.76 mW at tt (extracted core). carrier_trimmed fell to
34.72 dBc at tt (sample 1, schematic leaves), a row met before: the carrier that one DAC step leaves
grows as R0 falls, since the IF at the pins falls with R0 for the same available power, and that
sample's DC null moved to 0.48 step from its code. The change was left out.
