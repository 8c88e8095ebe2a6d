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

**Carrier after trim, first schematic.** The first corner run trimmed 30 samples to 32.1 to 59.5 dBc. Four samples
missed 35 dBc (tt sample 9 at 34.2, ss_cold sample 9 at 33.1, ff_hot samples 5 and 9 at 33.9
and 32.1). In tt sample 9 the calibration swing at the chosen code is 11 % of a step, so the DC
null is good and the residual carrier comes from elsewhere. We first took the source to be the threshold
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
DC current in the quad. The group study below does not bear this out.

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

**DAC step out of its window at ff_hot and at the passives' crossings.** With the core drawn and
the quad share on rsil, the step read 0.707, 0.657 and 0.766 mV at tt, ss_cold and ff_hot, and
the crossings run gave 0.799 mV at fast MOS, 85 C, 1.26 V with worst-case passives against the
0.75 mV of dac_step, and a range of 9.87 mV at slow MOS, -20 C, 1.14 V with best-case passives
against the 10 mV of dac_range (dac_range, extracted core; the crossings run below). One-off
operating points with ammeters in the reference and in the 16-unit cell split the step into its
parts. The pin transconductance times the reference resistance held within +/-3.6 % over the six
cases, and vdd/8 moves +/-5 %, but the mirror from the reference to the units gave 3.50 to 3.99
where 4 was drawn: the nb_dac diode sat at 0.33 to 0.46 V and the unit drains, one steering
switch below d1, at 0.19 to 0.27 V, and the kit's NMOS at L = 1 um loses about 0.5 %/10 mV of
drain voltage there. MND is no longer a diode. Its drain, one copy of a four-unit steering switch
below ydac, is held at vdd/4, the d1 level, by a small amplifier (MT1 to MT5, the input pair of the
drain control) whose output drives nb_dac, with a 0.6 pF Miller capacitor across MND. Every unit
and MND then see one drain voltage, and the step spread over the six cases fell from 1.23 to
1.09. The reference resistor was lengthened by 12 % (RDAC 37.8 to 42.3 um, RDACP 12.1 to 13.5 um)
to centre it: step 0.687, 0.673 and 0.719 mV, range 10.55, 10.25 and 11.07 mV at tt, ss_cold and
ff_hot, and 0.716, 0.673 and 0.738 mV, range 11.00, 10.21 and 11.37 mV at the three crossings
(dac_range, extracted core, `signoff sim signoff/mixer.toml dac_range` and `signoff sim
studies/crossings.toml dac_range`). The own rows dac_step_passives and dac_range_passives keep
the two crossing cases: the passives command runs the dac_range deck at each corner with the
passives moved to the other side of their spread.

**DAC mirror loop margin stated without a run.** The Miller capacitor CT of the new mirror
amplifier carried the comment "25 MHz loop, well below MND's pole at ydac", a hand estimate that no
run had made. A one-off run broke the loop at MND's gate (1 GH from the amplifier output, the AC
source through 1 F, the unit gates left on the amplifier side) in the dac_range deck at code 16
with the LO off, extracted core, and took the .ac loop gain: 56, 58 and 54 dB at low frequency,
0 dB at 75, 82 and 65 MHz, and 80, 82 and 76 deg of margin at tt, ss_cold and ff_hot, falling
monotonically above. ydac sat at 0.300, 0.285 and 0.313 V against vdd/4 of 0.300, 0.285 and 0.315 V.
The CT comment now quotes the bench figures below. The bench dac_loop holds the loop with
its own row, dac_loop_stability (at least 45 deg): MND's gate has its own bias port nb_mnd, joined
to nb_dac in the mixer subcircuit, and the bench injects between the two by Middlebrook's double
injection, with CT, MDR and the 31 unit gates on the amplifier side. It reads 79.4, 81.5 and 74.9
deg of margin at 67.6, 73.7 and 59.1 MHz at tt, ss_cold and ff_hot (`signoff sim
signoff/mixer.toml dac_loop`, extracted core). The crossings lie about 10 % below the one-off's
because its inductor break left MND's gate capacitance off the amplifier output; the voltage
ratio alone, which leaves out the same load, crosses at 75, 83 and 65 MHz.

## Carrier and quad current on the drawn core

**Mismatch groups.** `make carrier-study` (studies/carrier.toml, schematic leaves, sample 9 at
each corner) runs the carrier command's calibration and then transients at the null code and its
two neighbours, first with every draw on and then with one group's draws off. It prints the
carrier at the load and in the switches' own currents, and splits the null code's carrier into a
part in phase with one DAC step and a part in quadrature. The figures below are from that target
on the circuit before the DAC mirror change (the coupling and bias groups were run by the same
command with CARRIER_STUDY_GROUPS=coupling,bias after a fix to the group selection). The mirror
change added devices to bias, which re-deals the draws (below), so sample 9 is now another draw:
run again with every group on after the review mends below (`CARRIER_STUDY_SEEDS=9
CARRIER_STUDY_GROUPS=all_on signoff sim studies/carrier.toml carrier_study --corner tt`, schematic
leaves), it read -34.2 dBc at the load, -0.61 steps in phase and -43.3 dBc in quadrature. The
groups were not run again on that draw.

| Group off | tt load (dBc) | tt in phase (steps) | tt quadrature (dBc) | ss_cold load (dBc) | ff_hot load (dBc) |
|---|---|---|---|---|---|
| none | -31.5 | -0.84 | -46.5 | -42.0 | -41.7 |
| quad M3 to M6 | -37.3 | -0.38 | -43.5 | -35.5 | -32.2 |
| M1/M2 | -57.3 | -0.04 | -65.4 | -38.3 | -38.1 |
| M9 to M12 and RG | -33.1 | -0.69 | -46.6 | -38.1 | -32.0 |
| M13/M14 | -31.2 | -0.88 | -43.2 | -38.9 | -36.4 |
| M7/M8 | -44.5 | 0.10 | -45.9 | -42.3 | -39.0 |
| RF and RL | -32.1 | -0.78 | -46.4 | -41.3 | -43.9 |
| trim DAC | -31.5 | -0.84 | -46.5 | -42.0 | -41.7 |
| coupling | -31.5 | -0.84 | -46.5 | -42.0 | -41.7 |
| bias | -32.5 | -0.75 | -46.0 | -40.4 | -44.5 |

In this sample the carrier that no code removes is in phase with the DAC step, not in quadrature:
at tt the load shows -0.84 steps while the quad's DC difference with the LO running is -0.39 steps,
and with the M1/M2 draws off both fall to -0.04 steps. The M1/M2 length draw (2 nm on 0.13 um, a
1.5 % change) moves their output conductance and drain charge. With the LO running, d1 sits higher
than in calibration and ripples at twice the LO, so the tails' balance moves away from what the DC
null set, and their 2 f_LO currents differ. The followers, which the plan suspected, move the
carrier by under 2 dB. The switch groups matter in other samples (the first run of the study,
before the gate stop, found the quad and M1/M2 groups each near -40 dBc in quadrature).

The trim DAC and coupling rows equal the all-on row to the printed digits. The group selection
does reach them: on the sign-off netlist it switches off 25 devices of trim_dac and 8 of
ac_coupling (checked by calling the study's selection on that netlist, not by a new study run),
so in this sample their draws move the carrier by less than the table's 0.1 dB.

The kit draws no random numbers for an instance with mm_ok=0, so every later instance receives
another draw and the sample changes (a one-off deck with three devices showed it). The study
therefore gives each quieted instance a twin on one rail that keeps its draw. For the same reason
any added or removed instance re-deals the draws of every later one, so a sample number names a
different draw after each circuit change.

**Carrier on the extracted core, and why it no longer counts.** Magic extracts the core as one
device per finger, and the kit draws each instance's length and width with a fixed sigma (2 nm and
4 nm), so on the extracted core the length draw of M1 (32 fingers) spreads a sixth as much as on the
schematic, while the threshold and mobility draws are the same either way. Nothing in the kit says
that its draws are meant per finger, and the kit's own LVS merges fingers, so the extracted core's
statistics are not the kit's. With the core drawn, carrier_trimmed read 37.18 to 56.85 dBc over the
30 samples on the extracted core (worst ss_cold sample 7, whole run of 3e32026), while the schematic
leaves missed (next note). The attempts made on the row in that state were:

1. The follower gate stop RG (150 ohm of rsil between fgp and the M9 gate), aimed at the 2 f_LO
   current that the plan put on the follower gate. The tail's 2 f_LO current stayed near 1.05 mA
   peak (quad_current, tt, extracted), and the study above shows the followers matter little. RG
   stays, since it costs little (120.7 deg of loop margin and -14.8 dB of S11 at tt, extracted).
2. The quad share that follows vdd/R (the note on the quad current), which moved the carrier little.
3. The drawn core with its devices in fingers, whose one draw a finger averages the length draw.
   That met the row on the extracted core only, and is not the kit's statistics.

**Quad current at -16 dBm.** The own row quad_current holds the least current of either quad half
over the cycle at -16 dBm, output 7 GHz, at 0.5 mA. Three attempts:

1. The quad share comes from vdd/8 across an rsil resistor (RQ) through its own amplifier, in place
   of the constant-gm mirror, so it follows the signal current. The quad's DC current went from
   2.0, 1.47 and 2.7 mA to 1.97, 1.70 and 2.17 mA at tt, ss_cold and ff_hot, and the least current
   read 0.18, 0.06 and 0.33 mA (p1db on the schematic). RQ was first written with three bends and
   read four times its straight value in simulation (171 um at 1 um wide: 4.7 kohm against 1.2
   kohm), so it is straight.
2. The gate stop RG, which left the least current where it was (0.18, 0.06 and 0.33 mA,
   quad_current on the extracted core).
3. 0.6 mA moved from the injection to the quad (MNI from 10 to 6 um, MPS at 325 uA). DC 2.49, 2.20
   and 2.73 mA, least 0.40, 0.19 and 0.64 mA (quad_current, extracted), DC power unchanged. But the
   larger switch transconductance lowered the impedance at d1 and with it the follower loop gain,
   which no longer reached 0 dB with the IF port open (loop, every corner), and S11 rose to -12.9 dB
   at ss_cold. This step was taken back. MPS and its diode MPQ kept a fourfold width, so MPS stays
   saturated with 0.15 V across it at ss_cold, and RQ was set for about 2 mA again: DC 1.99, 1.78
   and 2.19 mA, least 0.17, 0.06 and 0.31 mA (quad_current, extracted), loop margin 120.3, 128.9
   and 117.0 deg, S11 -14.9, -14.0 and -15.9 dB.

