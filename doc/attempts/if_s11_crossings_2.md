# if_s11_crossings, attempt 2: RF in rppd, so that R0 does not follow rsil's temperature coefficient

Change: RF1/RF2 and the replica's sixteen RFR bars in rppd (+170 ppm/K in place of +3100 ppm/K), at
the same resistance at 27 C, with M11/M12, M11R and MPF at L = 0.2 um as in attempt 1. R0 at tt
stays where it was, while at 85 C RF no longer rises by a fifth.

Figures: at slow, 85 C, 1.14 V the replica's level shift needs about 22 % more current than with rsil.
The drain control's amplifier output vx ran to 0.69 V, the replica's drain stayed 57 mV under its
target, M11 left saturation at 4.8 mA and M9 carried 2.7 mA in place of 1.1 mA (operating point on
the schematic leaves, LO off). The S11 read there (-14.6 dB) belongs to that broken operating point.
The drain control's two shares, into M13R and into M11R, stop tracking each other at such a large
output, so the level-shift bias would need a base that follows rppd. The change was left out.
