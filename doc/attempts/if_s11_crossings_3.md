# if_s11_crossings, attempt 3: smaller quad switches, for more loop gain

Change: M3 to M6 at 45/0.18 um in place of 55/0.18 um, so that the quad's input at d1 has a higher
impedance and the follower loop gain A, which divides R0, rises.

Figures: if_s11 at slow, 85 C, 1.14 V -10.13 dB with the DAC common mode centred and -9.93 dB with it
20 mV low, against -9.86 and -9.66 dB (s11 on the extracted core with the switches redrawn; the
schematic leaves read -10.63 dB against -10.29 dB). The row still misses. The change was left out.
