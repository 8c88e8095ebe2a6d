# Wideband up-conversion mixer for MB-OFDM UWB: datasheet

The mixer is hard IP for the transmit path of an MB-OFDM UWB radio in IHP SG13G2. It takes the
10 to 510 MHz differential baseband straight from the transmitter's DAC, DC-coupled and with no
matching network, and moves it to 6 to 8.5 GHz in a double-balanced Gilbert quad. The output
drives an off-chip balun into 100 ohm, the LO comes from a 100 ohm differential source at -3 dBm
available, and a 5-bit trim DAC nulls the carrier. The mixer runs from 1.2 V on the kit's sg13_lv
devices.

```mermaid
flowchart LR
    IF["ifp, ifn<br/>from the DAC"] --> GM["Feedback transconductor<br/>M1/M2, followers M9/M10, RF"]
    GM -- "d1p, d1n" --> QUAD["Switching quad M3-M6<br/>rsil loads RL"]
    INJ["PMOS current injection<br/>M7/M8"] -- "d1p, d1n" --> QUAD
    DAC["5-bit trim DAC"] -- "d1p, d1n" --> QUAD
    CODE["t4..t0"] --> DAC
    QUAD -- "outp, outn" --> RFC["Coupling capacitors<br/>(RF)"]
    RFC --> RF["rfp, rfn<br/>to the balun"]
    LO["lop, lon"] --> LOC["Coupling capacitors<br/>and LO gate bias"]
    LOC -- "lgp, lgn" --> QUAD
    BIAS["Constant-gm bias with start-up<br/>1:8 replica, LO/IF common-mode servo,<br/>return loop"]
    BIAS -- "pb_fb, nb_ls" --> GM
    QUAD -- "d1p, d1n sensed" --> BIAS
    BIAS -- "pb_inj" --> INJ
    BIAS -- "pb_dac, pc_dac" --> DAC
    BIAS -- "vlo_p, vlo_n" --> LOC
    BIAS --> VCM["vcm_if<br/>to the DAC"]
```

The IF port is matched by feedback, not by a resistor. Each transconductor device (M1, M2) has a
PMOS source follower that feeds its drain back to the IF pin through RF, so the pin looks like
R0 = (1/gm9 + RF) / (1 + A) in series with a small inductance, where A is the loop gain from the pin
to the follower source. The PMOS injection adds about 1 mA a side at the M1 drains and the trim DAC
about 0.24 mA more, so the transconductor runs at more current than the quad and its loads carry. The
bias cell holds the reference, its start-up, the mirrors and a 1:8 replica of the input stage that
sets vcm_if for the DAC. Its common-mode servo keeps the IF pins at that level with the LO running
by moving the quad's LO common mode, and its return loop keeps the M1 drains at the replica's
drain by the current of M13/M14, which therefore carry any DC current that the DAC pushes into the
pins. The replica's drain sits at M1's own saturation voltage plus about 0.14 V, from a copy of M1
far below threshold. The trim DAC steers a binary-weighted current of cascoded PMOS units into d1p
or d1n to cancel the offset that lets the LO leak to the output.

## Pins

Pins are listed in the order of the subcircuit `mixer` (spice/mixer.spice).

| Pin | Direction | Function |
|---|---|---|
| ifp, ifn | in | IF, 100 ohm differential, DC-coupled from the DAC |
| vcm_if | out | IF common mode for the DAC's output stage, which must hold its common mode within +/-20 mV of it |
| lop, lon | in | LO, -3 dBm available from 100 ohm differential, AC-coupled on chip |
| rfp, rfn | out | RF to the balun, AC-coupled on chip |
| t4..t0 | in | trim code, offset binary, 16 is the middle code. A code holds only at the temperature and supply at which it was found, so it is found again when either moves. |
| cal_en, cal_dir | in | calibration: cal_en high pulls vlo_p (cal_dir low) or vlo_n (cal_dir high) 0.4 V down so the quad steers one way, low in normal use |
| vdd | supply | 1.2 V +/-5 % |
| vss | supply | ground |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.2 V +/-5 % (1.14 to 1.26 V) |
| Temperature | -20 to 85 C |
| IF | 10 to 510 MHz, -20 dBm available for the gain rows |
| Output | 6 to 8.5 GHz, into 100 ohm through the balun below |
| LO | -3 dBm available from 100 ohm differential |
| DAC common mode | vcm_if +/-20 mV |