At -16 dBm each half carries the IF current (1.12 mA peak) and the tail's current at twice the LO
(1.04 mA peak at tt). d1 ripples by 22 mV at 13 GHz across an effective 580 fF, of which the
extracted wiring is about 170 fF. That current is set mostly by the switch pair's own source
resistance (near 50 ohm) and much less by the capacitance (24 ohm at 13 GHz), so it grows with the
DC current (by about half of it) and shrinks little with less capacitance. The least current then
rises by half of any added DC current, and ss_cold would need near 3 mA in the quad, a 0.45 V drop
on RL that puts the switches in triode at the LO crest, and a larger share already cost the
follower loop its gain. The remedy is an architecture change, such
as current bled into the quad outputs in place of the injection at d1, so the quad carries all of
M1's current. It needs its own review, so the row stays in signoff/pending with its best figure,
and its row in signoff/mixer.toml carries the three attempts as out_of_reach. The linearity that it
stood for is held by the gain-change rows (Gain against level, below).

**Run time with the extracted core.** The extracted core holds 412 MOS fingers and 206 wiring
capacitors, and its transients run about three times longer than the schematic's. The benches were
trimmed to keep CI near its budget. Transients run with a 2 ps maximum step and their LO-settling
runs with 5 ps (the USB gain at tt moved by 0.001 dB, conversion on the schematic; a 4 ps step
took as long, since the truncation error sets the step). The LO common mode is settled in two
secant steps from the LO-off value, and one after the first LO or level. The carrier command starts
its middle-code run where the trimmed run settled, and finds the null by bisection (7 codes in
place of 32, the same codes on the first samples). p1db steps 2 dB from -22 to -10 dBm, which the
compression test still holds within 0.2 dB. The skewed command runs one ngspice at a time.
The whole run of signoff/mixer.toml then took 226 CPU-minutes, 42.6 min on 8 cores (signoff run
with the DAC mirror change); signoff/core.toml took under a minute. The wall time is longer than
the CPU time over 8 cores because the skewed command's four transients run one after another at
each corner and are the last to finish. The command was then split into two benches,
skewed_gain and skewed_p1db, one deck type each, so that signoff can run them on two cores while
each still starts one ngspice at a time.

**CI over its time aim.** `.ci/run` on a clean clone with an empty HOME, after that split, took
48.4 min on 8 cores and 289 CPU-minutes, 36 min of the 8 cores against the aim of 30. By the run
folders' times, p1db took 91 CPU-minutes (nine sweeps: three corners, and the DAC common mode at
its two ends for ip1db_dac_cm, each level a settled run of its own), carrier 71, skewed_p1db 62,
conversion 33 and skewed_gain 24; every other bench took under 4. The skewed_p1db runs started 26
min into the run and were the last to end, so the split did not shorten the wall time.

**The compression sweep in one transient, tried and not kept.** One transient that steps the IF
level in place (-30 dBm to 8 ns, then each level for 6 ns with its FFT window in the last 4 ns, the
stepped EMF entering as its Norton current across the 50 ohm source resistors) took 3.8
CPU-minutes at tt against 9.1 for the settled runs. Its gain fell away from theirs as the level
rose: -4.699 dB against -4.481 dB at -10 dBm, 0.22 dB (tt, extracted core, one-off decks outside
the project). A run held at -10 dBm for 32 ns after the step showed why. The servo output climbs at
0.2 mV/ns towards a value 18 mV above its -30 dBm setting, while the IF common mode stays within
1.4 mV of its LO-off value, so the 2 mV settling check does not see it; 18 mV of LO common mode is
worth 0.2 dB of gain. A run started at -10 dBm read -4.504 to -4.507 dB in every 4 ns window from
4 to 40 ns. A stepped sweep therefore reads the gain with the servo set for -30 dBm, not the steady
state that the row asks for, and each level keeps a settled run of its own.

**Where the bench time goes, and the cuts taken.** The operating points cost little (a deck of three
operating points and a short transient ran in 6 s); the time is in the transient steps, about 4.8 s
a simulated nanosecond on the extracted core, so a compression sweep (nine 5 ns settling runs and
eight runs of 8 ns) is 109 ns. The cuts, each checked on p1db at tt (extracted core, `signoff sim
signoff/mixer.toml p1db --corner tt`, which also runs the DAC common mode at both ends):
- each level's run lasts 6 ns and its FFT window is 2 to 6 ns, since in the run started at -10 dBm
  the 2 to 6 ns window read within 0.003 dB of 4 to 8 ns;
- ngspice runs with the KLU solver and goes to gmin stepping at once (noopiter), since plain Newton
  never reached the operating point here (the bias amplifiers' loops). Two sweeps run side by side
  took 8.8 minutes with these options and 9.5 without, and the gains agreed within 0.001 dB. A
  reltol of 1e-3 saved 18 % but moved the gains by 0.006 dB and was not taken.
Together the three sweeps at tt took 23.3 CPU-minutes against 27.4 before, and every gain stayed
within 0.007 dB of the earlier run (ip1db -10 dBm, a lower bound, as before; the largest gain rise
0.493 dB against 0.501 dB at DAC common mode -20 mV). The carrier at tt over its 10 samples took
21.3 CPU-minutes with the new options (worst 37.42 dBc, sample 8).

The whole run of signoff/mixer.toml with these cuts took 38.5 min on 8 cores and 243 CPU-minutes
(`signoff run signoff/mixer.toml`, extracted core; 48.4 min and 289 before), and every row read as
before to the printed digits. By the run folders' times, carrier took 73 CPU-minutes, p1db 70,
skewed_p1db 43, conversion 30 and skewed_gain 20, the rest 7 together. Two things in that run
were mended after it:
- **.noise does not run on KLU.** ngspice stopped the noise bench with "Noise simulation is not
  (yet) supported with 'option KLU'", so the stretch row nf_dsb had no figure. The noise deck now
  asks for the sparse solver itself (`.option sparse`), and gave 6.97 to 8.01 dB over the three
  corners, as before (`signoff sim signoff/mixer.toml noise --corner tt,ss_cold,ff_hot`).
- **Bench order does not set the start order.** The run listed the benches longest first, so that
  the long ones would start first. signoff still started them in the order of the rows (s11,
  conversion, gm_flat and carrier first, skewed_p1db about 25 min in), so the listing went back to
  its earlier order.

**Bench time with the carrier on the schematic.** The carrier bench now runs the schematic leaves
and a third transient a sample, carrier_layout runs the extracted core once a corner, and the model
bench makes seven more transistor runs. `.ci/run` on a clean clone took 32.2 min on 8 cores and 186
CPU-minutes of user time, while `make gain-sweep` and `make core-rc` shared the machine. By the run
folders' times, p1db took 63.4 CPU-minutes (nine sweeps), skewed_p1db 37.8, conversion 27.2,
skewed_gain 17.9, carrier 17.6 (30 samples, 73 on the extracted core before), model 14.9,
carrier_layout 6.3, quad_current 3.0, passives 1.5 (with its s11 runs), dac_range 0.9, startup
0.7, and loop, cm_loop, dac_loop, noise, s11 and gm_flat 0.3 or less each; signoff/core.toml and
the tests took under a minute each.

**Planted fault out of date.** The first whole run after the DAC mirror change ended in an error
in the faults check: the patch of follower_source_half no longer applied, since a comment in its
context in xschem/bias.py had changed. The patch was written again against the current file, with
the same change (the pb_fb diode MPF at two fingers), and the next run caught it by if_s11.
bias.py has since been removed: bias.sch is the source, edited in xschem, and the patch now makes
the same change to MPF in bias.sch.

**Device currents on the extracted core.** Its devices are renumbered, one a finger, so benches
that need a branch current (quad_current, carrier) find the fingers by their terminals in the
netlist (meas/probes.py) and sum them. The kit's model gives ids positive whichever terminal is
named the drain, and the extracted fingers alternate, so every finger adds.

## Carrier on the schematic leaves

The carrier rows now run on the core's schematic leaves (gm_stage, injection and quad, listed as
cells beside the drawn core in signoff/mixer.toml), one draw a device, while every other bench still
simulates the extracted core. Before any change (3e32026, `signoff sim signoff/mixer.toml carrier
--schematic --corner tt,ss_cold,ff_hot`) the row missed at every corner: worst 34.16 dBc at tt
(sample 9), 33.91 dBc at ss_cold (sample 1) and 31.33 dBc at ff_hot (sample 9), 7 of 30 samples under
35 dBc. The schematic leaves carry no estimated wire loads. The extracted wiring on d1 is about
170 fF a side and matched, small beside the capacitors added below.

**The split at the load.** The carrier bench now runs a third transient at the code beside the
trimmed one, on the side of the calibration's null. The difference of the two carrier phasors is the
DAC step as the load sees it, so the trimmed carrier divides into a part in phase with the step
(carrier_in_phase_steps, the distance in steps from the trimmed code to the code that would null the
carrier in use) and a part in quadrature that no code removes (carrier_quadrature_steps). The
calibration's own residual (calibration_residual_steps) is where the DC null put the code, so their
difference, calibration_to_use_steps, is what the DC null cannot see. On the circuit before the
change it read -0.32 to +0.30 steps at tt (sigma 0.20) and the quadrature part up to 0.24 steps,
against a budget near 0.05 steps at ff_hot (architecture, Phase 4). The quad's DC difference with the
LO running followed the residual within 0.08 step in every tt sample, so the error is not a DC shift
of the tails: d1 sat 15 to 20 mV higher in use than in calibration, but that moved the DC balance
little. The bench also prints d1 in calibration and in use (d1_calibration_v, d1_use_v), the step as
the load sees it (carrier_step_dbc, about -31 dBc), and the carrier that the calibration's exact null
would leave (suppression_at_null_dbc), since the offset-binary DAC's levels are odd multiples of a unit
and a core without offset lies half a step from every code.

**Attempt 1 on the schematic: capacitance on d1.** The M1/M2 length draw moves their drain
conductance, and d1 ripples at twice the LO, so the two tails' 2 f_LO currents differ by the
conductance difference times the ripple. The ripple comes from the switch pair through its source
resistance of about 50 ohm, and the capacitance on d1 was near 0.6 pF (47 mS at 13 GHz). A MIM
capacitor from each d1 to vss lowers the ripple and the differential current with it, while the
common 2 f_LO current, already set by the source resistance, grows by about a tenth. With 2 pF a side
(a one-off added to the mixer subcircuit after every other instance, so that the draws stayed the
same) tt sample 9 went from 34.16 to 41.93 dBc, but the row still missed: worst 34.81 dBc at tt
(sample 8), 34.30 at ss_cold (sample 1) and 34.23 at ff_hot (sample 2). 4 pF gave the same figures as
2 pF at tt, within 0.7 dB a sample. The carrier study with the 2 pF capacitors
(`CARRIER_STUDY_SEEDS=1,8,10 signoff sim studies/carrier.toml carrier_study --corner tt`, schematic
leaves, the capacitors in the same one-off place) showed what remained: with the quad's draws off
the quadrature part fell from about -47 dBc to -76 to -88 dBc and the calibration-to-use difference
to within 0.04 step, while the M1/M2 group no longer stood out. The switch draws were left.

