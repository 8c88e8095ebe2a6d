# Wideband up-conversion mixer for MB-OFDM UWB (IHP SG13G2)

This is hard IP for the transmit path of an MB-OFDM UWB radio. A double-balanced Gilbert mixer moves
a 10 to 510 MHz differential baseband, DC-coupled from the transmitter's DAC, to a 6 to 8.5 GHz output
that drives the antenna filter and switch through an off-chip balun. It runs from 1.2 V +/-5 % on the
kit's sg13_lv devices, from -20 to 85 C.

The IF port keeps its match across the whole baseband without any matching network. Each M1/M2
transconductor has a PMOS source follower (M9/M10) that feeds its drain back to the IF pin through RF,
so the port looks like R0 = (1/gm9 + RF) / (1 + A) in series with a small L0, where A is the loop
gain from the pin to the follower source. This is the feedback transconductor of "Low Power Ultra
Wideband Up-conversion Mixer in CMOS 0.13 um Technology" (IEEE MELECON 2010), section II.

The DAC sets the IF pins' DC level, so the mixer gives it vcm_if, the level of a 1:8 replica half,
and the DAC must hold its common mode within 20 mV of it. A slow servo holds the pins' common mode
at vcm_if by moving the LO common mode, and a second slow loop, the return loop, holds the M1 drains
at the replica's drain by the current of the level-shift sinks M13/M14. Whatever DC current the DAC
pushes into the pins then goes through M13/M14, while the followers' current, R0 and the M1 drain
stay where the replica puts them.

```
 ifp/ifn --+--[gm_stage: M1/M2, M9/M10 followers, RF]--d1p/d1n--[quad M3-M6, RL]--outp/outn--[ac_coupling]--rfp/rfn --> balun
           |                                  ^        ^                  ^       |
 vcm_if <--+-- bias: beta multiplier,    [injection] [trim_dac]      lgp/lgn <---[ac_coupling]<-- lop/lon
              start-up, 1:8 replica,      M7/M8 PMOS  5-bit steering     ^
              CM servo, LO bias, cal                                      +-- vlo_p/vlo_n from bias
```

| Block | Source | Contents |
|---|---|---|
| gm_stage | xschem/gm_stage.sch | M1/M2, followers M9/M10 in their own n-wells with 150 ohm gate stops RG, their sources M11/M12, RF, level-shift sinks M13/M14 |
| injection | xschem/injection.sch | M7/M8, about 1 mA a side into the M1 drains |
| quad | xschem/quad.sch | switches M3-M6, rsil loads |
| bias | xschem/bias.sch (the source, edited in xschem; first typed out by a script) | constant-gm reference with start-up, mirrors, 1:8 replica giving vcm_if, quad share of vdd/8 across rsil, a follower share of the same reference, control that holds the replica M1 drain at M1's Vdsat plus about 0.14 V through the level shift, the return loop that holds the M1 drains at the replica's through M13/M14, common-mode servo on the LO bias, calibration sink, DAC reference of vdd/8 across rsil and rppd into a cascoded PMOS diode |
| trim_dac | xschem/trim_dac.sch (written by xschem/trim_dac.py) | 5-bit offset-binary DAC of cascoded PMOS units, steered into d1p or d1n |
| ac_coupling | xschem/ac_coupling.sch (written by xschem/ac_coupling.py) | MIM coupling of LO and RF, LO gate bias and its bypass |
| core | spice/core.spice, drawn by layout/core.tcl | gm_stage, injection and quad, the drawn and extracted part |
| mixer | spice/mixer.spice | core, bias, trim_dac, ac_coupling |

## Pins of `mixer`

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V +/-5 % |
| ifp, ifn | in | IF, 100 ohm differential, DC-coupled from the DAC |
| vcm_if | out | IF common mode for the DAC's output stage; the DAC must hold its common mode within +/-20 mV of it |
| lop, lon | in | LO, -3 dBm available from 100 ohm differential, AC-coupled on chip |
| rfp, rfn | out | RF to the balun, AC-coupled on chip |
| t4..t0 | in | trim code, offset binary, 16 is the middle code. A code holds only at the temperature and supply at which it was found, so it is found again when either moves. |
| cal_en, cal_dir | in | calibration: cal_en high pulls vlo_p (cal_dir low) or vlo_n (cal_dir high) 0.4 V down so the quad steers one way; low in normal use |

## Results

Every figure below is from one whole run of `signoff run signoff/mixer.toml`, the run of `.ci/run`
on a clean clone of the commit that the line above the table names, over the three corners of the
limits file: tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C, worst-case passives) and ff_hot (1.26 V,
85 C, best-case passives). Each row marked extracted simulates the core (gm_stage, injection, quad) as extracted
from its layout, wiring capacitance included, with bias, trim_dac and ac_coupling from their
schematic netlists. Each row marked schematic simulates every block from its schematic netlist,
with the kit's one mismatch draw a device, and each row marked model simulates the fitted
Verilog-A model. Each corner's column holds the worst figure there, with the mismatch sample or DAC
common-mode setting where it fell. Rows marked own are the project's own, and the open rows are
listed in signoff/pending with their reasons. `make plots` writes this table from the run's
build/signoff/mixer/spec/values.csv, with the same table in doc/results.md and in the datasheet,
[doc/datasheet.md](doc/datasheet.md).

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

