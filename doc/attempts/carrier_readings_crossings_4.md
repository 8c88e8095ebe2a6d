# carrier_readings_crossings, attempt 4: the follower's gates biased apart from d1 at DC

Change (one-off, ideal parts at the mixer level, not built): 4 pF from each M1 drain to its follower
gate (fgp, fgn), and 400 kohm from each gate to each of the two drains, so that the gates follow d1's
common mode at every frequency and its difference only above about 0.2 MHz; the tails are then
current sources at DC for a difference at d1. The DC loop no longer divides the DAC's current, so the
step at the load grew 1.49 times (calibration step 5.63 to 8.41 mV, fast, -20 C, 1.26 V, sample 1),
and RDAC and RDACP were lengthened by 1.49 times to bring it back (5.82 mV against 5.63 mV at the
same sample). The carrier bench settled the
gates' differential level on its LO-on trial runs (a 1 ps source in series with the gates' resistors
in the one-off netlist), to 0.05 mV or less in the read window.

Figures: 20 samples at typical, 85 C, 1.26 V and fast, -20 C, 1.26 V (`signoff sim
studies/crossings.toml carrier --corner ff_cold_high,tt_hot_high`, schematic leaves), with the parts
in steps of the circuit as it stands: calibration-to-use difference rms 0.093 step (max 0.165)
against 0.086 (0.153), quadrature rms 0.196 step (max 0.285) against 0.189 (0.268). The loop did not
carry the term. All 20 samples held (worst 35.30 dBc, fast, -20 C, 1.26 V sample 1; the named samples
at typical, 85 C, 1.26 V read 43.24 and 38.73 dBc), because the DC referral changed and moved every
sample's null against the codes (sample 1's residual went from +0.47 to -0.40 step), not because
the term fell. The step against the sideband also came out smaller than on the circuit as it stands
(carrier_step_dbc 0.3 dB lower at the fast crossing and 0.9 dB lower at the typical one), which
lowers the half step's share. Over the three corners and the ten crossings, 10 samples each
(`signoff sim studies/crossings.toml carrier`, same one-off configuration), 1 of 130 missed: fast,
85 C, 1.14 V sample 10 at 34.88 dBc, a sample that reads 40.20 dBc on the circuit as it stands
(`signoff sim studies/crossings.toml carrier --corner ff_hot_low,ff_cold_low`, schematic leaves);
the four named samples read 35.30, 43.24, 38.73 and 38.14 dBc, and the three corners 35.60 dBc at
worst. Without the rescale (step 1.49 times larger) 4 of 19 samples at the two crossings missed,
worst 32.62 dBc (the twentieth sample's gate settling diverged in that run and is left out).

Not kept: the term that fails the row is unchanged, so the change moved the misses again, and the
network would add a block and a settling state that every transient bench must set.