The rows are judged at the three corners of signoff/mixer.limits.toml, apart from dc_power and
function_tt, which the specification sets at tt alone. The resistor, capacitor and HBT sections
follow the transistors, so the slow corner has high rsil and MIM values and the fast corner low
ones.

| Corner | MOS | Supply | Temperature | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | typical | typical |
| ss_cold | ss | 1.14 V | -20 C | wcs | wcs | wcs |
| ff_hot | ff | 1.26 V | 85 C | bcs | bcs | bcs |

## Results

The table is written by `make plots` (doc/plots.py) from the last whole run, the same table as in
README.md and doc/results.md, and the line above it names the run's date and commit. Each corner's column holds the worst figure at that corner, with the
mismatch sample or the DAC common-mode setting where it fell. The Netlist column says what was
simulated.

| Netlist | Simulated |
|---|---|
| extracted | the core (gm_stage, injection and quad) as extracted from its layout, wiring capacitance included, with bias, trim_dac and ac_coupling from their schematic netlists |
| schematic | every block from its schematic netlist, one mismatch draw a device as the kit intends; the carrier rows |
| model | the fitted Verilog-A model, with the parameters that the model bench fitted at that corner |
| model and extracted | the model against the extracted core |

A 1 dB compression point of "-10 or better" means the gain had not fallen by 1 dB at -10 dBm, the
top of the p1db sweep. Rows marked pending are listed in signoff/pending with their reasons, and a
row that reads "not in this run" was added to the configuration after the run.