**Attempt 2 on the schematic (kept): switches at 0.18 um, 1 pF on d1.** Bigger switches were run at
tt and ff_hot with the capacitors in place, each a one-off edit of the quad netlist (draws
unchanged): 80/0.13 um (with 2 pF) left tt at 35.92 dBc, 80/0.18 um missed at ff_hot (34.73 dBc),
77/0.25 um read 35.67 dBc at tt with the quadrature part up to 0.34 step, and 55/0.18 um (the same
W/L, so the same switch gm) gave 36.91 dBc at tt and 35.48 dBc at ff_hot. Without the capacitors
the 55/0.18 um switches missed (32.97 dBc, tt sample 9), and 1 pF read within 0.4 dB of 2 pF a sample.
The kept change puts both in xschem/quad.sch: M3 to M6 at 55/0.18 um and CD1/CD2, 26 x 26 um of
cap_cmim (about 1 pF) from d1p and d1n to vss, later 26 x 18 um (about 0.7 pF) for the IF match
(Crossings run, below). The new instances re-deal the draws. The row is met
at every corner: 30 samples from 36.43 to 73.53 dBc, worst ff_hot sample 9, 10 samples under the
40 dBc of the stretch row; the calibration-to-use difference reads -0.15 to +0.17 step and the
quadrature part up to 0.28 step (`signoff sim signoff/mixer.toml carrier --corner tt,ss_cold,ff_hot`,
schematic leaves). The other rows on the schematic leaves at the three corners held (`signoff sim
signoff/mixer.toml s11 loop gm_flat conversion cm_loop dac_range noise --schematic`): if_s11 at
worst -14.68 dB (ss_cold), usb_gain -6.23 dB (ff_hot), fb_stability 120.3 deg, cm_stability 79.3
deg, dac_step 0.715 mV and dac_range 10.17 mV. The capacitors cost about 1 dB of S11 at tt (-14.78
against -15.71 dB on the schematic leaves); 2 pF cost 2 dB.

What is left is mostly the switches' own draws, in quadrature: 0.15 to 0.3 steps in most samples,
about -41 to -47 dBc, which no code removes and which the larger switches did not lower. Where the
residual comes near half a step, the margin is about 1.3 dB.

The whole run of `.ci/run` on a clean clone, with the capacitors at 0.7 pF (below, under the
crossings), read carrier_trimmed from 36.29 to 66.36 dBc over the 30 samples (worst ff_hot sample
9, 10 samples under 40 dBc), the untrimmed carrier from 14.49 to 45.67 dBc, the
calibration-to-use difference from -0.15 to +0.17 step and the quadrature part from -0.24 to +0.32
step, with d1 at 0.27 to 0.34 V in calibration and 0.29 to 0.34 V in use (schematic leaves).
carrier_layout, the extracted core without mismatch, read 72.39, 70.23 and 74.15 dBc at its own
null, and its calibration-to-use difference stayed under 0.012 step.

## Gain against level

**The gain rises with level at ss_cold.** The p1db bench showed the gain at ss_cold rising with
level, not falling. It rose 0.15 dB from -30 to -16 dBm and 0.68 dB by -10 dBm. With the DAC
common mode 20 mV below vcm_if it rose 0.80 dB by -16 dBm and 1.20 dB by -12 dBm. tt and ff_hot
fell by under 0.1 dB to -16 dBm (`signoff sim signoff/mixer.toml p1db --corner ss_cold` and
`--corner tt,ff_hot`, extracted core, on the circuit before the switch and d1 capacitor change). The
ip1db row looks only for a loss, so it cannot see this. The p1db post now prints the change from
-30 to -16 dBm (gain_change_16dbm_db), and two stretch rows hold it within +/-0.5 dB:
gain_change_16dbm, and gain_change_16dbm_dac_cm at both ends of the DAC's tolerance. The second
missed at ss_cold with the DAC 20 mV low (+0.798 dB). Every other case lay between -0.181 and
+0.150 dB.

A one-off probe bench split the gain into four parts: pin voltage per source voltage, M1
transconductance, the share of M1's signal current that reaches the quad, and the quad's
conversion. It found that the rise is at the IF port. From -30 to -16 dBm the pin voltage per
source voltage rose by 0.06 dB at tt, 0.22 dB at ss_cold and 0.79 dB at ss_cold with the DAC 20 mV
low (1.01 and 1.48 dB by -10 dBm). The quad's two parts fell by 0.05 to 0.22 dB.

The cause is the follower M9/M10. Its standing current is the difference of two larger currents,
M11 less what flows through RF into M13. That is 2.67 less 1.61 mA, or 1.06 mA, at tt, but 2.38
less 1.69 mA, or 0.69 mA, at ss_cold. With the DAC 20 mV low, the servo holds the pins at vcm_if,
so the DAC draws 0.31 mA a side through RF, and the follower is left with 0.36 mA. At -16 dBm, RF
must carry about 0.6 mA peak at 500 MHz. The least follower current over the cycle there was 0.42
mA at tt, 0.11 mA at ss_cold and 0.005 mA with the DAC low, so the follower cuts off on the
troughs. Its 1/gm then rises and RF feeds back less of the pin voltage. With the DAC low, the RF
signal current stopped growing at 0.44 mA peak at -16 dBm while the pin voltage kept rising. The
port's resistance rises with level, so the pins take more of the source's voltage and the gain
rises as the match gets worse.

The clipped follower also rectifies, so d1 and with it the servo's LO common mode climb with
level. With the DAC low, d1 went from 0.356 to 0.393 V and vlo_cm from 0.936 to 0.986 V at -16 dBm.
The extra drain voltage adds 0.25 dB of M1 transconductance (27.7 to 28.5 mS).

As a check, an ideal 0.3 mA was added into each follower source in a one-off deck only; the circuit
was not changed. At ss_cold this gave a change of -0.004 dB at -16 dBm and +0.09 dB at -10 dBm,
against +0.15 and +0.59 dB without it. With the DAC low it gave +0.29 and +0.78 dB, against +0.82
and +1.12 dB. The -30 dBm gain fell by 0.35 to 0.43 dB, because R0 moves with 1/gm9.

The fix is a follower whose standing current exceeds the RF signal current at -16 dBm plus the
DAC's common-mode current, with margin, at every corner, about 1.1 mA a side at ss_cold. It can
come from a loop that lowers M13 by what the DAC draws, so that the DAC's common-mode current no
longer comes out of the follower, or from a follower current set by a source of its own rather
than as the difference of the M11 and M13 currents, plus about 0.4 mA a side (near 1 mW). Either
way RF must be chosen again for R0, and if_s11 and fb_stability checked, so it needs its own
review. The loop was built after that review (next section), and RF did not need to change.

**PMOS currents read as zero.** The probe bench's first runs read zero for every PMOS branch (M9,
M11, the injection). meas/probes.py named a PMOS current `@p.<path>.nsg13_lv_pmos[ids]`, but the
kit's PMOS is an OSDI instance, `Nsg13_lv_pmos`, so the vector is `@n.<path>.nsg13_lv_pmos[ids]`.
ngspice saves zeros for a vector that does not exist and gives no error. No committed bench probed
a PMOS, so no recorded figure was wrong. probes.py now names both types with @n, and a summed
branch that reads zero throughout stops the bench.

**The balun's cost.** With the fitted model at tt, the balun of the benches costs 1.76 dB at 7 GHz:
the gain is -4.05 dB with the balun and -2.29 dB with 100 ohm straight across rfp and rfn. It costs
2.53 dB at 6.0 GHz and 0.91 dB at 8.5 GHz, while the model into the plain resistor is flat within
0.08 dB, so the balun alone makes the gain's rise of about 1.5 dB across the band (one-off decks on
the model from `make model-fit`, before the switch and d1 capacitor change).

## Operating point held against the DAC's common mode

The follower's current used to be M11 less the level shift through RF, and the level shift was
whatever M13 drew less what the DAC pushed into the pin. A DAC 20 mV low took 0.4 mA a side out of
M9, and a DAC 20 mV high pulled the M1 drain below its floor (Gain against level, above). Four
changes mend it, all in the bias cell, so the drawn core keeps its layout.

**The return loop.** RHP/RHN (rppd, about 20 kohm) sense the common mode of d1p/d1n into d1cm.
The amplifier MH1 to MH5 compares it with the replica's drain d1r and adds current into MNLM, the
diode that now drives the M13/M14 gates (nb_ls), through MY1, MYD and MYL. MPLM and MXLM give
MNLM a base current from copies of the replica's own level-shift mirrors, so M13/M14 start at once
and the amplifier only trims. The replica's M13R moved to its own diode (nb_lsr). With the pins at
vcm_if and d1 at d1r, the follower's three equations have one solution, the replica's times 8, so
RF's current, M9's current, R0 and the follower source stay put and M13/M14 take the DAC's
current. The op runs below show I9 within 0.03 mA over the DAC's +/-20 mV (one-off `.op` decks
of the schematic leaves, LO off, code 16).

| Corner | I9 mA, DAC -20 / 0 / +20 mV, before | after | I13 mA after | d1 V after |
|---|---|---|---|---|
| tt | 0.68 / 1.09 / 1.51 | 1.47 / 1.49 / 1.50 | 1.68 / 2.06 / 2.45 | 0.337 / 0.334 / 0.333 |
| ss_cold | 0.29 / 0.72 / 1.15 | 1.11 / 1.13 / 1.14 | 1.41 / 1.80 / 2.19 | 0.287 / 0.285 / 0.283 |
| ff_hot | 1.15 / 1.56 / 1.97 | 1.93 / 1.95 / 1.96 | 1.92 / 2.30 / 2.69 | 0.380 / 0.378 / 0.376 |

The loop crosses unity near 0.5 MHz with 76 to 77 degrees of margin, taken with the servo closed
(own row return_loop_stability), and the servo's margin fell from 79 to 63.5 degrees at tt, since
below the return loop's crossing the servo sees a larger gain from the LO common mode to the pins.
d1cm sits 0.8 to 8.4 mV below d1r over 10 mismatch samples a corner on the schematic leaves, one
draw a device (sigma 1.5 mV), 4 to 6 mV of it systematic from the loads' unequal drain voltages
(own row return_loop_offset, at most 10 mV either way, bench return_offset).

**A follower share that follows vdd/R.** MPB copies the quad's reference (vdd/8 across RQ) into
MNB and MNB2, which draws it out of the pb_fb diode, so M11/M12 gain about 1 mA a side of current
that holds over the corners, and MNF's constant-gm share went from 6 to 4 um. The input current at
-16 dBm flows through RF and comes out of M9: 0.67 mA peak at ss_cold, read from the -16 dBm run's
M9 current. M9's least current at -16 dBm is now 0.42, 0.79 and 1.27 mA at ss_cold, tt and ff_hot
with the DAC common mode 20 mV low, the worst setting (own row follower_current_dac_cm, at least
0.3 mA; `signoff sim signoff/mixer.toml p1db --corner tt,ss_cold,ff_hot`, extracted core).

