# Design notes

Each design failure met so far, with its cause and fix, and the attempts on any row still missed.
Figures are from the schematic at the typical corner unless a line says otherwise, and name the
run that made them (`signoff sim signoff/mixer.toml BENCH --corner tt`).

## Circuit

**Follower too weak at L = 0.3 um.** A PMOS of L = 0.3 um carries about 2.6 uA/um at |Vgs| = 0.5 V,
so 1.1 mA needed over 400 um and still gave 1/gm near 110 ohm. The follower M9/M10 moved to
L = 0.13 um, 400 um wide in 80 fingers, where it carries 1.1 mA at |Vgs| near 0.5 V with 1/gm near
60 ohm. RF (about 108 ohm) was then chosen with the loop gain A near 2 for R0 near 50 ohm.

**The follower loop can't be broken inside gm_stage.** The loop runs from the IF pin through M1,
its drain, M9 and RF back to the pin, all inside one cell, and an ideal source inside the IP is not
allowed. gm_stage therefore brings the follower gates out as fgp/fgn, which the core ties to
d1p/d1n. The loop bench wires the blocks itself and puts the Middlebrook injection there. The
block table of the architecture lists no such ports. ac_coupling also gained a vss port, for the
substrate terminal of its rppd resistors and its wire loads.

**DAC step 0.50 mV against 0.69 mV.** The first bias set the unit current at 12 uA, which gave
a step of 0.496 mV and a range of +/-7.6 mV at the pins (dac_range, tt). The pin-referred gain of
the transconductor with the source attached is lower than the plan's gm1. The unit current was
raised to about 17 uA by shortening RDAC from 104.4 um to 75 um, which gives 0.694 mV and
+/-10.6 mV (dac_range, tt). The unit device went from 2u/1u to 4u/1u at the same time, because at
17 uA the narrow unit would have left saturation at d1 = 0.2 V.

**Servo too slow and too weak.** With a 23 uA amplifier the common-mode servo crossed unity at
0.70 MHz (cm_loop, tt), under the planned 1 to 5 MHz, and its DC gain left the IF common mode
several mV from its LO-off value once the LO ran. The amplifier's tail went to 94 uA with wider
input and mirror devices. The loop now crosses at 2.2 MHz with 72 degrees of margin (cm_loop, tt).

**Gain moves 2 dB with the DAC common mode.** With the DAC common mode 20 mV above vcm_if the
servo forces 0.7 mA a side out of the DAC, the M1 drain falls from 0.28 to 0.21 V and the USB gain
falls from -5.2 to -6.9 dB at 6 GHz (conversion at dac_cm_error = +0.02, tt). 20 mV below, the
drain rises to 0.35 V and the gain improves by 0.9 dB. The row usb_gain_dac_cm still holds at tt,
but the margin at ss_cold is small. The fix named in the second review (the replica setting the
level shift from its own M1 drain) would also take this up.

**Quad loads raised to 150 ohm.** The first full corner run (before this change) gave a USB gain
of -6.47 dB at ss_cold, and -8.41 dB at ss_cold with the DAC common mode 20 mV high, against
the -8 dB of the own row usb_gain_dac_cm. RL went from 70 to 85 um of rsil (125 to 150 ohm),
which gave -8.01 dB in that case (a one-off conversion run at ss_cold, dac_cm_error = +0.02, with
the longer loads). This is the first attempt on usb_gain_dac_cm. The cause is the M1 drain: with
the DAC 20 mV high it sits at 0.157 V at ss_cold and the quad keeps 1.35 mA of its 2 mA.
The second attempt is the drain control described above: with the M1 drain held near vdd/4 the
same case reads -7.02 dB with the drain at 0.235 V and 1.33 mA in the quad (conversion, ss_cold,
dac_cm_error = +0.02, `signoff sim signoff/mixer.toml conversion --corner ss_cold`), and the row is met.

**Carrier after trim.** The first corner run trimmed 30 samples to 32.1 to 59.5 dBc. Four samples
missed 35 dBc (tt sample 9 at 34.2, ss_cold sample 9 at 33.1, ff_hot samples 5 and 9 at 33.9
and 32.1). In tt sample 9 the calibration swing at the chosen code is 11 % of a step, so the DC
null is good and the residual carrier comes from elsewhere. The likely source is the threshold
mismatch of the 40u/0.13u switches, which moves the switching instants and is not seen by a DC
null. This is the first record on carrier_trimmed. Larger switches or a longer L trade LO
drive and d1 capacitance, and are left for the corner and mismatch work.

Two more corner runs are recorded on the row; neither was a change aimed at it. With the drain
control the worst sample read 31.10 dBc (ff_hot sample 9; 30 samples from 31.1 to 58.6, 4 below
35 dBc). With the DAC reference moved to rsil and rppd it read 30.13 dBc (ss_cold sample 9, code
12; then ff_hot sample 9 at 30.99, tt sample 9 at 32.94 and ff_hot sample 5 at 33.27; 30 samples
from 30.1 to 66.9), all from `signoff run signoff/mixer.toml` on the schematic. Sample 9 is the
worst at every corner, which fits one fixed mismatch draw of the switches rather than the trim.
Why the DC null cannot see it: when M3 and M5 (or M4 and M6) have unequal thresholds, the quad
changes over at a slightly different instant in each half of the LO cycle. The error is a short
pulse of the quad current whose sign alternates every half cycle, so it carries a term at the LO
frequency, about I_quad x dVt / (LO slope at the crossing), while its mean, which the DC null sees,
stays zero. The directions are switch area (the threshold spread falls as one over the root of the
area, so four times the area gives about 6 dB, at the cost of LO drive and d1 capacitance) and less
DC current in the quad. The row stays in signoff/pending with its worst figure.