Written by doc/plots.py from the whole run `signoff run signoff/mixer.toml` of 2026-12-26 on commit 6eed833 (build/signoff/mixer of another checkout), verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| if_s11 | at most -10 dB | -15.22 | -14.62 | -16.58 | extracted | met |
| usb_gain | at least -8 dB | -4.76 | -4.592 | -5.299 | extracted | met |
| gm_flatness | at most 1.5 dB | 0.05432 | 0.07798 | 0.0383 | extracted | met |
| carrier_trimmed | at least 35 dBc | 36.09 (sample 2) | 37.42 (sample 10) | 38.1 (sample 6) | schematic | met |
| ip1db | at least -16 dBm | -10 or better | -10 or better | -10 or better | extracted | met |
| dc_power | at most 20 mW | 18.09 | not judged | not judged | extracted | met |
| bias_startup | at most 5 % | 0.001595 | 0.05797 | 0.001008 | extracted | met |
| function_tt | at least -8 dB | -4.043 | not judged | not judged | extracted | met |
| function | at least -8 dB | -4.043 | -3.869 | -4.594 | extracted | met |
| fb_stability | at least 45 deg | 130.3 | 139.1 | 128.9 | extracted | met |
| cm_stability | at least 45 deg | 63.5 | 64.55 | 64.32 | extracted | met |
| model_agreement | at most 1 dB | 0.3589 | 0.4856 | 0.18 | model and extracted | met |
| return_loop_stability (own) | at least 45 deg | 75.79 | 76.78 | 76.48 | extracted | met |
| return_loop_offset (own) | -10 to 10 mV | -6.974 (sample 6) | -5.904 (sample 6) | -8.398 (sample 6) | schematic | met |
| dac_step (own) | at most 0.75 mV | 0.6737 | 0.6737 | 0.6762 | extracted | met |
| dac_range (own) | at least 10 mV | 10.44 | 10.44 | 10.48 | extracted | met |
| dac_step_passives (own) | at most 0.75 mV | 0.6913 | 0.7281 | 0.6572 | extracted | met |
| dac_range_passives (own) | at least 10 mV | 10.26 | 11.28 | 10.18 | extracted | met |
| dac_d1 (own) | at most 0.01 steps | 0.0003888 | 0.0007188 | 0.0003939 | extracted | met |
| if_s11_passives (own) | at most -10 dB | -12.75 | -22.9 | -11.2 | extracted | met |
| carrier_readings (own) | at least 35 dBc | 36.09 (sample 2) | 36.3 (sample 4) | 38.1 (sample 6) | schematic | met |
| if_s11_crossings (own) | at most -10 dB | -9.635 | not judged | not judged | extracted | missed, pending |
| carrier_layout (own) | at least 45 dBc | 64.6 | 65.06 | 66.07 | extracted | met |
| quad_current (own) | at least 0.5 mA | 0.1631 | 0.06479 | 0.3186 | extracted | missed, pending |
| usb_gain_dac_cm (own) | at least -8 dB | -4.796 (dac_cm_error=0.02) | -4.617 (dac_cm_error=0.02) | -5.369 (dac_cm_error=0.02) | extracted | met |
| ip1db_dac_cm (own) | at least -16 dBm | -10 or better | -10 or better | -10 or better | extracted | met |
| follower_current_dac_cm (own) | at least 0.3 mA | 0.794 (dac_cm_error=-0.02) | 0.4176 (dac_cm_error=-0.02) | 1.275 (dac_cm_error=-0.02) | extracted | met |
| m1_headroom_dac_cm (own) | at least 0 mV | 56.63 (dac_cm_error=0.02) | 29.22 (dac_cm_error=0.02) | 77.44 (dac_cm_error=0.02) | extracted | met |
| if_s11_dac_cm (own) | at most -10 dB | -15.01 (dac_cm_error=-0.02) | -14.43 (dac_cm_error=-0.02) | -16.15 (dac_cm_error=-0.02) | extracted | met |
| usb_gain_skewed (own) | at least -8 dB | -4.778 | -4.602 | -5.496 | extracted | met |
| ip1db_skewed (own) | at least -16 dBm | -10 or better | -10 or better | -10 or better | extracted | met |
| model_gain (own) | at least -8 dB | -3.693 | -3.405 | -4.418 | model | met |
| model_s11 (own) | at most -10 dB | -14.43 | -14.26 | -15.12 | model | met |
| model_carrier (own) | at least 35 dBc | 37.39 | 38.12 | 36.88 | model | met |
| model_carrier_agreement (own) | at most 3 dB | 0.5705 | 0.4825 | 0.3404 | model | met |
| carrier_untrimmed (stretch) | none | 14.75 (sample 9) | 14.37 (sample 9) | 15.96 (sample 9) | schematic | measured (stretch) |
| carrier_trimmed_40 (stretch) | at least 40 dBc | 36.09 (sample 2) | 37.42 (sample 10) | 38.1 (sample 6) | schematic | missed (stretch), 9 of 30 samples outside |
| nf_dsb (stretch) | at most 12 dB | 7.485 | 6.828 | 8.218 | extracted | met (stretch) |
| gain_change_16dbm (own) (stretch) | -0.5 to 0.5 dB | -0.07126 | -0.0489 | -0.09032 | extracted | met (stretch) |
| gain_change_16dbm_dac_cm (own) (stretch) | -0.5 to 0.5 dB | -0.07222 (dac_cm_error=0.02) | -0.05173 (dac_cm_error=0.02) | -0.0903 (dac_cm_error=0.02) | extracted | met (stretch) |

### Beyond the three corners

The specification's ranges also allow slow MOS hot and fast MOS cold at either supply. Two binding
rows fail there, and both stand in signoff/pending after three recorded attempts.

- IF S11 (if_s11) reads -9.86 dB at slow MOS, 85 C and 1.14 V with worst-case passives, and -9.64 dB
  with the DAC common mode 20 mV low, at 510 MHz. Every other crossing of supply and temperature
  reads -10.31 dB or better (own row if_s11_crossings, s11_crossings bench, extracted core). R0
  follows rsil, which is highest there.