**The drain target from M1's own threshold.** The drain control held d1r at vdd/4. Its target dv
is now the source of MS, a copy of M1's fingers (90 um at 0.13 um) run far below threshold on about
1 uA from its gate on vcm_if, so dv is vcm_if less a threshold: M1's saturation voltage plus 0.12 to
0.17 V at every corner and crossing, where vdd/4 gave M1's saturation voltage plus 0.10 to 0.16 V
with the least at the fast, hot, low-supply crossing. M1's Vds - Vdsat at the IF crest at -16 dBm
is at least 29, 57 and 78 mV at ss_cold, tt and ff_hot over the DAC's +/-20 mV (own row
m1_headroom_dac_cm, p1db run above).

**RF stays.** M9's larger current lowers 1/gm9 and with it R0, so if_s11 improved without a change
to RF: -15.24, -14.60 and -16.62 dB at tt, ss_cold and ff_hot, at worst -14.41 dB with the DAC common
mode 20 mV either side, and -11.23 dB at the fast, hot, worst-case passives crossing, against
-13.58, -12.57, -14.79 and -10.19 dB before (`signoff sim signoff/mixer.toml s11 passives --corner
tt,ss_cold,ff_hot`, extracted core with capacitance only). The gain fell by about 0.3 dB as the
pins took less of the source's voltage. RF is drawn in the core, whose wiring is redrawn in later
work, where the wire resistance in series with RF is taken off it.

**The replica's RF.** RFR was eight 30 um bars while the core draws RF as two 15 um bars, and each
bar brings the rsil model's end resistance. RFR is now sixteen 15 um bars, so the main half copies
the replica bar for bar.

DC power at tt is 18.11 mW with the LO running (conversion, extracted core), against 17.10 mW
before, with the trim DAC change below taking about 0.6 mW off. At ff_hot it is 22.6 mW; the
specification sets the row at typical.

Several attempts failed on the way:
1. The first amplifier drove the M13/M14 gates directly. The review (design review, row 49)
   showed that its PMOS pair at a 0.3 V input could not lift the gates to what M13 needs at ff_hot.
   The diode-fed gate above replaced it.
2. Loads of 1u/20u in the amplifier put its output floor at 0.3 V, where MY1 still carried 116 uA
   at ff_hot, so d1 sat 22 to 38 mV above d1r there over the DAC range (op runs). Loads of 8u/4u in
   weak inversion lower the floor to 0.15 V.
3. With the share and a drain target of 0.285 vdd, DC power at tt read 19.35 mW with the LO off.
   The level-shift mirrors (MNL, MPL, MX1, MXD, MXL and the new MNLM path) went to a quarter of
   their current, saving about 1 mW. MNL at 1 um against a single 3 um finger of M13R then moved
   M9's current by 0.17 to 0.25 mA, since the drain control's share enters M11 and M13R in ratios
   that must match, so M13R is now three 1 um fingers.
4. A target of 0.285 vdd left M11/M12 at ss_cold with 0.267 V across them against a saturation
   voltage of 0.276 V. Their output conductance tripled, the follower loop's gain with the IF port
   open peaked at -0.05 dB and fb_stability had no crossing to measure (loop, ss_cold). The
   open-port loop gain was never large: it peaked 0.2 to 1.1 dB above unity before this work,
   not the +8 dB of the plan. With dv the peak is 0.3 to 1.0 dB and the margin 128 to 140 degrees.
5. A saturation-edge detector (a copy of M1 fed 90 % of a saturated copy's current, its drain
   taken as the target) was tried in a one-off sweep and not built. The kit's 0.13 um device loses
   10 % of its current well above its saturation voltage (0.39 to 0.51 V), and the point moved
   the wrong way with gate voltage.

**The benches and the held loop.** Transients start from an operating point in which the servo's
output is held by an initial condition. The first conversion run with the return loop read d1 54
mV above its LO-off value at tt, since the operating point solved the return loop again for the
held LO common mode. The return amplifier's output vy is now held at its LO-off value too. With
the LO running the drains then sit 3 to 6 mV above their LO-off level at -20 dBm and 4 to 8 mV at
-16 dBm (d1_shift, conversion and p1db), which the loop would take back over a few microseconds:
about 50 uA more in M9 and 8 mV less of M1's margin at ss_cold. Runs at the row levels fail if the
shift passes 10 mV. At -10 dBm it reaches 26 mV at ss_cold, where the compression figure is a
lower bound anyway.

A one-off run of the crest deck held for 1.2 us at ss_cold with the DAC common mode 20 mV high and
-16 dBm (schematic leaves, `signoff sim` of a copy of the p1db deck outside the project) shows what
the held state misses: over that time M1's least Vds - Vdsat went from 25.9 to 18.7 mV and M9's
least current from 0.418 to 0.494 mA, while the sensed drain moved 3.5 mV back to its LO-off level.

The model bench's sweeps with the quad gates held now hold the return amplifier's output at its
operating point too, as the gate sources hold the servo's. Without that hold the loop moved M13/M14
to follow the held gates' d1, and the quad switch fit left 8.4 % of the largest load current at tt
(`signoff sim signoff/mixer.toml model --corner tt`). With it, model_agreement reads 0.18 to 0.48 dB
and model_carrier_agreement 0.33 to 1.18 dB over the three corners.

## Trim DAC that does not see d1

The trim DAC's NMOS units sat under triode steering switches, so a unit followed d1 by 0.43 to
0.55 % per 10 mV, and each bit was one instance. The DAC now sources into d1 from PMOS units
(16u/1u a unit, four times the old area) with PMOS cascodes (8u/0.5u a unit) and PMOS steering
switches (1.5u/0.13u a unit) whose gates go to vss when on. A high bit sources into d1n, so the
differential output keeps the old sign of step per code. The reference diode MPD has a cascode
copy MPDC, diode-connected through RDS (rsil, 4.8 kohm), which sets pc_dac 0.26 to 0.35 V below
pb_dac, so the units and cascodes copy the diode's drain conditions. The mirror ratio is 0.998 to
1.003 at every corner and crossing, so the DAC mirror amplifier (MT1 to MT5, CT, MND) went, and
with it the dac_loop bench and its own row dac_loop_stability. MNI was lowered so that M7/M8 carry
about 1 mA, and the replica's MDR became two PMOS units with their own cascode MCR.

The new own row dac_d1 holds d1 with sources 25 mV either side of the replica's drain: the output
at codes 0 and 31 moves by 0.0004 to 0.0006 step for the 50 mV (0.34 step with the NMOS DAC), at
most 0.01 allowed (`signoff sim signoff/mixer.toml dac_d1 --corner tt,ss_cold,ff_hot`). The
mid-code step's sigma over 60 copies of the DAC at tt was 3.9 % against 12.1 % before (a one-off
deck, not committed). At -16 dBm the units keep 45 to 88 mV and the cascodes 97 to 99 mV of
Vds - Vdsat (p1db, extracted core); the conducting switches are in triode by 76 to 81 mV at
ff_hot, where d1 sits at 0.38 V against a PMOS threshold near 0.3 V, but the cascode above each
switch holds the current.

Failures met on the way:
1. The step came out 4 to 6 % low (range 9.74 mV at ss_cold). The old PMOS copy MPM ran at a lower
   drain voltage than its diode and carried more than a quarter of the reference, and RDAC had been
   lengthened to centre on that. The new mirror is exact, so RDAC and RDACP were shortened by 4 %.
   After the return loop moved d1, they went 0.4 % shorter again, to 40.44 and 12.9 um, to centre
   the step between dac_range at ss_cold (10.07 mV) and dac_step_passives (0.746 mV).
2. With RDS in rppd the units kept 25 mV at ff_hot_low and the cascodes 6 mV at ss_cold_bcs, since
   the units' saturation voltage rises with temperature and rppd's drop does not. RDS is rsil.
3. The carrier did not gain from the change. calibration_to_use_steps read -0.151 to +0.133 over
   the 30 samples with the return loop and the new DAC, against -0.149 to +0.170 before, and d1 in
   use now sits 3 to 5 mV above d1 in calibration, not 15 to 20 mV. carrier_trimmed is met with
   35.91 dBc worst (tt sample 2; 30 samples from 35.91 to 61.12 dBc, 9 under 40 dBc; `signoff sim
   signoff/mixer.toml carrier --corner tt,ss_cold,ff_hot`, schematic leaves with their wire loads),
   against 36.29 dBc before. The draws are dealt again by every added device, so the samples are
   other draws than before. What remains in phase is not the DAC's: its d1 term is under 0.001
   step. The planted fault dac_reference_half was written again for RDACP at 6.45 um.

## Carrier at the crossings of supply and temperature

