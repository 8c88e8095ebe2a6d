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

```
 ifp/ifn --+--[gm_stage: M1/M2, M9/M10 followers, RF]--d1p/d1n--[quad M3-M6, RL]--outp/outn--[ac_coupling]--rfp/rfn --> balun
           |                                  ^        ^                  ^       |
 vcm_if <--+-- bias: beta multiplier,    [injection] [trim_dac]      lgp/lgn <---[ac_coupling]<-- lop/lon
              start-up, 1:8 replica,      M7/M8 PMOS  5-bit steering     ^
              CM servo, LO bias, cal                                      +-- vlo_p/vlo_n from bias
```

| Block | Source | Contents |
|---|---|---|
| gm_stage | xschem/gm_stage.sch | M1/M2, followers M9/M10 in their own n-wells, their sources M11/M12, RF, level-shift sinks M13/M14 |
| injection | xschem/injection.sch | M7/M8, 1.5 mA a side into the M1 drains |
| quad | xschem/quad.sch | switches M3-M6, rsil loads |
| bias | xschem/bias.sch (written by xschem/bias.py) | constant-gm reference with start-up, mirrors, 1:8 replica giving vcm_if, control that holds the replica M1 drain at vdd/4 through the level shift, common-mode servo on the LO bias, calibration sink, DAC unit current of vdd/8 across rsil and rppd |
| trim_dac | xschem/trim_dac.sch (written by xschem/trim_dac.py) | 5-bit offset-binary current DAC steered to d1p or d1n |
| ac_coupling | xschem/ac_coupling.sch (written by xschem/ac_coupling.py) | MIM coupling of LO and RF, LO gate bias and its bypass |
| core | spice/core.spice | gm_stage, injection and quad |
| mixer | spice/mixer.spice | core, bias, trim_dac, ac_coupling |

## Pins of `mixer`

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V +/-5 % |
| ifp, ifn | in | IF, 100 ohm differential, DC-coupled from the DAC |
| vcm_if | out | IF common mode for the DAC's output stage; the DAC must hold its common mode within +/-20 mV of it |
| lop, lon | in | LO, -3 dBm available from 100 ohm differential, AC-coupled on chip |
| rfp, rfn | out | RF to the balun, AC-coupled on chip |
| t4..t0 | in | trim code, offset binary, 16 is the middle code |
| cal_en, cal_dir | in | calibration: cal_en high pulls vlo_p (cal_dir low) or vlo_n (cal_dir high) 0.4 V down so the quad steers one way; low in normal use |

## Results

Every figure below is from the schematic netlist (no layout has been drawn, so none is from an
extracted netlist, and no model exists yet), taken from one whole run of
`signoff run signoff/mixer.toml` over the three corners of the limits file: tt (1.2 V, 27 C),
ss_cold (1.14 V, -20 C, worst-case passives) and ff_hot (1.26 V, 85 C, best-case passives). The
worst figure of each row is given with the corner where it fell. Rows marked own are the project's
own; the open rows are listed in signoff/pending with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| if_s11 | at most -10 dB | -15.86 dB | ss_cold | met (schematic; the limit is for the extracted core) |
| usb_gain | at least -8 dB | -6.00 dB | ss_cold | met (schematic; the limit is for the extracted core) |
| gm_flatness | at most 1.5 dB | 0.027 dB | ss_cold | met |
| carrier_trimmed | at least 35 dBc | 30.13 dBc | ss_cold sample 9; 4 of 30 samples below | not met, listed in signoff/pending |
| ip1db | at least -16 dBm | -10 dBm or better | all three | met; no 1 dB loss up to the end of the sweep at -10 dBm |
| dc_power | at most 20 mW | 16.94 mW | tt | met |
| bias_startup | at most 5 % | 0.0019 % | ss_cold | met |
| function_tt | at least -8 dB | -4.96 dB | tt | met |
| function | at least -8 dB | -5.29 dB | ss_cold | met |
| fb_stability | at least 45 deg | 140.1 deg | ss_cold | met |
| cm_stability | at least 45 deg | 79.6 deg | ff_hot | met |
| model_agreement | at most 1 dB | none | | not built, listed in signoff/pending |
| dac_step (own) | at most 0.75 mV | 0.707 mV | ff_hot | met |
| dac_range (own) | at least 10 mV | 10.54 mV | ss_cold | met |
| usb_gain_dac_cm (own) | at least -8 dB | -6.98 dB | ss_cold, DAC common mode +20 mV | met |
| ip1db_dac_cm (own) | at least -16 dBm | -10 dBm or better | all, both ends | met, as ip1db |
| usb_gain_skewed (own) | at least -8 dB | -5.85 dB | ss_cold supply, temperature and passives | met |
| ip1db_skewed (own) | at least -16 dBm | -10 dBm or better | all | met, as ip1db |
| carrier_untrimmed (stretch) | none | 17.66 dBc | ss_cold sample 9 | figure only |
| carrier_trimmed_40 (stretch) | at least 40 dBc | 30.13 dBc | ss_cold sample 9; 19 of 30 below | missed |
| nf_dsb (stretch) | at most 12 dB | 7.54 dB | ff_hot | met; an estimate from .noise, as the noise bench prints |

The run's verdict is SIGNOFF OPEN: everything that failed is on the pending list. The planted
fault follower_source_half (a follower bias mirror at half its ratio) fails if_s11 as it must.

## Benches

Benches are plain ngspice decks in `benches/`, around the test fixture `benches/ports.inc`: the DAC
(44.7 mV peak EMF a side for -20 dBm available, 50 ohm a side, its common mode buffered from vcm_if),
the LO (0.316 V peak EMF a side for -3 dBm, 50 ohm a side), code and calibration pins through 1 kohm,
and the balun. The balun is two 3 nH windings with k = 0.8, each with 17.1 ohm in series for a Q of 8
at 7.25 GHz, into 100 ohm, the same at every corner. The Python package `meas/` reads the raw files
and prints the figures. Transients start with the common-mode servo at the LO common mode that
three short LO-on runs find, and a run fails if the IF common mode in the FFT window is more than
2 mV from its LO-off value.

## Use

Two commands do all the set-up on a machine with the tools below:

```
make        # netlists from xschem, then the whole mixer at typical: gain, power, carrier, S11
make test   # Python packages, netlists and the tests
```

`make sim BENCH=p1db CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which calls
`make test`, then `signoff run signoff/mixer.toml` and prints signoff/pending.

The project needs ngspice, xschem, the IHP SG13G2 kit under $PDK_ROOT, Python 3 (numpy, spicelib,
pytest, matplotlib from PyPI) and `signoff`, the sign-off command installed on the machine. The last
line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.