The run's verdict is SIGNOFF OPEN: everything that failed is on the pending list. Two own rows
miss there, each recorded as out of reach after three attempts (doc/attempts): quad_current, and
if_s11_crossings, the IF match at the crossings of supply and temperature, which misses at slow
MOS, 85 C, 1.14 V (-9.64 dB with the DAC common mode 20 mV low). The carrier rows hold at the three
corners with either reading of the DC null, worst 36.09 dBc at tt sample 2; at the crossings of
supply and temperature the carrier misses in 4 of 130 samples (datasheet, Beyond the three
corners). The specification sets dc_power at typical alone. Both planted circuit faults were
caught: follower_source_half (a follower bias mirror at half its ratio) fails if_s11 (-6.22 dB at
ss_cold), and dac_reference_half (the trim DAC's reference resistor at half its length) fails
dac_step (1.07 mV at ff_hot). `signoff run signoff/core.toml` in the same run gave SIGNOFF PASS:
DRC clean, LVS matched uniquely (37 devices and 19 nets on each side), the LU.b distance 7.83 um
against 20 um, no wide-metal spacing fault, every matched group's centroid offset 0 um, outp/outn
balance 0.12 fF and net LO coupling 0.014 fF, and both its planted faults caught. The whole
`.ci/run` took 46.5 min on 8 cores and 285 CPU-minutes with the machine otherwise idle, over the
aims of 40 minutes and 200 CPU-minutes; doc/design-notes.md gives the benches' shares.

## Layout

The core (gm_stage, injection and quad) is drawn by layout/core.tcl, a Magic script on the kit's
device generators, as one cell of 82.3 x 143.7 um. `make layout` writes build/layout/core.gds and
the core's LVS netlist. M1/M2 sit in one row as A B B A B A A B, four units of eight fingers each,
with a dummy unit at each end tied to vss and M13/M14 beyond them under the vss rails. M7/M8 are
cross-coupled (M7 M8 over M8 M7) in one n-well on the axis, between the two halves of the
cross-quad (M3 M4 M6 M5 over M5 M6 M4 M3). RL1/RL2 are interleaved as A B B A B A A B and RF1/RF2
as A B B A, each group between dummy bars tied to vss. The d1 capacitors CD1/CD2 are each drawn as
two halves, CD1 CD2 over CD2 CD1, above the d1 risers, with their bottom plates on the vss rails.
Every matched group shares one centroid, which layout/rules.py checks from the GDS, and the RL
output stacks carry two rows of cuts. Every port is labelled on metal. The plot below is made by
`make plots`.

![Core layout](doc/core_layout.png)

`signoff run signoff/core.toml` checks the drawn core alone: the kit's DRC deck, LVS, and own rows
for LU.b, the wide-metal spacing rules and the centroid offset of every matched group (measured by
layout/rules.py, which runs under $PYTHON_EXE for its klayout module and extracts the devices and
their nets from the GDS), for the capacitance balance of outp/outn, and for the net LO coupling to
the differential output. `make core-rc` runs s11 and conversion once at tt on the core extracted
with its wire resistance (studies/core_rc.toml, outside CI). signoff/mixer.toml simulates the extracted core in every row
but the carrier rows. Magic extracts one device per finger, and the kit draws each instance's length
and width with a fixed sigma, so the extracted core's mismatch is not the kit's statistics. The
carrier rows therefore run on the core's schematic leaves, one draw a device, as the specification
asks. The drawn core's own share of the carrier is the own row carrier_layout: the extracted core with
mismatch off, at its own DC null.

## Benches

Benches are plain ngspice decks in `benches/`, around the test fixture `benches/ports.inc`: the DAC
(44.7 mV peak EMF a side for -20 dBm available, 50 ohm a side, its common mode buffered from vcm_if),
the LO (0.316 V peak EMF a side for -3 dBm, 50 ohm a side), code and calibration pins through 1 kohm,
and the balun. The balun is two 3 nH windings with k = 0.8, each with 17.1 ohm in series for a Q of 8
at 7.25 GHz, into 100 ohm, the same at every corner. The Python package `meas/` reads the raw files
and prints the figures. Transients start with the common-mode servo at the LO common mode that
two short LO-on runs find, and a run fails if the IF common mode in the FFT window is more than
2 mV from its LO-off value. The return loop's amplifier output starts at its LO-off value, and
conversion and p1db print how far the M1 drains sit from their LO-off level in each run (d1_shift).
return_loop takes that loop's gain by double injection at the M13/M14 gates with the servo closed,
and dac_d1 holds d1 with sources to read the trim DAC's output against the d1 level.

Eight command benches write their own decks. p1db runs its deck with the follower's current and the
Vds - Vdsat of M1/M2 and of the trim DAC's devices saved at -16 dBm, found by their terminals in the
extracted core. carrier reads each sample's DC null two ways, each by bisection over the codes:
the calibration swing, and the quad's differential input current with the quad at its LO common
mode (LO and IF sources at 0 V, cal_en low). It measures the carrier at the code nearer the
calibration swing's null, at the code beside it, at the quad current's code where that is another,
and at the middle code. carrier_trimmed judges the first, carrier_readings the worse of the two
readings' codes. The two neighbouring codes split the trimmed carrier into a part in phase with a
DAC step and a part in quadrature, both printed in steps, and the in-phase part less the
calibration's residual is what the DC null cannot see (calibration_to_use_steps). It runs on the core's schematic leaves, and
carrier_layout runs the same deck on the extracted core without mismatch, reading the calibration swing alone. quad_current gives the branch currents and the
least current of each quad half at -16 dBm. skewed_gain and skewed_p1db run conversion and p1db
on the kit's fs and sf sections. passives runs the dac_range deck at each corner with the resistor, capacitor and HBT
sections moved to the other side of their spread. s11_crossings runs the s11 deck once at each
crossing of supply (1.14, 1.26 V) and temperature (-20, 85 C) with tt, ss and ff MOS that the three
corners leave out, the passives following the MOS, with the DAC common mode centred and 20 mV either
side. model fits the Verilog-A model from block runs
and compares it with the transistors (below). Device currents of the extracted core are found
by their terminals (meas/probes.py). The benches that run the core's schematic leaves (carrier, and
the carrier study) give them the drawn core's wiring capacitance, net by net, from
spice/wire_loads.spice, which `make wire-loads` writes from the extracted core (meas/wire_loads.py).