**The carrier missed 35 dBc hot at the low supply.** The carrier rows ran at tt, ss_cold and ff_hot
only, where the one corner at 1.14 V is cold. The carrier bench now reads each sample's DC null two
ways, by the calibration swing and by the quad's differential input current with the quad at its LO
common mode, and the row carrier_readings judges the worse of the two codes. studies/crossings.toml
holds every crossing of supply and temperature with typical, slow and fast MOS (the passives
following the MOS), and its row carrier_readings_crossings judges the same figure there. On the
circuit before the change, 10 samples each at fast, 85 C, 1.14 V; typical, 85 C, 1.14 V; slow,
85 C, 1.14 V; and fast, -20 C, 1.26 V gave 4 of 40 under 35 dBc, worst 33.11 dBc (fast, 85 C,
1.14 V, sample 10, at the quad current's code; `signoff sim studies/crossings.toml carrier --corner
tt_hot_low,ff_hot_low,ss_hot_low,ff_cold_high`, schematic leaves). In each miss the DC null lay near
half-way between two codes and the code on the far side of the carrier's null was picked.

The cause is the step at the hot corners. dac_range read 0.691 mV at tt but 0.78 mV at typical,
85 C and 0.79 mV at slow, 85 C, 1.14 V, against 0.60 to 0.64 mV at every -20 C crossing, so the
dac_step and dac_range rows also missed at the crossings (`signoff sim studies/crossings.toml
dac_range` at the 13 corners and crossings, extracted core). The pin transconductance falls about
24 % from -20 to 85 C, as rsil rises, while the reference current of vdd/8 across a quarter rsil
and three quarters rppd fell only 9 %. The rest of the trimmed carrier comes from the quad's own
mismatch: the carrier study (meas.carrier_study, in a one-off copy of studies/carrier.toml with
three of the crossings, samples 1, 2 and 10) showed that with the quad's draws off the
calibration-to-use difference falls from up to 0.15 step to 0.02 step and the quadrature part from
about -43 to -65 dBc or less. One-off runs with one switch changed in a nominal circuit (schematic
leaves, tt) put it in the kit's length draw, not the threshold draw: 2 nm on M3 gave 0.08 step in
quadrature and 0.03 to 0.06 step of calibration-to-use difference, while a threshold shift of a few
mV (20 mV on its bulk) gave neither. The quadrature part did not move with the LO level (-3 dBm
+/-3 dB) nor with the switch width at 0.18 um, and fell by a fifth with a quarter less quad
current.

Three attempts:
1. (kept) The DAC reference is 85 % rsil (RDAC, 2.0 kohm) and 15 % rppd (RDACP, 354 ohm), so the
   reference current follows the pin transconductance over temperature. A pure rsil reference held
   the 13 corners and crossings within 0.654 to 0.690 mV but read 0.628 mV (range 9.73 mV) with
   fast MOS and worst-case passives, where dac_range_passives must hold. With the rppd share the
   step reads 0.650 to 0.703 mV at the 13 corners and crossings and 0.657 to 0.728 mV with the
   passives moved (`signoff sim studies/crossings.toml dac_range passives`, extracted core). The
   carrier at the 13 corners and crossings, 10 samples each: 4 of 130 under 35 dBc, worst 33.28 dBc
   (fast, -20 C, 1.26 V, sample 1, at the quad current's code), then 34.50, 34.72 and 34.88 dBc;
   36.09, 36.30 and 38.10 dBc worst at tt, ss_cold and ff_hot (`make carrier-crossings`, schematic
   leaves). Sample 1's offset now sits near half-way at every corner.
2. Quad switches at 110/0.18 um, half their overdrive: one switch's 2 nm length draw then gave
   0.036 step of calibration-to-use difference in place of 0.056, and 0.092 step in quadrature in
   place of 0.084. The four crossings that missed in attempt 1 held, 40 samples from 35.13 dBc
   (one-off configuration with the wider quad, schematic leaves). The lower impedance at d1 cut the
   follower loop's gain, and if_s11 read -9.26 dB at slow, 85 C, 1.14 V against -10.29 dB
   (schematic leaves), so it was not kept. 80/0.26 and 110/0.36 um traded the in-phase part for
   more quadrature (0.107 and 0.141 step for 2 nm).
3. CD1/CD2 twice as large (26 x 36 um): 2 nm on one switch gave 0.077 step in quadrature against
   0.082, and the four crossings still missed 4 of 40, worst 33.35 dBc (same one-off
   configuration). Not kept.

A step of at least 0.645 mV, which the +/-10 mV range needs, leaves half a step at about 37 dBc
where R0 is lowest (fast, cold) and the step's carrier is largest, so a sample whose quad leaves
0.1 to 0.15 step of calibration-to-use difference and 0.2 step in quadrature fails wherever its
DC null falls near half-way. The row stays in signoff/pending with its best figure.

The bench starts each transient from the sample's own LO-off operating point, with the servo's
LO common mode settled and the return loop's output held there. A one-off 300 ns run of tt sample 1
at its trimmed code read 36.54 dBc in the bench's window and 36.65 dBc at 296 ns, while the return
loop moved d1 by under 2 mV (schematic leaves), so the 8 ns runs read the settled carrier within
about 0.1 dB.

**The kept step moved the misses.** The DAC reference change above mended fast, 85 C, 1.14 V sample
10 (33.11 dBc before, 40.20 dBc now), but the misses moved rather than fell: on the circuit as it
stands sample 1 misses at typical, 85 C, 1.26 V (34.50 dBc) and at fast, -20 C, 1.14 and 1.26 V
(34.72 and 33.28 dBc), and sample 7 at typical, 85 C, 1.26 V reads 35.04 dBc (`signoff sim
studies/crossings.toml carrier --corner ff_cold_high,tt_hot_high` and `--corner
ff_hot_low,ff_cold_low`, schematic leaves). A new step puts every sample's DC null elsewhere against
the codes, so other samples land where the switches' term adds to the half step. The three attempts
below were aimed at that term itself.

**Where the switches' term comes from.** On the circuit as it stands, 20 samples at typical, 85 C,
1.26 V and fast, -20 C, 1.26 V (`signoff sim studies/crossings.toml carrier --corner
ff_cold_high,tt_hot_high`, schematic leaves) show that it is not the tails' balance. The quad's DC
difference with the LO running (quad_dc_steps) lies within 0.05 step of the calibration's residual
in every sample, and in the seven samples whose d1 was read from the runs' waveforms, d1's
differential level moves by under 0.1 mV from calibration to use, which through the follower loop
and M1's output conductance is, by estimate, a few hundredths of a step. The term is made in the
switching itself. One-off runs of the nominal circuit at tt with one switch changed (`signoff sim
signoff/mixer.toml carrier --corner tt --samples 0`, M3 edited in a copy, schematic leaves) split
it. Unchanged, the calibration-to-use difference read +0.003 step and the quadrature part -0.006
step. Against that, M3 2 nm longer moved them by -0.037 and -0.084 step, M3 1.1 % wider (the same
change of gate area) by +0.054 and -0.093 step, and both together by +0.017 and -0.177 step. The
quadrature part follows the switch's gate area, which points to the channel charge that the LO pumps
into the outputs, and the in-phase part follows the current factor, which the two changes move in
opposite directions. In the 20 samples the in-phase part has the quadrature part's sign every time
and 0.28 to 1.21 times its size (median 0.47), so a sample whose quadrature part is large also
carries the larger calibration-to-use difference.

Three attempts at it, none kept (doc/attempts/carrier_readings_crossings_4.md to _6.md; the parts in
steps of the circuit as it stands, rms over the 20 samples above, against 0.086 step
calibration-to-use difference and 0.189 step quadrature):
4. The follower's gates biased apart from d1 below 0.2 MHz: 4 pF from each d1 to its gate and
   400 kohm from each gate to both d1 nodes, so that the gates follow d1's common mode at every
   frequency and its difference only above the corner. The DC loop no longer divides the DAC's
   current, so the step grew 1.49 times and the DAC reference was lengthened by as much. With the
   gates' differential level settled in the bench, the parts read 0.093 and 0.196 step: the loop did
   not carry them. The nulls moved against the codes, and the step against the sideband came out 0.3
   to 0.9 dB smaller; over the 13 corners and crossings 1 of 130 samples missed, fast, 85 C, 1.14 V
   sample 10 at 34.88 dBc, which reads 40.20 dBc on the circuit as it stands (the runs above).
5. Smaller switches: 40/0.13, 30/0.13, 30/0.18 and 40/0.18 um turn the term towards the in-phase part
   and leave its size within 10 % (0.187 to 0.196 step rms of both parts against 0.208). 40/0.13 um
   held the named samples but dropped typical, 85 C, 1.26 V sample 8 from 43.02 to 33.89 dBc.
6. 21 % less quad current (RQ 160 to 213 um): both parts fell by about a fifth (0.069 and 0.148
   step), the one lever that moved the term's size, but fast, -20 C, 1.26 V sample 1 still read
   33.64 dBc and sample 4 fell from 35.68 to 34.55 dBc.

Why it stays out of reach: at 1.26 V the step that the +/-10 mV range needs leaves half a step at
-35.9 dBc where R0 is lowest (carrier_step_dbc -29.9 dBc, fast, -20 C, 1.26 V, the runs above,
schematic leaves). A sample whose DC
null falls half-way between two codes then holds 35 dBc only with an in-phase part under about 0.03
step beside 0.17 step in quadrature, while the switches' term is 0.1 to 0.3 step and falls only as
the quad's current. The row stays in signoff/pending with its best figure, and the datasheet says
where carrier_trimmed fails.

**Bench time with the second reading.** The calibration deck's second bisection adds about seven
operating points a sample, and the carrier runs one more transient where the two readings pick
codes that are not neighbours; s11_crossings adds 30 short .ac runs. `.ci/run` on a clean clone of
6eed833 with an empty HOME took 46.5 min on 8 cores and 285 CPU-minutes of user time, with the
machine otherwise idle. By the run folders' times, p1db took 80.5 minutes, skewed_p1db 52.6,
conversion 43.9, skewed_gain 33.2, model 25.7, carrier 23.7, carrier_layout 10.3, quad_current
5.7, s11_crossings 1.4 and the rest under 3 each. The benches that did not change took 1.2 to 1.7
times the times that the earlier notes give: one conversion run at tt alone took 5.7 CPU-minutes on
the same day, against about 3 then (`signoff sim signoff/mixer.toml conversion --corner tt --at
dac_cm_error=0 -j 1`), so
this machine ran slower. The run is over the aims of 40 minutes and 200 CPU-minutes, and a 2-core
machine of this speed would pass the 120-minute limit of a CI run; the p1db sweeps are the largest
share to cut.

## IF match at the crossings of supply and temperature

**S11 missed -10 dB slow and hot at the low supply.** The own row if_s11_crossings runs the s11 deck
at every crossing of supply and temperature with tt, ss and ff MOS (the bench s11_crossings writes
each crossing's header from the corner's), with the DAC common mode centred and 20 mV either side.
It read -9.64 dB at slow MOS, 85 C, 1.14 V with worst-case passives and the DAC 20 mV low (-9.86 dB
centred), every other crossing -10.31 dB or better, and -11.76 dB at typical, 85 C, 1.14 V
(`signoff sim signoff/mixer.toml s11_crossings`, extracted core). The three corners pair slow MOS
with cold and fast with hot, so no corner had rsil high at both its process and its temperature.

The cause is that R0 follows rsil. 1/gm9 follows the constant-gm reference's rsil, RF is rsil, and
the loop gain A barely moves, so R0 = (1/gm9 + RF) / (1 + A) read 65.7 ohm at tt and 87.5 ohm at
slow, 85 C, 1.14 V in the .ac of the schematic leaves, with 1/gm9 45 and 63 ohm in their operating
point, RF 109 and 146 ohm by the kit's rsil model, and so A 1.35 and 1.39. rsil moves 35 % up
there (wcs and 85 C), and R0 centred near 66 ohm at tt leaves no room for that. The follower's current there (1.05 mA against 1.49 mA at
tt) falls with the constant-gm current as much as with its vdd/R share. M11 also sat within 15 mV
of saturation there (0.318 V across it against 0.303 V), so any more follower or level-shift
current would push it into triode.

Three attempts, none kept (doc/attempts/if_s11_crossings_1.md to _3.md):
1. R0 centred near 60 ohm (RF 27 um) with M11 at L = 0.2 um for headroom met the row, -10.62 dB at
   worst, but carrier_trimmed fell to 34.72 dBc at tt sample 1: the IF at the pins falls with R0,
   so one DAC step leaves more carrier against the sideband.
2. RF in rppd, which does not follow rsil's temperature coefficient, broke the level-shift bias at
   slow, 85 C, 1.14 V: the drain control's output ran to its rail and M11 left saturation.
3. Quad switches at 45/0.18 um for more loop gain gained 0.27 dB: -9.93 dB with the DAC 20 mV low.

A fix that holds both rows needs the carrier's margin first, which the switches' own term takes
(above), then R0 centred lower, or a level-shift bias whose base follows an RF in rppd. The row
stays in signoff/pending.

## Wire loads on the schematic leaves

The carrier rows run the core's schematic leaves, which carried no wire loads since the core was
drawn. meas/wire_loads.py reads the extracted core (capacitance only, as `signoff extract
signoff/core.toml core` writes it), adds every capacitor on each net lumped to vss, coupling
counted in full on both sides, shares a resistor joint's capacitance between the bar's two ends,
maps the extracted names back to the schematic's, and writes spice/wire_loads.spice: one
subcircuit for the 14 core ports and one for gm_stage's fsp, fsn, fgip and fgin, each load one of
the kit's cparasitic capacitors. `make wire-loads` writes it again after a redraw, and a test
fails while the committed file does not match the layout. The carrier bench places the loads in a
copy of the netlist that signoff hands it, since the files that LVS compares must stay without
them. At tt d1p and d1n carry 201.5 fF, outp/outn 96.9 and 96.7 fF, lgp/lgn 54.3 and 54.6 fF and
fsp/fsn 228.3 and 224.7 fF. On the circuit before this work the loads moved the worst trimmed
sample by under 0.12 dB at each corner (40.85 to 40.96, 36.83 to 36.86 and 36.29 to 36.37 dBc at
tt, ss_cold and ff_hot).

## Set-up on a fresh machine

`make deps` used to install the Python packages into whatever python3 came first, which a
distribution's own Python refuses (externally managed). The packages now go into build/venv,
made with the first python3 on the PATH, and every make target and every bench's post and
command (`build/venv/bin/python -m meas...` in signoff/*.toml and studies/*.toml) uses it.
PYTHON_EXE stays the kit's Python with the klayout module.

.ci/run was tried once as a new user would meet it: a clean clone of 11ea554, run with `env -i`,
an empty HOME and a PATH of /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin, so
that python3 was the distribution's Python 3.13.5 (externally managed). `make deps` made
build/venv from it and installed the packages, the 290 tests passed, signoff/core.toml gave
SIGNOFF PASS and signoff/mixer.toml SIGNOFF OPEN with only quad_current failing (pending, out of
reach), and .ci/run ended with exit 0 after 36.7 min on 8 cores and 213.7 CPU-minutes of user time.

## Matching redraw of the core

**The groups and the centroid check.** The review of the drawn core found that M1/M2 had M1 at both
row ends and no dummies, that M7/M8 stood 31.2 um apart in two wells, and that RL and RF were
mirrored rather than interleaved. The core was redrawn as the README's Layout section describes,
and layout/rules.py now extracts the devices from the GDS with KLayout (one device a finger,
resistor bar or MIM piece, nets named by their labels) and computes every matched group's centroid
offset: M1/M2, the quad by output, by d1 and by LO, M7/M8, RL, RF and CD. On the old layout it read
31.22 um for M7/M8, 21.84 um for RL and 7.52 um for RF, the review's figures. On the redraw every
group reads 0.000 um, and the second moments of M1/M2, M7/M8, RL and CD are equal. RF1/RF2 cannot
have equal second moments with two bars each: only A B B A is common-centroid, and RF1 is the outer
pair. The RL output stack now has two rows of cuts, 14 Via2 and 14 Via3, 0.19 mA a cut at 2.7 mA.
The planted fault gm_units_swapped exchanges the fifth and sixth M1/M2 units. DRC and LVS both
pass with it, and the centroid row fails at 3.13 um.

**LO feedthrough after the redraw.** The first redraw failed lo_feedthrough at 5.29 fF (limit 0.5)
and raised out_balance to 1.54 fF (`signoff run signoff/core.toml`). With the injection well
between the quad halves, the output and LO tracks grew from about 20 to 45 um. In the channel above
the quad outp lay beside lgn, and below it outn lay beside lgp, and both couplings add to the net
figure.
1. Swapping the LO order below the quad, so that each output lay beside lgn, gave 3.58 fF. The rest
   came from the LO and output Metal4 columns, which stood 0.65 um apart at the quad's outer edge
   and each coupled to its own side only.
2. Moving the LO columns into the gap between the quad and the well gave 0.025 fF, but lgn then
   carried 6 fF more than lgp, since it lay beside both outputs.
3. A vss track between the outputs and the LO tracks in both channels balanced the LO lines, but
   out_balance rose to 1.49 fF. Each output then lay beside vss in one channel and vdd in the
   other, and these differ in width.
4. Swapping the outputs below the quad, so that each output meets vdd once and vss once, gave
   lo_feedthrough 0.013 fF, out_balance 0.156 fF and a d1 imbalance of 0.084 fF.

**d1 capacitors in the drawn core.** CD1/CD2 are drawn in halves, because two whole rectangles
cannot share a centroid. The figures in this note are for 26 x 26 um of cap_cmim, drawn as halves
of 26 x 13 um; the capacitors are now 26 x 18 um (below, under the crossings), drawn as halves of
26 x 9 um by the same script, and the core still passes DRC, LVS and every row of its
configuration. The total area is the schematic's; the perimeter
rises from 104 to 156 um, about 10 fF (1 %) a side by the kit's perimeter term. LVS accepts the two
pieces, since it compares the merged area (26 x 10 um pieces were refused at 26 %, 26 x 13 um
pieces matched, in a direct netgen test with the kit's set-up).
- The first drawing failed M5.b. The capacitors were placed off the 5 nm grid, which left gaps of a
  few nanometres between the generator's bottom plates and the Metal5 fill. The position is now
  snapped.
- With the gap between the capacitor rows over the LO tracks, d1 read 1.09 fF and out_balance
  0.87 fF. Centring the lower row on the output pair brought d1 to 0.24 fF.
- The output imbalance stayed because outp's column ran 3.2 um further under the bottom plate, its
  lower track being lower. Both output columns now span all four output tracks, and out_balance
  reads 0.127 fF.

The quad is now spread out: with the injection's well between its halves, a switch's two units lie
29 to 37 um apart. They are still in exact common centroid, but cancel less than linear gradients,
and the longer output wiring adds about 16 fF a side. Before the switch and capacitor change, the
redraw moved usb_gain at tt from -5.202 to -5.087 dB and function from -4.436 to -4.308 dB, while S11
stayed at -14.88 dB and fb_stability moved from 120.1 to 119.2 deg (`signoff sim
signoff/mixer.toml s11 loop conversion --corner tt`, extracted core); every band rose by 0.11 to
0.13 dB, and the cause was not isolated. With the new switches and CD1/CD2 drawn, the same run read
if_s11 -13.33 dB, usb_gain -4.43 dB, function -3.72 dB, fb_stability 136.1 deg and dc_power
17.10 mW, and carrier_layout 73.77, 72.46 and 75.32 dBc at tt, ss_cold and ff_hot (all with
CD1/CD2 at 26 x 26 um).

**Wire resistance, run once.** The core was extracted with parasitics = "rc" (`make core-rc`: s11
and conversion at tt) and compared with the capacitance-only run of the same layout.
- Before the switch and capacitor change: S11 went from -14.88 to -12.02 dB, usb_gain from -5.09
  to -5.48 dB and dc_power from 17.01 to 15.95 mW.
- With them: S11 went from -13.33 to -10.88 dB, usb_gain from -4.43 to -5.00 dB and dc_power from
  17.10 to 16.12 mW.

- With the capacitors at 26 x 18 um: S11 went from -13.58 to -11.07 dB, usb_gain from -4.42 to
  -4.94 dB and dc_power from 17.10 to 16.11 mW.
- With the return loop and the PMOS trim DAC (the circuit as committed, layout unchanged): S11 went
  from -15.24 to -12.43 dB (-12.23 dB with the DAC common mode 20 mV low), usb_gain from -4.75 to
  -5.39 dB and dc_power from 18.11 to 16.85 mW.

The S11 row holds at tt with 1.1 dB to spare, but the sign-off rows see only the wiring
capacitance, and the corners with wire resistance were not run. Where the resistance acts was not
looked into; the drop in power points to degeneration in a wide device's source path. It is listed
in signoff/pending.

**Floating resistor bodies.** Magic extracts each rsil bar's body as its own floating net of about
10 fF, which signoff ties off with 1e15 ohm. There were 16 such nets before the redraw and 20 now,
so the bars' own substrate capacitance does not load their terminals in the extracted rows.

## Crossings run

`make crossings` (studies/crossings.toml: `signoff sim` of s11, gm_flat, loop, cm_loop, dac_range,
startup, noise, quad_current, conversion and p1db, no mismatch samples) ran once on the circuit as
committed with the DAC mirror held at the d1 level, extracted core with the bias, trim DAC and
coupling on the schematic. It took 24 min on 8 cores at 5 jobs, 95 CPU-minutes. The three
crossings are fast MOS at 85 C and 1.14 V with best-case passives (ff_hot_low), slow MOS at -20 C
and 1.14 V with best-case passives (ss_cold_bcs), and fast MOS at 85 C and 1.26 V with worst-case
passives (ff_hot_wcs).

| Row | Limit | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| if_s11 (dB) | at most -10 | -14.94 | -22.29 | -10.99 |
| usb_gain (dB, worst LO) | at least -8 | -5.86 | -5.70 | -5.16 |
| gm_flatness (dB) | at most 1.5 | 0.018 | 0.011 | 0.017 |
| ip1db (dBm) | at least -16 | -10 or better | -10 or better | -10 or better |
| dc_power (mW) | at most 20 | 16.83 | 18.19 | 15.96 |
| bias_startup (%) | at most 5 | 0.00007 | 0.0007 | 0.0006 |
| fb_stability (deg) | at least 45 | 117.5 (1271 MHz) | 129.0 (1251 MHz) | 118.3 (1050 MHz) |
| cm_stability (deg) | at least 45 | 82.2 | 102.1 | 83.0 |
| nf_dsb (dB, stretch) | at most 12 | 8.20 | 7.37 | 7.90 |
| dac_step (mV, own) | at most 0.75 | 0.716 | 0.673 | 0.738 |
| dac_range (mV, own) | at least 10 | 11.00 | 10.21 | 11.37 |
| quad_current (mA, own) | at least 0.5 | 0.228 | 0.200 | 0.121 |
| usb_gain_dac_cm (dB, own) | at least -8 | -6.81 | -6.35 | -6.07 |
| ip1db_dac_cm (dBm, own) | at least -16 | -10.36 | -10 or better | -10.74 |

Every row holds but quad_current, which misses here as at the three corners (its note above). The
thinnest margin is if_s11 at ff_hot_wcs, 1.0 dB, at 510 MHz: fast MOS, hot, with the rsil feedback
resistor at its high end. With the DAC common mode 20 mV high the gain falls with the d1 level
(0.23 to 0.25 V), and ip1db_dac_cm shows the first 1 dB loss inside the sweep at both fast
crossings, still 5 dB inside the limit. The quad's 2 f_LO current was 0.94, 1.14 and 0.92 mA peak
on DC currents of 1.95, 2.20 and 1.71 mA.

**The crossings after the switch and d1 capacitor change.** s11, loop, gm_flat, cm_loop and
dac_range were run again at the three crossings with CD1/CD2 at 26 x 26 um (`signoff sim
studies/crossings.toml s11 loop gm_flat cm_loop dac_range --corner
ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0`, extracted core). if_s11 then missed at ff_hot_wcs:
-9.97 dB at 510 MHz against the -10 dB of the row, where it read -10.99 dB before the capacitors.
The capacitors on d1 lower the impedance there at the top of the baseband, so the follower loop's
gain falls and R0 and L0 rise, and this crossing has the highest RF (rsil at its high end).
gm_flatness read at worst 0.185 dB, fb_stability 126.9 deg, cm_stability 79.9 deg, dac_step
0.737 mV and dac_range 10.09 mV.

The mend is a smaller capacitor. CD1/CD2 went to 26 x 18 um (about 0.7 pF). The carrier on the
schematic leaves read 30 samples from 36.29 to 66.36 dBc, worst ff_hot sample 9 (`signoff sim
signoff/mixer.toml carrier --corner tt,ss_cold,ff_hot`), against 36.43 dBc with 26 x 26 um, and
if_s11 read -10.19 dB at ff_hot_wcs, -13.89 dB at ff_hot_low and -18.97 dB at ss_cold_bcs, and
-13.58, -12.57 and -14.79 dB at tt, ss_cold and ff_hot (extracted core). The margin at the
crossing is 0.2 dB, so the case is now an own row, if_s11_passives: the passives command runs the
s11 deck beside dac_range with the corner's passives moved to the other side of their spread, which
at ff_hot is this crossing. The other crossing benches (startup, noise, quad_current, conversion,
p1db) were not run again on the changed quad.

An earlier run of the same target, on the circuit before the DAC mirror change, gave the figures of
the DAC step note above for dac_range, and its conversion and p1db runs failed to measure: the
benches probed the follower source by its schematic name (xgm.fsp), which the extracted
netlist spells as one flat name (xgm_fsp). The benches now save both names and meas/post.py takes the one present; the run above is
the first with those two benches measured at the crossings.

**The crossings after the return loop and the PMOS trim DAC.** `make crossings` ran once on the
circuit with the return loop, the follower share, the drain target dv and the PMOS trim DAC (the
benches s11, gm_flat, loop, cm_loop, return_loop, dac_range, dac_d1, startup, noise, quad_current,
conversion and p1db, no mismatch samples, extracted core with the other blocks on the schematic).
Rows with `at` ran with the DAC common mode 20 mV either side; the table gives the worse setting.
The quad_current row misses as at the corners.

| Row | Limit | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| if_s11 (dB) | at most -10 | -15.66 | -22.83 | -11.23 |
| if_s11_dac_cm (dB, own) | at most -10 | -15.24 | -22.49 | -10.97 |
| usb_gain (dB, worst LO) | at least -8 | -5.64 | -5.22 | -4.87 |
| usb_gain_dac_cm (dB, own) | at least -8 | -5.71 | -5.25 | -4.94 |
| gm_flatness (dB) | at most 1.5 | 0.064 | 0.039 | 0.112 |
| ip1db (dBm) | at least -16 | -10 or better | -10 or better | -10 or better |
| dc_power (mW) | at most 20 | 18.53 | 18.92 | 17.17 |
| bias_startup (%) | at most 5 | 0.0015 | 0.0010 | 0.0021 |
| fb_stability (deg) | at least 45 | 134.0 | 155.0 | 127.1 |
| cm_stability (deg) | at least 45 | 66.5 | 65.5 | 64.4 |
| return_loop_stability (deg, own) | at least 45 | 76.8 | 78.7 | 74.4 |
| nf_dsb (dB, stretch) | at most 12 | 8.45 | 7.19 | 8.09 |
| dac_step (mV, own) | at most 0.75 | 0.741 | 0.673 | 0.746 |
| dac_range (mV, own) | at least 10 | 11.49 | 10.42 | 11.56 |
| dac_d1 (steps, own) | at most 0.01 | 0.0007 | 0.0011 | 0.0003 |
| follower_current_dac_cm (mA, own) | at least 0.3 | 1.00 | 0.63 | 0.91 |
| m1_headroom_dac_cm (mV, own) | at least 0 | 70.1 | 32.0 | 73.1 |
| gain_change_16dbm_dac_cm (dB, stretch) | -0.5 to 0.5 | -0.088 | -0.035 | -0.105 |
| quad_current (mA, own) | at least 0.5 | 0.219 | 0.200 | 0.129 |

The drains sat 5 to 7 mV above their LO-off level at -16 dBm and 12 to 21 mV at -10 dBm with the
return loop held (d1_shift). The thinnest binding margins are if_s11 at ff_hot_wcs with the DAC
20 mV low (1.0 dB) and dac_step at ff_hot_wcs (0.004 mV).

## Benches

**The servo was judged before it settled.** Each transient starts from an LO-off operating point.
A running LO lifts the quad's common source by about 90 mV and the servo, with a time constant
near 70 ns, lowers the LO common mode to match. An 8 ns run sees almost none of that. The benches
now find the LO common mode with the LO running by secant steps on 5 ns runs and start the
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

**The long compression sweep stops at -2 dBm.** On the circuit with the return loop, `make
compression` failed at its 0 dBm level: the IF common mode sat 3.94 mV from its LO-off value, so
the servo had not settled in the window and the post refused the level (transistor sweep at tt,
extracted core). The transistors' 1 dB point lies near -5.8 dBm, so the sweep now ends at -2 dBm.

**Bench time with the return loop and the PMOS trim DAC.** In that clean-clone run the benches
took, by their run folders, 67.3 CPU-minutes for p1db (nine sweeps, now with the device probes at
-16 dBm), 43.9 for skewed_p1db, 29.6 for conversion, 20.0 for skewed_gain, 19.4 for carrier, 16.8
for model, 6.7 for carrier_layout, 3.6 for quad_current, 1.4 for passives, 1.3 for return_loop
(33 operating points and loop gains, 30 of them mismatch samples) and under 1 each for the rest.
That is over the aim of 200 CPU-minutes, so the p1db deck dropped its -22 and -20 dBm levels: it
steps from the -30 dBm reference to -18 dBm and then by 2 dB to -10 dBm. The points next to the
-16 dBm limit are those of before, and the compression test still reads a true 1 dB point from
-17.5 to -15 dBm within 0.2 dB on the new grid; a point below -18 dBm is read coarsely but still
fails the row. At tt the five sweeps of p1db and skewed_p1db took 26.1 CPU-minutes against about
37 before, and every row figure read the same to the printed digits (`signoff sim
signoff/mixer.toml p1db skewed_p1db --corner tt`).

## Review of the carrier, layout and bench-time changes

A read of the whole change since the first issue's last commit found these, mended in one commit:
- **M14 lost its size reason.** Removing the estimated wire loads from gm_stage also took the
  "matches M13" note beside M14, one line below them. It is back; the netlist is unchanged.
- **A design-review row named figures no bench prints any more.** Row 1 said conversion and p1db
  print the M1 and quad currents. Those probes went when the core was drawn (its devices are
  renumbered a finger each), and quad_current now prints them summed over the fingers. The row
  says so.
- **Copies in the command benches.** carrier, quad_current and the carrier study each averaged
  over the FFT window and checked the IF common-mode shift with code of their own, carrier read
  the supply and the netlist from the environment directly, and five modules ended in the same
  five-line error handler. They now use meas.post's window_mean, check_settled, tones_at,
  supply_volts and header_and_netlist, and one handler, meas.errors.command. The window mean
  brings its own check (at least 100 points in the window), which the copies lacked. The
  quad_current bench's shift figure is now named if_cm_shift_16dbm_mv, as check_settled names it.
  Two tests that each held the same corner header now read it from tests/cases.

## Verilog-A model

The model (model/mixer.va) is built from the circuit's own parts, each fitted by model/fit.py from
a block run that the model bench makes at the same corner on the extracted core:
- the IF port: the gate capacitance cin at each pin and the feedback resistor rf to a follower that
  copies half the tails' difference with gain afb and lag tfb. rf and cin come from an .ac of the
  port with the tails held at AC ground, afb and tfb from the same .ac with the tails free. The
  loop then gives the port its R0 and L0, which the bench also fits and prints;
- the transconductor: the tails' difference against the IF pins' difference, imax tanh(gm v /
  imax + b3 v^3), from a DC sweep with the quad gates held fully steered, and the tails' common
  rise k2 v^2;
- the quad: four switches with one law, beta q^2 / (1 + theta q) with q a softplus of the gate
  voltage less (1 + eta) times the source's and vt, fitted to the load currents of three DC
  sweeps (IF, gate difference and gate common mode), and the tail capacitance ctail from an .ac
  of the tails;
- the LO network (clo, cgate, rbias) and the output network (rl, cout, cc, crf) from .ac runs;
- the trim line ioff + (code - 16) istep from the calibration sweep over the 32 codes, and the
  LO feedthrough gft, cft that the DC null cannot see, from the carrier left at the null code in
  the transistor run.

It leaves out noise, the LO and IF common-mode servos (the LO common mode is held at its LO-off
value), the trim DAC's step errors and the calibration pins. Its parameters hold at one corner.

**Attempt 1: switch law without body effect.** The quad fit left 32.6 % of the largest load
current at tt. The sweeps move d1 from 0.1 to 1.1 V, so the threshold moves with the source
(body effect), and the points where a load drops far put its switch in triode. The law gained
eta, and the fit takes only points where both loads drop less than 0.45 V (supply-relative, since
a fixed 0.75 V floor failed at ff_hot's 1.26 V supply with 5.7 % left).

**Attempt 2: the port as R0 in series with L0.** With R0 and L0 fitted from the .ac, the model
read 0.89 and 1.14 dB above the transistors at tt and ss_cold. Probing both runs at tt showed
where: the LO at the gates agreed within 0.07 dB, but the IF pins' difference was 52.2 mV in the
model and 50.1 mV in the transistors. With the LO running the tails see the switching quad, and
the follower loop that makes R0 lowers the port's impedance. A fixed R0 cannot follow that.

**Attempt 3 (kept): the follower loop in the model.** The port is cin and rf to a follower that
copies the model's own tails, so the loop sees the switched quad as the transistors do. The model
bench gave 0.39, 0.52 and 0.13 dB of gain difference at tt, ss_cold and ff_hot, and model S11 of
-14.04, -14.01 and -13.96 dB (`signoff sim signoff/mixer.toml model`, extracted core). Two
differences remain that partly cancel, so the agreement is not yet explained part by part. The
static transconductance at tt is 32.5 mS, while the quad's differential current per volt at the
pins reads 28.0 mS in the transistors at -16 dBm with the LO running (quad_current's run). And
the model's tails sit at 0.40 V with the LO running against 0.32 V in the transistors, since the
model has no servo to pull its LO common mode down.

**A planted fault for the model.** Loads at half their length (42.5 um in both views) was tried
first: at tt the model's gain fell only to -6.10 dB (one-off `signoff sim` on a patched copy), we
think because at 7 GHz the quad output is loaded more by cout and the coupling into the balun than
by RL, so the model's gain row would not see it. The fault kept, dac_reference_half, draws
the trim DAC's RDACP at half its length: the step rises by 55 % (istep 21.6 to 33.4 uA at tt), the
code that the DC null picks leaves half a larger step, and the model's carrier falls to 33.7 dBc at
tt (one-off `signoff sim` on a patched copy) and 32.98 dBc at ff_hot in the whole run. That
carrier row copied the transistors (below), so the fault's gate is now dac_step, which sees it
through the transistors. The fault also raises the step that the model fits, as above.

**Compression of the model against the transistors.** `make compression` carried the IF power on
until the 1 dB point: -9.98 dBm on the model fitted at tt, -4.44 dBm on the transistors with the
extracted core (doc/compression.txt). The model is 5.5 dB pessimistic. The likely cause, not yet
shown by a run of its own, is the transfer sweep with the gates steered: one load carries a whole
tail there, and a 6 mA tail difference drops the load to 0.4 V and pushes the on switch and M1
into triode, while with the LO running the current is split between both loads. A transfer
sweep with the gates at the LO common mode, its tails read through the switch law, moved the
model's 1 dB point to about -8.5 dBm but raised the gain difference at tt to 1.01 dB (one-off block runs and fit at the
three corners, 0.69 and 0.73 dB at ss_cold and ff_hot), so it was not kept. The model's compression stays a lower bound of the
transistors', as the datasheet says.

**The model's carrier on its own.** The feedthrough gft, cft had been solved so that the model's
carrier equalled the transistors' at the null code, so model_carrier copied the transistors. It is
now fitted from two more transistor runs at codes 8 and 24, 6 ns each and read from 2 to 6 ns. The
model runs at the same codes without feedthrough, its trim line placed at each code's calibrated
difference. The first run of this fit at tt gave the model a carrier of 44.81 dBc against 37.59 dBc
on the transistors. The transistors' carrier changed 1.355 times faster from code 8 to code 24 than
the model's. We think the follower loop is counted twice: the calibration reads the tails'
difference with the loop closed, and the model closes its own loop on that current again. The
10 MHz IF gain, which goes through the same loop from the pins, agreed within 0.29 dB. The fit now
scales ioff and istep by the real factor that best matches the carrier's change per code (1.355,
1.373 and 1.357 at tt, ss_cold and ff_hot). What is left, averaged over both codes, is the
feedthrough: 0.025, 0.028 and 0.036 DAC steps. The model's carrier at its own null code then read
37.95, 37.87 and 36.98 dBc against 37.59, 37.22 and 36.93 dBc on the transistors, a difference of
0.37, 0.65 and 0.06 dB (own row model_carrier_agreement, at most 3 dB; `signoff sim
signoff/mixer.toml model`, extracted core, on the circuit before the switch and d1 capacitor
change). Without mismatch ioff is exactly half a step, the DAC's own half step, so this comparison
checks the trim line and the null code but cannot see a feedthrough of a few tenths of a step.

**gm from the slope, imax and b3 with the LO running.** gm is now the linear term of a cubic
through the steered transfer within 50 mV of zero: 31.62, 29.84 and 32.90 mS. imax and b3 come
from the quad's difference current with the LO running, less the tail capacitance's current, in
the code 8 and 24 runs (-20 dBm) and in a -6 dBm run that settles the servo again. Harmonics 1, 3
and 5 of the -6 dBm run and the fundamentals at -20 dBm are fitted through the model's law. The
slope in that fit is the LO-running one (28.10, 26.35 and 29.26 mS), so imax and b3 carry only the
shape. The -6 dBm run showed each quad half cut off for about 40 % of the IF cycle at tt, with d1
rising to 0.77 V. The model's tail sinks could go below zero, which no transistor does, so each
sink is now floored at zero (ifloor, 20 uA of rounding). The fit gave imax of 9.64, 10.53 and 9.01
mA and b3 of 13.9, 32.2 and 4.2. imax and b3 trade against each other along a shallow valley: at
tt, 12 mA with b3 of 5 fits almost as well. model_agreement read 0.29, 0.42 and 0.16 dB (it was
0.39, 0.52 and 0.13), on the same circuit as above.

**Checks the fit does not use.** The bench also prints the gain difference at 6.0 and 8.5 GHz
output, at IF 10 MHz and at -16 dBm (the same runs as above):

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| 6.0 GHz output | 0.26 dB | 0.38 dB | 0.15 dB |
| 8.5 GHz output | 0.31 dB | 0.45 dB | 0.17 dB |
| IF 10 MHz | 0.29 dB | 0.41 dB | 0.16 dB |
| -16 dBm | 0.29 dB | 0.49 dB | 0.12 dB |

The model is always the higher. The 10 MHz point is a DC difference at the pins that equals the
sine's peak, read as the line it adds at the LO, because a window of one 10 MHz period would be
100 ns long. Against a true 10 MHz run of 104 ns at tt (one-off), the DC stand-in read -4.819 dB
against -4.798 dB on the transistors, and -4.531 dB against -4.517 dB on the model.

**Compression still early, now from the port.** At -6 dBm the model loses 1.48 dB at tt against
0.24 dB on the transistors. A model compression sweep at tt (one-off) put its 1 dB point at -7.39
dBm, where the earlier fit gave -9.98 dBm and the transistors -4.44 dBm. Even a linear
transconductor (imax 1 A, b3 0) left the model at -0.76 dB at -8 dBm, so the transconductor law is
no longer the cause. The transistors' IF pins rise by 0.7 dB above linear at -8 dBm (216 mV against
199 mV), while the model's fall by 0.4 dB (190 mV). A one-off tt run that probed the follower source
showed why. Its swing against d1's falls from 0.44 at -20 dBm to 0.22, 0.12 and 0.04 at -8, -6 and
-4 dBm, and it is held between 0.71 and 0.87 V. The follower clips, the loop weakens and R0 rises.
The model's follower is linear. A limit on it, fitted from the same -6 dBm run, is the next lever.
`make compression` run again after the switch and d1 capacitor change gave -7.97 dBm on the model
and -5.41 dBm on the transistors at tt (doc/compression.txt).
Two-tone on the model at tt (one-off, not committed) gave IM3 of -48.3 dBc and OIP3 of -0.3 dBm at
-20 dBm a tone, with a slope of 3.18 dB per dB. It was -39.0 dBc and -4.9 dBm before. The review's
row on the model's L0 (0.58 nH against the circuit's 1.22 nH) is not repaired yet.

**Bench time.** The seven extra transistor runs took the model bench from 71 to 75 s a corner to
269 to 276 s, about 1.2 to 4.5 CPU-minutes a corner.

**dac_reference_half aimed at a short bench.** The fault was caught only through the model's
copied carrier. It now fails dac_step. With RDACP at half its length the pin-referred step reads
1.108, 1.120 and 1.129 mV at tt, ss_cold and ff_hot, against 0.687, 0.673 and 0.719 mV clean
(one-off `signoff sim ... dac_range` on a patched copy and on the clean tree).

## Review of the model, runs and datasheet changes

A read of the change since the carrier and layout work found these, mended in one commit:
- **Two copies with small changes.** The gain sweep's post and the transistor compression sweep
  each repeated the conversion and p1db posts' reading of a transient (window means, IF
  common-mode check, output tones). One function in meas.post, settled_tones, now serves all four;
  the posts print the same figures as before on the whole run's records. The compression sweep's
  deck was a copy of benches/p1db.sp with other levels and two settling steps at every level. The
  Makefile now writes it from p1db.sp, as it writes the gain sweep's from conversion.sp, and
  `make compression` was run again with it.
- **A datasheet claim that no run made.** The datasheet said the model's short L0 moved S11 by
  under 0.5 dB. The model bench and if_s11 of the whole run differ by 0.84, 0.01 and 1.95 dB at tt,
  ss_cold and ff_hot, the model being the worse. The datasheet now gives both sets of figures.
- **A figure that could drop out unseen.** doc/plots.py skipped a 'name = value' line whose value
  was not a number, so a garbled gain would leave a point off the compression plot. It now stops
  with the line.
- **A cause stated as shown.** The notes gave the model's early compression a cause that no run
  had isolated. They now say that it is the likely cause.

## Review of the carrier, matching and model changes

A read of the change since 3e32026 (the diffs of xschem/quad.sch, signoff/mixer.toml,
signoff/core.toml, signoff/pending, studies/core_rc.toml, the Makefile, the fault patches,
meas/post.py, meas/probes.py, model/mixer.va and the source-level and window lines of
meas/model.py; meas/carrier.py, meas/passives.py, meas/compression.py and doc/plots.py were
written or read earlier in the same work) found these:
- **A stale caption.** The datasheet's layout picture still gave the core as 80.8 x 139.9 um; the
  redrawn core is 82.3 x 143.7 um. Mended.
- **A fault header with another run's figures.** dac_reference_half said the step reads 1.11 to
  1.13 mV; the clean-clone runs read 1.10 to 1.12 mV. It now says 1.10 to 1.13 mV.
- **Not mended then: the leaves carry no wire loads.** The carrier rows run the core's schematic
  leaves, which lost their estimated wire loads when the core was drawn (mended since, in Wire
  loads on the schematic leaves). The extracted d1 wiring
  is about 170 fF a side and matched, beside 0.7 pF of CD1/CD2, and carrier_layout holds the
  drawing's own share, but the specification asks for schematics with estimated wire loads.
- **Not mended: no fault gates a model row.** dac_reference_half now fails dac_step through the
  transistors. It still moves the model's fitted step, but no row of the model is its gate, and
  the model's carrier under the fault was not run again on the changed quad.
Nothing else was found in what was read: every new device has its reason beside it, no ideal
element or m= entered the IP, the benches take their source levels from benches/ports.inc, and no
GDS, raw or extraction file is committed.

## Kit checks

rsil and rppd make thermal noise in .noise: a 695 ohm rsil and a 2.7 kohm rppd gave 3.39 and
6.61 nV/rtHz, their 4kTR values. rsil keeps its temperature coefficient: the same resistor reads
695 ohm at 27 C and 821 ohm at 85 C, +3100 ppm/K. Both were one-off decks outside the project.

## Review of the switches' carrier term record

A read of the change since e15caa9 (the diffs of doc/attempts/carrier_readings_crossings_4.md to
_6.md, doc/design-notes.md, doc/design_review.rst, signoff/pending and studies/crossings.toml; no
circuit, bench, layout or test file changed) found these, all in the record, none in the design:
- **A claim no run made.** The notes and design review row 60 said the kept DAC reference moved the
  misses "to samples that held"; no figure recorded in the project gives those samples on the
  circuit before that change, so the text now names only what the runs read: fast, 85 C, 1.14 V sample 10 mended
  (33.11 to 40.20 dBc) and the samples that miss now.
- **Figures without their view.** The half step's -29.9 dBc and the quad's current at -16 dBm in
  attempt 6 did not say schematic or extracted; they now do. Attempt 4 said the rescale brought the
  step back without its figure; it now gives 5.82 against 5.63 mV, and attempt 6 gives the quad's
  1.5 mA as the design ratio beside the 21 % that the loads' drop measured.
Nothing else was found in what was read: no device, ideal element or m= entered the IP (attempt 4's
ideal parts lived only in a one-off netlist), no source level or bench changed, the pending row has
its failing figure under it (make carrier-crossings), and no GDS, raw or extraction file is committed.