**The M1 drain followed the threshold difference.** The M1 drain sits at Vgs1 + I13 x RF - |Vgs9|,
so it moved with the NMOS and PMOS thresholds: 0.266 V at tt, 0.214 V at ss_cold and 0.188 V with
the kit's fs section (fast NMOS, slow PMOS) at 1.14 V and -20 C (operating points, LO off, one-off
decks). A small amplifier in bias now compares the replica's M1 drain with vdd/4 from the DAC
divider and adds an extra current to both level-shift mirrors: x6 into M13 through the nb_ls diode
and, at 1:8 of the same device, x48 into M11 through the pb_fb diode. M9 keeps its current, so
1/gm9 and the match stay where they were, and only the drop across RF moves. The fixed parts of
the two mirrors were lowered (nb_ls from 200 to 108 uA, pb_fb from 48 to 36 uA) so that the
extra current stays positive at ff_hot. The same one-off operating points then gave 0.303, 0.291
and 0.289 V, and 0.318 V at ff_hot; a 30 mV supply step settles in 0.3 us with no overshoot. DC
power at tt rose from 15.8 to 16.9 mW (conversion, tt). The own rows usb_gain_skewed and
ip1db_skewed run conversion and p1db with the kit's fs and sf sections at each corner's supply,
temperature and passives.

**DAC step over the limit at ss_cold once the drain was held.** The first corner run with the
drain control gave a step of 0.770 mV at ss_cold against the 0.75 mV of the own row dac_step, and
a range of 10.28 mV at ff_hot (signoff run, schematic). The 0.716 mV that ss_cold gave before came
partly from the DAC units, whose drains sat at the old 0.21 V M1 drain and lost current. The rest
is temperature: the reference current vdd/8/R followed rsil's +3100 ppm/K and rose by about 17 %
from 27 to -20 C, while the transconductance seen from the pins rose by less (the same bench at
ss_cold but 27 C gave 0.724 mV). The reference resistor is now a quarter rsil and three quarters
rppd in series, whose temperature coefficient is near zero, so the step still follows vdd and
tracks the pin transconductance. The step then read 0.697, 0.692 and 0.707 mV and the range
10.69, 10.54 and 10.88 mV at tt, ss_cold and ff_hot (`signoff sim signoff/mixer.toml dac_range`
at each corner).

## Benches

**The servo was judged before it settled.** Each transient starts from an LO-off operating point.
A running LO lifts the quad's common source by about 90 mV and the servo, with a time constant
near 70 ns, lowers the LO common mode to match. An 8 ns run sees almost none of that. The benches
now find the LO common mode with the LO running by three secant steps on 5 ns runs and start the
final run there, holding the servo output with an initial condition.

**The held servo output kicked the amplifier.** Holding only the servo output in the operating
point left the amplifier's input 10 mV off balance, so it sat at its rail and pushed the output
up by 1 to 2 mV/ns after the release. The IF common mode in the FFT window then read 1.6 to 2.1 mV
above its LO-off value (p1db, tt), against the 2 mV bound. The sensed input node is now held at
its LO-off value as well, so the amplifier starts balanced. The window's drift of the servo
output is printed (vlo_cm_drift_mv) to show how far from settled a run is.

**ngspice control traps.** A `save` list is dropped by `alterparam` and `reset`, so it is given
again before each analysis. Vectors made by `let` live in the plot of the last analysis, so values
that must outlive it are kept in `set` variables. A negative value substituted as `$x` after a
minus sign reads as `- -0.1` and fails, so substitutions are put in parentheses.
The LO common-mode settling loop stands in three places (conversion, p1db and the carrier
command's deck text), since the control language has no procedures: a control script run by
`source` or by name from `sourcepath` is loaded as a new circuit, which becomes the current one in
place of the circuit under test (a one-off deck outside the project). The copies differ only in
their starting value and slope and in the single step that p1db takes after its first level.

**Carrier log lines split by model warnings.** The rppd model's warnings on stderr landed inside a
printed line of the calibration sweep, so a code's swing could not be read. The carrier command
now keeps stderr in its own file.

**Compression beyond the sweep.** At tt the gain moves by less than 0.2 dB up to -10 dBm, so the
1 dB point lies above the sweep. The p1db bench then reports -10 dBm as a lower bound and says so
(ip1db_lower_bound = 1).

## Kit checks

rsil and rppd make thermal noise in .noise: a 695 ohm rsil and a 2.7 kohm rppd gave 3.39 and
6.61 nV/rtHz, their 4kTR values. rsil keeps its temperature coefficient: the same resistor reads
695 ohm at 27 C and 821 ohm at 85 C, +3100 ppm/K. Both were one-off decks outside the project.