Several runs stay outside CI. `make crossings` runs the blocks' benches once at the crossings of the
specification's ranges (studies/crossings.toml), and `make carrier-study` switches the mismatch of
one device group off at a time on chosen samples (studies/carrier.toml). `make carrier-crossings`
runs the carrier bench with its 10 samples at the three corners and at every crossing of supply and
temperature with tt, ss and ff MOS (studies/crossings.toml, about 130 CPU-minutes). Their results
are in doc/design-notes.md. `make crossings` and `make carrier-crossings` end in an error while a
row misses there, as quad_current and carrier_readings_crossings do now. `make gain-sweep` runs the conversion deck with the LO stepped so that the output goes
from 6.0 to 8.5 GHz in 0.25 GHz steps, at the three corners (studies/gain_sweep.toml), and writes
doc/gain_sweep.txt. `make two-tone`, `make multitone` and `make compression` run the model (and,
for compression, the transistors once at tt) and write doc/two-tone.txt, doc/multitone.txt and
doc/compression.txt.

## Model

model/mixer.va is a Verilog-A model of the whole mixer for transmitter simulations, compiled by
OpenVAF (`make model` writes build/model/mixer.osdi) and loaded in ngspice with `osdi` or
`pre_osdi`. Its pins are those of `mixer` less the trim and calibration pins: the trim code is the
parameter `code`. It is built from the circuit's parts: the IF port as the gate capacitance and RF
to a follower that copies the tails, so that the port shows R0 in series with L0; the
transconductor's limiting law; four quad switches with one smooth law and the tail capacitance;
the LO and output coupling networks; the trim line and the LO feedthrough that the DC null cannot
see. The model command bench fits every parameter from block runs on the same corner (.ac of the
ports and tails, DC sweeps with the quad gates held, the calibration sweep over the 32 codes),
writes them to model_parameters.json in its run folder, and compares the model with the
transistors at 7 GHz output. doc/design-notes.md explains the fit and its limits, and
doc/datasheet.md how to use it. The model has no noise, and its compression is a lower bound of
the transistors' (doc/compression.txt).

## Use

Two commands do all the set-up on a machine with the tools below. The project's Python packages go
into a virtual environment, build/venv, made with the first python3 on the PATH, and every make
target and every bench's script uses that environment. A distribution's own Python will do (the
design notes record a run of .ci/run with Debian's); where its venv module is missing, `make deps`
installs the distribution's python3-venv package, a path not yet taken on a real machine:

```
make        # netlists from xschem, the core's layout, then the whole mixer at typical: gain, power, carrier, S11
make test   # Python packages, netlists, layout, the compiled model and the tests
```

`make sim BENCH=p1db CORNER=ss_cold` runs one bench at one corner. `make plots` remakes the plots
in doc/, the layout picture and the results tables of this file, doc/results.md and the datasheet
(doc/datasheet.md) from the last whole run and doc/gain_sweep.txt, and `make gain-sweep` (23 min
on 2 cores) remakes doc/gain_sweep.txt. CI runs `.ci/run`, which calls
`make test`, then `signoff run` on signoff/core.toml and signoff/mixer.toml and prints
signoff/pending.

The project needs ngspice, xschem, Magic, netgen, KLayout with a Python that has its klayout module
(named by $PYTHON_EXE), OpenVAF, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with its venv module
(numpy, scipy, spicelib, pytest, matplotlib from PyPI, into build/venv) and `signoff`, the sign-off command installed on the machine. The last line
of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.