- The carrier after trim (carrier_trimmed) misses 35 dBc in 2 of 130 samples over the three corners
  and the ten crossings of supply and temperature when the code comes from the calibration swing:
  34.50 dBc at typical MOS, 85 C, 1.26 V and 34.72 dBc at fast MOS, -20 C, 1.14 V (sample 1 in both).
  When the code comes from the quad's differential current instead, 4 samples miss, worst 33.28 dBc
  at fast MOS, -20 C, 1.26 V (row carrier_readings_crossings, `make carrier-crossings`, schematic
  leaves, 10 samples at each). At the three corners every sample holds both ways.

## Plots

The plots are made by `make plots` from the whole run above, except the gain sweep, which has a run
of its own. The line under each plot names its run, the date and the netlist.

![IF S11 against frequency](if_s11.png)

*IF S11 against frequency at the three corners, from the s11 bench of the whole run
(`signoff run signoff/mixer.toml`, extracted core). The S11 is referred to 100 ohm differential, the
baseband is shaded and the -10 dB limit is dashed.*

![USB gain against output frequency](usb_gain.png)

*USB gain against output frequency at the three corners, with the LO 500 MHz below the output, IF
500 MHz at -20 dBm available and LO -3 dBm, from `make gain-sweep` (extracted core). The figures
are in [gain_sweep.txt](gain_sweep.txt), and the -8 dB limit is dashed.*

In the sweep of 2026-12-26 the gain rises with frequency at every corner, by about 1.3 dB from 6.0 to
8.5 GHz, and is lowest at ff_hot and 6.0 GHz (-5.30 dB). Its ends and its 7 GHz point agree with the
conversion bench of the whole run to the sweep's two decimals (`make gain-sweep` and `signoff run
signoff/mixer.toml`, both extracted core).

![Gain against available IF power](compression.png)

*USB gain at 7 GHz output against available IF power, from the p1db bench of the whole run
(`signoff run signoff/mixer.toml`, extracted core), and the model's curve fitted at tt from
doc/compression.txt (`make compression`).*

The p1db bench stops at -10 dBm, where no corner has lost 1 dB. `make compression` carries the
sweep on at tt: the transistors (extracted core) reach their 1 dB point at -5.81 dBm, and the
model at -8.35 dBm. The model compresses 2.5 dB early, so its compression is a lower bound of the
circuit's. doc/design-notes.md gives the reason.

![Carrier suppression before and after trim](carrier.png)

*Carrier suppression of the 10 mismatch samples at each corner, at the middle code 16 (open) and
at the code that the trim search found (filled), from the carrier bench of the whole run
(`signoff run signoff/mixer.toml`, schematic leaves of the core, one mismatch draw a device). The
35 dBc limit is dashed.*

The carrier figures come from the schematic, since the extracted core holds one device a finger and
the kit's length and width draws are made per instance, which would spread them less than the kit
intends. The drawn core's own share is the row carrier_layout, the extracted core without mismatch
at its own DC null. After trim, each sample's carrier is the DAC's own residual of up to half a
step (about -37 dBc) and the quad switches' own mismatch, mostly their length draws: up to about a
quarter of a DAC step in quadrature with the trim current, which no code removes, and up to about
0.15 step in phase that the DC null cannot see (carrier bench, schematic leaves, at the three
corners and the crossings of supply and temperature).

![Core layout](core_layout.png)

*The drawn core (gm_stage, injection and quad), 82.3 x 143.7 um, from build/layout/core.gds
(`make layout`).*

## Test fixture

Every bench drives the mixer through benches/ports.inc. The balun is the same at every corner.

| Balun element | Value |
|---|---|
| Primary winding, rfp to rfn | 3 nH with 17.08 ohm in series |
| Secondary winding, rfout to ground | 3 nH with 17.08 ohm in series |
| Winding Q at 7.25 GHz | 8 |
| Coupling factor k | 0.8 |
| Load at rfout | 100 ohm |
| DC return of rfp and rfn to ground | 1 Mohm each |

Every gain in this datasheet includes the balun. It costs 1.76 dB at 7 GHz against 100 ohm placed
straight across rfp and rfn (the fitted model at tt gives -4.05 and -2.29 dB), 2.53 dB at 6.0 GHz
and 0.91 dB at 8.5 GHz. The model into the plain resistor is flat within 0.08 dB, so the balun makes
most of the gain's rise across the band. About 1.2 dB of the 7 GHz cost is the windings' loss
(Q of 8); the rest is reactive. The magnetizing inductance, k x 3 nH = 2.4 nH (about 90 ohm at
6 GHz), shunts the load at the low end, and at the top of the band the leakage inductance tunes out
part of the output capacitance.

| k | Cost at 6.0 GHz | 7.0 GHz | 8.5 GHz |
|---|---|---|---|
| 0.6 | 4.20 dB | 3.20 dB | 2.02 dB |
| 0.7 | 3.25 dB | 2.37 dB | 1.33 dB |
| 0.8 | 2.53 dB | 1.76 dB | 0.91 dB |
| 0.9 | 1.97 dB | 1.35 dB | 0.70 dB |
| 0.99 | 1.60 dB | 1.10 dB | 0.65 dB |

The loss falls steadily as the coupling tightens and has no minimum inside the range, so k is not a
tuned value. The benches use 0.8, the tightest coupling that the plan allows for a lumped balun,
and a balun with tighter coupling gains up to 0.9 dB at 6 GHz. These figures come from one-off runs
of the model fitted at tt (`make model-fit`), on the circuit before the quad switches went to
0.18 um and d1 gained its capacitors.

The sources are sines with their EMF and source resistance given a side, in antiphase.

| Source | EMF a side | Resistance a side | Available power | Common mode |
|---|---|---|---|---|
| IF (the DAC) | 44.7 mV peak | 50 ohm | -20 dBm into 100 ohm differential | vcm_if through an ideal buffer, plus the buffer's error dac_cm_error |
| LO | 0.316 V peak | 50 ohm | -3 dBm into 100 ohm differential | 0 V, since the LO is AC-coupled on chip |

The DAC's common mode is a unity-gain buffer of vcm_if. The error source dac_cm_error in series with
it is 0 in the plain rows and +/-20 mV, the DAC's stated tolerance, in the rows whose names end in
_dac_cm. The code and calibration pins are driven at static CMOS levels through 1 kohm.

## Large signals and OFDM peaks

The gain also moves with the IF level before it compresses, and an OFDM signal drives the port well
past the -16 dBm at which ip1db is judged. An MB-OFDM symbol of 122 QPSK subcarriers has an
envelope peak-to-average ratio above 10.2 dB in one symbol in a hundred and above 11.2 dB in one in
a thousand (20000 seeded symbols, 8 times oversampled, numpy). On the mixer's real IF, 121 tones
from 12.4 to 507.4 MHz, the peaks of one symbol in a thousand drive the port like a sine 10.4 dB
above the mean power. At the -20 dBm average of the gain rows the peaks therefore reach -9.6 dBm,
6 dB above the ip1db level, and the average must be -26 dBm or lower for them to stay at -16 dBm.

The gain now falls slowly with level at every corner, whatever the DAC's common mode within its
tolerance: from -30 dBm it changes by -0.04 to -0.09 dB at -16 dBm, -0.13 to -0.25 dB at -12 dBm
and -0.18 to -0.42 dB at -10 dBm at tt, ss_cold and ff_hot with the DAC common mode 20 mV either
side (p1db bench, extracted core, `signoff sim signoff/mixer.toml p1db --corner tt,ss_cold,ff_hot`).
The rows gain_change_16dbm and gain_change_16dbm_dac_cm hold the change to -16 dBm within +/-0.5 dB
as stretch rows. Before the return loop the gain at ss_cold rose with level instead, by 0.80 dB at
-16 dBm with the DAC common mode 20 mV low, because the follower M9/M10 ran short of current on the
signal's troughs (doc/design-notes.md, Gain against level). Applying that older gain curve to the
IF waveform as a memoryless curve gave an in-band error of 3.05 % (-30 dB) at a -20 dBm average and
1.4 % at -26 dBm. The estimate was not made again for the present circuit, whose curve is flatter
and falls where the older one rose.

## Noise figure

The row nf_dsb is an estimate, because ngspice has no periodic noise analysis. The noise bench
(benches/noise.sp) turns the LO and the IF off and sets cal_en with cal_dir high, so the quad is
held steered to one side and the stage works as an amplifier at the IF. A .noise run at 500 MHz
gives the noise voltage between the quad outputs (outp, outn). An .ac run at the same frequency
gives the gain from the IF sources, from which the output noise of the two 50 ohm source resistors
at 290 K is found. Their ratio is the noise figure of the steered stage. We add 0.91 dB
(10 log10(pi^2/8)) for an ideal commutating quad, which passes white noise at full power but only
2/pi of the signal amplitude into each sideband, and the sum is nf_dsb.

The whole run gave 7.49, 6.83 and 8.22 dB at tt, ss_cold and ff_hot (extracted core), against
the stretch limit of 12 dB.

The estimate leaves out:
- noise that the switching quad folds down from around the LO's odd harmonics where the
  transconductor's noise is not white, since the 0.91 dB assumes that it is
- the switches' own noise near the LO zero crossings, when both switches of a pair conduct, and the
  noise of the LO gate bias that reaches the output then
- the RF coupling capacitors and the balun, since the noise is read at the quad outputs
- the operating point with the LO running, in which the servo has moved the LO common mode and the
  quad's common source sits about 90 mV higher
- every IF frequency but 500 MHz, including flicker noise at the low end of the baseband

## Runs on the model

These runs are too long for transistors, so they use the Verilog-A model fitted at tt (`signoff
sim signoff/mixer.toml model --corner tt`, whose gain was within 0.36 dB of the extracted core's at
7 GHz in that fit). Their figures and the commands that made them are in doc/two-tone.txt, doc/multitone.txt
and doc/compression.txt.

| Run | Condition | Result |
|---|---|---|
| Two-tone | 250 and 260 MHz at -20 dBm a tone, LO 6.5 GHz | IM3 -43.0 dBc, OIP3 -2.5 dBm, IIP3 1.5 dBm |
| Two-tone | the same at -30 dBm a tone | IM3 -63.5 dBc (3.04 dB per dB of drive) |
| Multi-tone | 121 tones at 4.125 MHz spacing, 12.4 to 507.4 MHz, -20 dBm in all, seeded phases | mean tone gain -3.86 dB, in-band ripple 0.38 dB, carrier -38.1 dBc against the summed tones |
| Compression | 500 MHz to 7 GHz | 1 dB point at -8.35 dBm (model), -5.81 dBm on the transistors |

## Using the model

`make model` compiles model/mixer.va with OpenVAF into build/model/mixer.osdi, which ngspice loads
through its OSDI interface. The module is named `mixer`, and its pins are, in order:

| Pin | Function |
|---|---|
| ifp, ifn | IF inputs: cin to ground and rf to the follower that copies the tails, which makes R0 in series with L0 |
| vcm_if | IF common mode, vcm through rcm |
| lop, lon | LO inputs, through clo onto the quad gates |
| rfp, rfn | RF outputs, through cc from the quad outputs |
| vdd | supply of the loads and of irest |
| vss | ground |

The model has no trim or calibration pins. The trim code is its parameter `code`.

ngspice must load the library before it reads the circuit, either from a line in .spiceinit
(`osdi build/model/mixer.osdi`, as signoff does) or from the deck's control section, which it runs
ahead of the netlist:

```
.control
pre_osdi build/model/mixer.osdi
.endc
```

The mixer is then an N element on a model card of the fitted values:

```
.model mixer_tt mixer code=15 rf=... cin=... afb=... vcm=...
nmixer ifp ifn vcm_if lop lon rfp rfn vdd 0 mixer_tt
```

The model bench fits the parameters at each corner from block runs of the extracted core with the
schematic bias, trim DAC and coupling, and writes them to model_parameters.json in its run folder:
build/signoff/mixer/spec/model/CORNER/ in the whole run, or
build/signoff/mixer.sim.model/spec/model/CORNER/ after
`signoff sim signoff/mixer.toml model --corner CORNER`. The same folder's model_fitted.sp holds a
complete card, with `code` at the code that nulls the model's own carrier. A transmitter deck
should take the card of the corner it runs at, since no parameter follows supply or temperature.

The bench also prints the R0 and L0 that the circuit's port shows in the .ac (param_r0, param_l0)
and those of the model's port (model_r0_ohm, model_l0_nh). In the whole run they were 67.6, 69.3
and 64.1 ohm with 2.14, 2.18 and 2.05 nH on the extracted core at tt, ss_cold and ff_hot, and
71.5, 71.9 and 69.6 ohm with 1.46, 1.60 and 1.29 nH on the model. The model's single follower lag
gives about two thirds of the circuit's L0. The model's worst S11 in the baseband reads -14.43,
-14.26 and -15.12 dB, against the circuit's -15.22, -14.62 and -16.58 dB (if_s11, extracted core),
so the model is up to 1.5 dB pessimistic on the match.

| Parameter | Unit | Meaning |
|---|---|---|
| rf | ohm | feedback resistor a side, from the IF pin to the follower |
| cin | F | capacitance at each IF pin (the M1 gate) |
| afb | | follower gain from half the tails' difference to the far end of rf |
| tfb | s | follower lag |
| vcm | V | IF common mode at the pins, also the level of vcm_if |
| rcm | ohm | output resistance of vcm_if, not fitted (1 kohm) |
| gm | S | transconductance from the IF pin difference to the tail difference |
| imax | A | limit of the tail difference, reached through a tanh |
| b3 | 1/V^3 | cubic term inside the tanh, positive for expansion |
| iq | A | standing current of each tail |
| k2 | A/V^2 | rise of each tail's current with the square of the IF difference |
| ifloor | A | rounding of each tail's floor at zero current, not fitted (20 uA) |
| ctail | F | capacitance at each quad common source (d1p, d1n) |
| beta | A/V^2 | current factor of each switch |
| vt | V | switch threshold |
| w | V | width of the switch's soft turn-on |
| theta | 1/V | softening of the switch's square law at high overdrive |
| eta | | body effect of the switch source voltage |
| clo | F | LO coupling capacitor a side |
| cgate | F | quad gate capacitance a side |
| rbias | ohm | LO gate bias resistor a side |
| vlo | V | LO common mode at the quad gates |
| rl | ohm | quad load resistor a side |
| cout | F | capacitance at each quad output |
| cc | F | RF coupling capacitor a side |
| crf | F | capacitance at each RF pin |
| code | | trim code, 0 to 31, 16 the middle |
| ioff | A | tail difference at the middle code, the offset that the trim cancels, scaled as istep |
| istep | A | tail difference for each code step, scaled so that the model's carrier moves per code as the transistors' does between codes 8 and 24 |
| gft | S | LO feedthrough from the gate difference to the outputs, in phase, fitted at codes 8 and 24 |
| cft | F | LO feedthrough from the gate difference to the outputs, in quadrature, fitted at codes 8 and 24 |
| irest | A | supply current of the bias, DAC and replica besides the loads |

The model does not cover:
- noise of any kind
- the bias and its start-up, and the common-mode servos, since vcm and vlo are fixed
- the gain lost with a DAC common mode off vcm_if, which the circuit shows in usb_gain_dac_cm
- supply and temperature, beyond the loads returning to vdd
- mismatch, apart from the offset ioff and the feedthrough that the run at that corner saw
- the calibration pins, and the trim pins other than through `code`
- LO feedthrough away from 6.5 GHz, because gft and cft are found from the carrier at that LO alone
- the IF port above the baseband, where the follower's single lag no longer stands for the circuit
- compression: the model's 1 dB point is 2.5 dB below the circuit's at tt (doc/compression.txt),
  since its follower does not clip as the circuit's does
