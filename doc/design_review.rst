Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation. A second
review of the plan added four cases later, a review of the carrier and quad-current revision four
more (rows 15 to 18), and a review of the drawn core, the model and the plan for the trim search
and power-down fourteen more (rows 19 to 32). A review of the operating points, of the drawn core
with its wire resistance and of the model added rows 33 to 43, and a review of the plan for their
repair rows 44 to 48. The return loop that mends rows 33, 34 and 44 to 46 was reviewed once more
before it was built, by one reviewer, by reading and hand calculation (rows 49 to 57). Rows 19 to
23, 36 to 42, 47 and 48 belong to work that is not built yet (the trim search, the power-down mode,
the core's redrawn wiring and the model fitted again), and say so. Rows 58 to 60 are faults found
later at the crossings of supply and temperature. Each finding below gives the failing case, how bad it
is, what was done, and the bench or row that covers it. Benches are in ``benches/`` and rows in
``signoff/mixer.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS follower stack does not fit at ss_cold. With a slow PMOS threshold plus overdrive and
       body effect, \|Vgs9\| reaches 0.67 to 0.8 V and leaves the M1 drain below its floor, and the
       level shift that would make up for it does not fit the power budget.
     - high
     - M9/M10 sit in their own n-wells tied to their sources, in moderate inversion at 1.1 mA. The
       level shift through RF, about 1.6 mA a side at tt, is set by the drain control of row 12
       and counted in the power.
     - conversion and p1db print V(d1) and the follower source; quad_current prints the M1 and
       quad currents, summed over the extracted fingers; ss_cold runs of every row.
   * - 2
     - A mirrored DAC unit current moves as 1/(mu R), so the 5-bit DAC cannot hold both a step
       under 0.75 mV and a range over +/-10 mV at every corner.
     - high
     - The unit current is a fraction of vdd across a reference resistor, 85 % rsil and 15 %
       rppd, so that the step tracks the pin transconductance over process and temperature.
       Cascoded PMOS units copy the reference diode exactly at every corner.
     - own rows dac_step and dac_range, and dac_step_passives and dac_range_passives with the
       passives on the other side of their spread; carrier_trimmed with 10 samples a corner.
   * - 3
     - With 1 mA a side in the quad, a -16 dBm IF cuts each half off every cycle and M1 enters
       triode at the crest.
     - high
     - Quad at 2 mA a side, injection 1.5 mA; see also row 18.
     - ip1db; own row quad_current (the least quad current over the cycle at -16 dBm).
   * - 4
     - A running LO lifts the quad's common source by 0.1 to 0.2 V, pushes current into the DAC
       and raises M1's current by a quarter.
     - high
     - A slow servo holds the IF common mode at vcm_if by moving the LO common mode.
     - cm_stability; conversion prints the IF common-mode current with the LO running.
   * - 5
     - A calibration skew above the LO common mode does not fit at 1.14 V, and calibration ran at
       another M1 drain level than normal use.
     - medium
     - Calibration only pulls one LO bias down by at least 0.3 V, and the servo stays on.
     - carrier (calibration null, then trimmed transient).
   * - 6
     - "0.632 V peak EMF from 50 ohm a side" reads as +3 dBm of LO, and 44.7 mV as an EMF gives
       -26 dBm of IF.
     - medium
     - Sources are written per side, 0.316 V and 44.7 mV peak EMF, antiphase, 50 ohm each.
     - tests/test_meas_sources.py computes -3.0 and -20.0 dBm from the bench fixture.
   * - 7
     - With 50 ohm a side the feedback loop gain stays under 0 dB, so the phase-margin row had no
       crossover to measure.
     - medium
     - fb_stability is measured with the IF port open.
     - fb_stability (loop bench); a meas test on a loop that never crosses 0 dB, which must fail.
   * - 8
     - An untuned balun loses 3.2 to 9.6 dB depending on its winding.
     - medium
     - Balun values chosen once at typical and held at every corner.
     - usb_gain and function at every corner; the balun table in the datasheet.
   * - 9
     - Steps of 5.5 dB in the compression sweep read a true -16.0 dBm as -16.85 dBm.
     - medium
     - -30 dBm reference, then 1 dB steps from -22 to -10 dBm, later 2 dB steps for run time,
       which the same test holds within 0.2 dB near -16 dBm.
     - tests/test_meas_compression.py, within 0.2 dB on a known third-order curve.
   * - 10
     - "Input-referred" had no node, so range, step and mismatch could be read at different nodes.
     - medium
     - Offsets are referred to the IF pins with the 50 ohm source attached.
     - dac_range prints step and range at that node.
   * - 11
     - The transients started from an LO-off operating point and took their FFT at 4 to 8 ns,
       long before a 1 to 5 MHz servo settles, so gain and compression were judged with extra
       M1 current and drain headroom.
     - high
     - Each transient starts with the servo output at the LO common mode found by two secant
       steps on short LO-on runs. The run fails when the mean IF common mode in the FFT window
       is more than 2 mV from its LO-off value.
     - conversion, p1db and carrier print the shift and fail on it.
   * - 12
     - The M1 drain follows the difference of the NMOS and PMOS thresholds, so fast NMOS with slow
       PMOS takes it about 80 mV below its ss_cold level, which no corner of the table covers.
     - high
     - The case held: with the fs section at 1.14 V and -20 C the M1 drain sat at 0.188 V,
       against 0.266 V at tt. A small amplifier in bias now holds the replica's M1 drain at vdd/4
       by adding the same extra current to the level-shift sink M13 and the follower source M11,
       so M9 keeps its current and only the drop across RF moves. The drain then sits between
       0.29 and 0.32 V at tt, ss_cold, ff_hot and fs at 1.14 V and -20 C.
     - own rows usb_gain_skewed and ip1db_skewed (the skewed_gain and skewed_p1db benches run
       conversion and p1db with the kit's fs and sf sections at each corner's supply, temperature
       and passives).
   * - 13
     - The start-up row compared the bias with its own final value, so a bias that never starts
       passed.
     - high
     - The final value is the supply current of the operating point at full supply, checked
       against a stated minimum. The transient must agree within 5 % at both 12 us and 40 us.
     - bias_startup (startup bench).
   * - 14
     - A 20 mV DAC common-mode error is forced into the pins by the servo and drops the M1 drain
       by about 60 mV.
     - medium
     - The DAC common-mode tolerance is stated as +/-20 mV, and the bench fixture carries the
       error as a parameter. The drain control of row 12 adds the margin: the drain starts near
       0.3 V at every corner, and with the DAC 20 mV high it stays above 0.23 V.
     - own rows usb_gain_dac_cm and ip1db_dac_cm at -20 and +20 mV.
   * - 15
     - Part of the carrier never passes through the quad tails, so the load sees a code-independent
       carrier that no tail-side fix alone removes (tt sample 9 of the first schematic, -33.9 dBc).
     - high
     - The carrier study switches each group's draws off in turn and prints the load and switch
       carriers. On the schematic leaves the M1/M2 length draw with the d1 ripple at twice the LO
       was the largest in-phase part, and the switch draws the quadrature part. d1 now carries about
       0.7 pF a side and the switches are 0.18 um long, and the row is met on all 30 samples.
     - make carrier-study (recorded in the design notes); carrier_trimmed on the schematic leaves,
       with the in-phase and quadrature parts printed a sample; core.toml rows out_balance and
       lo_feedthrough on the drawn wiring.
   * - 16
     - A step of 0.65 mV that follows vdd is 0.618 mV at 1.14 V, and 31 steps then span only
       +/-9.6 mV.
     - high
     - The step stays near 0.69 mV and follows vdd, 0.673 mV at ss_cold on the extracted core,
       so the range holds.
     - own rows dac_step, dac_range, dac_step_passives and dac_range_passives at every corner.
   * - 17
     - With the 5 % step spread or an in-phase code-independent part, a -44 dBc term still fails at
       ff_hot under the quadrature-only budget.
     - high
     - The budget is taken per corner with its own step, in phase and in quadrature. The study
       prints both parts of each sample from the codes beside the null, and the carrier command
       prints the quad's DC difference with the LO running in DAC steps.
     - make carrier-study; carrier (quad_dc_steps); carrier_trimmed.
   * - 18
     - Under constant gm the quad's share falls to 0.74 of tt at ss_cold and rises to 1.35 at
       ff_hot, where RL's drop triodes the switches.
     - high
     - The quad share is now vdd/8 across rsil, so it follows the signal current: 1.99, 1.78 and
       2.19 mA a side at tt, ss_cold and ff_hot. The least current at -16 dBm is 0.17, 0.06 and
       0.31 mA (quad_current, extracted core, whole sign-off run), short of 0.5 mA, because the tail's 2 f_LO current (about 1 mA peak) grows with
       the DC current. A larger share cost the follower loop its gain. The row stays open with its
       analysis in the design notes.
     - own row quad_current, listed in signoff/pending; p1db prints gain_rise_max_db.
   * - 19
     - The search starts on rst_n alone. Released while pd is high, the dead comparator acts as a
       stuck one, the search ends at a rail code, and on wake the carrier is near -6.6 dBc.
     - high
     - The search is armed by rst_n and runs only while pd and trim_ext are low; either rising
       aborts it to code 16 and it restarts with its full wait.
     - Not built yet (signoff/pending, trim_search): the logic bench's cases of rst_n during pd, pd
       pulsed in each phase and trim_ext toggled mid-search.
   * - 20
     - At ff_hot every in-phase error together must stay under 0.03 to 0.05 of a step, and the plan
       gave the comparator alone 0.06 step, leaving nothing for the calibration-to-use difference
       or the DAC's step error.
     - high
     - Shares per corner. The carrier bench now prints each sample's calibration-to-use difference
       and quadrature part in steps. The d1 capacitors and the 0.18 um switches brought the first
       from -0.32 to +0.30 step down to -0.15 to +0.17 step. The comparator's share waits for the
       search.
     - carrier (calibration_to_use_steps, carrier_quadrature_steps); carrier_trimmed on the
       schematic leaves. The comparator's own row is not built yet (trim_search).
   * - 21
     - Counted phases cannot settle at 10 MHz within 10 us, and the 5 % bias criterion is the
       wrong wait for a search that needs the offset-to-step ratio to 0.1 %.
     - high
     - Clock 20 to 40 MHz, phases sized by the settling of the steered gates and the servo, the
       wait to 0.1 %.
     - Not built yet (trim_search): the mixed-signal bench's search time and its d1 and LO common
       mode at each sample.
   * - 22
     - Power-down misses 10 uA twice: 25 flops clocked at 40 MHz and the vdd/8 divider each draw
       more, and the always-on start-up device would restart the bias.
     - high
     - The kit's clock gate at the root, enabled only during a search; pd opens the divider and the
       start-up pull-up.
     - Not built yet (power_down): the pd supply-current row at every corner.
   * - 23
     - The M1/M2 gates are the DC-coupled IF pins and cannot be held off in pd against the DAC.
     - high
     - In pd vcm_if goes to vss and the DAC follows it.
     - Not built yet (power_down): the pd bench's IF pin current beside the supply current.
   * - 24
     - carrier_trimmed was met only on the extracted core, whose one draw a finger spreads the
       kit's fixed per-instance length draw six times less than the schematic's one draw a device.
     - high
     - The carrier rows run on the schematic leaves, and the circuit was changed at the cause (row
       15). The drawn core's own share is an own row.
     - carrier_trimmed, carrier_untrimmed and carrier_trimmed_40 on the schematic leaves, 30
       samples; own row carrier_layout (extracted core, no mismatch, at its own DC null).
   * - 25
     - The M1/M2 row was ABBA ABBA with M1 at both ends and no dummies, so their second moments
       differed and only M1 saw the row ends.
     - medium
     - A B B A B A A B with a dummy unit at each end, M13/M14 beyond the dummies.
     - Own row centroid_offset in signoff/core.toml (layout/rules.py); LVS.
   * - 26
     - M7/M8 sat 31.2 um apart in separate wells, and RL1/RL2 and RF1/RF2 were mirrored, not
       interleaved.
     - medium
     - M7/M8 cross-coupled in one n-well; RL and RF interleaved between dummy bars.
     - centroid_offset; carrier rows.
   * - 27
     - The RL output Via2/Via3 stack had one row of 7 cuts, 0.386 mA a cut at ff_hot against
       0.4 mA.
     - medium
     - Two rows of cuts.
     - Drawn in layout/core.tcl; DRC and LVS.
   * - 28
     - Extraction was capacitance only, and nothing checked matching: a unit swap that breaks the
       common centroid passed DRC, LVS and the balance rows.
     - medium
     - One extraction with wire resistance, recorded; the rule script computes each matched
       group's centroid offset from device positions and nets.
     - make core-rc (recorded in the design notes); centroid_offset; the planted layout fault
       that swaps two units, caught by centroid_offset while LVS passes.
   * - 29
     - The model's carrier was the transistors' copied back through gft and cft at the null code.
     - high
     - The feedthrough is fitted from transistor runs at codes 8 and 24, and the model's carrier
       is compared with the transistors' at the null code.
     - Own rows model_carrier (the model alone) and model_carrier_agreement (at most 3 dB).
   * - 30
     - The model's gain was always high, since gm, imax and b3 were fitted together over the
       steered sweep, and the fit variant was chosen by the agreement row.
     - medium
     - gm from the small-signal slope; agreement printed at 6.0 and 8.5 GHz, IF 10 MHz and
       -16 dBm, none used by the fit.
     - model_agreement; the model bench's validation figures.
   * - 31
     - The model compressed 5.5 dB early, since imax and b3 came from a sweep that drove M1 into
       triode.
     - medium
     - imax and b3 fitted from runs with the LO running at -20 and -6 dBm. The model's 1 dB point
       is now -7.97 dBm against -5.41 dBm on the transistors (make compression, with the 0.18 um
       switches and the d1 capacitors; it was -9.98 against -4.44 dBm). What is left is the
       follower's clipping, which the model does not hold. The datasheet keeps the model's
       compression as a lower bound.
     - The model bench's -6 dBm gains; make compression.
   * - 32
     - The model's L0 is 0.58 nH against the circuit's 1.22 nH, so its S11 reads up to 1.95 dB
       worse.
     - low
     - Not repaired yet. With the d1 capacitors the circuit's L0 is 2.11 to 2.15 nH and the
       model's 1.16 to 1.42 nH, and model_s11 reads up to 1.7 dB worse than if_s11.
     - model_s11 against if_s11; listed in signoff/pending (model_l0).
   * - 33
     - The follower paid for the DAC's common-mode error: M9 = M11 - M13 - I_dac with the pins held
       by the servo, so a DAC 20 mV low took 0.4 mA a side from M9. At ss_cold M9 fell to 0.30 mA,
       its least current at -16 dBm was 3 uA, and the gain rose 0.76 dB with level.
     - high
     - The return loop holds the M1 drains at the replica's by the M13/M14 current, so M13/M14
       carry the DAC's current and RF, M9, R0 and the follower source stay put. M9's standing
       current is now mostly a vdd/R share (MPB, MNB, MNB2 from the quad's reference).
     - Own rows follower_current_dac_cm and return_loop_stability; gain_change_16dbm_dac_cm
       (stretch), every corner with the DAC common mode 20 mV either side.
   * - 34
     - The same split put the M1 drain at 0.16 V with the DAC 20 mV high, so M1 left saturation at
       the IF crest (Vds - Vdsat -22 to -70 mV), and the trim DAC's units with it.
     - high
     - As row 33, and the drain target of row 45.
     - Own row m1_headroom_dac_cm (p1db's -16 dBm run, least over the fingers).
   * - 35
     - The trim DAC's units followed d1 through triode steering switches (0.43 to 0.55 % per
       10 mV), and each bit was one instance (mid-code step about 11 % sigma).
     - high
     - PMOS units from vdd with PMOS cascodes and steering switches, sourcing into d1, four times
       the unit area; the reference diode has a cascode copy, and the DAC mirror amplifier is gone.
     - Own row dac_d1 (the output at codes 0 and 31 for 50 mV of d1, at most 0.01 step);
       carrier_trimmed on 30 samples; p1db prints the units' and switches' margins at -16 dBm.
   * - 36
     - IF S11 fails on the drawn core with its wire resistance: 26.6 ohm of wiring in series with
       RF, -10.08 dB at ss_cold and -8.85 dB at the fast, hot, worst-case passives crossing.
     - high
     - Not built yet: the core's wiring is redrawn in later work. The return loop's larger M9
       current lowers R0, so the capacitance-only margin grew (if_s11_passives).
     - make core-rc at every corner and crossing, when the core is redrawn (signoff/pending,
       core_rc_corners).
   * - 37
     - One vdd and one vss pin at one corner of the core: 10 to 12 mV of rail drop cut the
       mirrors' currents by 6 to 8 %.
     - medium
     - Not built yet (the core's redrawn wiring).
     - The rc run's branch currents against the capacitance-only ones.
   * - 38
     - The follower gate link is left to the level above, RG is not at M9's gates, M9/M10 and
       M13/M14 are outside the centroid row, and the RL contact row and the M13/M14 drain stripes
       run near their current limits.
     - medium
     - Not built yet (the core's redrawn wiring). The return loop raises M13/M14 to 2.7 mA (row
       53).
     - LVS of the core and of the mixer level; centroid_offset; the EM table in the design notes.
   * - 39
     - The model counts the follower loop twice on the trim line, so a fitted scale of 1.36
       stands in and model_carrier tests the transistors' DAC.
     - high
     - Not built yet (the model fitted from its own block runs).
     - model_carrier_agreement with the scale not fitted.
   * - 40
     - The model's L0 is 1.16 to 1.42 nH against the circuit's 2.11 to 2.15 nH.
     - medium
     - Not built yet (the model fitted again); listed in signoff/pending (model_l0).
     - model_s11 within 0.5 dB of if_s11.
   * - 41
     - The model's follower is linear, so it compresses 2.6 dB before the transistors.
     - medium
     - Not built yet (the model fitted again).
     - The model's IP1dB against the transistors' at tt.
   * - 42
     - Power-down as planned leaves the start-up pull-up on and bias nodes floating on large MIMs.
     - high
     - Not built yet (power_down). The new nodes nb_lsr, sb, vy, yd, dv, pb_dac and pc_dac join
       the list of nodes that pd must clamp.
     - The pd supply current and the wake bench, with the power-down.
   * - 43
     - make deps installed the Python packages into the first python3 on PATH, which a
       distribution's Python refuses.
     - medium
     - The packages go into a virtual environment under build/venv, which every make target and
       every bench's script uses; PYTHON_EXE stays the kit's Python.
     - .ci/run on a clean clone with only the distribution's Python on PATH (design notes).
   * - 44
     - A vdd/R share alone does not hold M9: the -16 dBm input current (0.58 mA peak, all through
       RF) leaves 0.11 mA at the trough with the DAC 20 mV low.
     - high
     - The return loop, plus the vdd/R share sized at ss_cold.
     - follower_current_dac_cm and return_loop_stability at every corner; the crossings run.
   * - 45
     - More standing current does not hold the M1 drain, and vdd/4 already misses by 10 mV at the
       fast, hot, low-supply crossing.
     - medium
     - The drain target dv comes from a copy of M1 far below threshold (MS), so it is M1's Vdsat
       plus 0.12 to 0.17 V at every corner and crossing.
     - m1_headroom_dac_cm at every corner; the crossings run.
   * - 46
     - S11 moved with the DAC common mode, since M9's current set R0.
     - high
     - The return loop keeps M9's current apart from the DAC.
     - Own row if_s11_dac_cm; make core-rc when the core is redrawn.
   * - 47
     - Drawing the follower gate link inside the core would leave the loop bench no break point.
     - high
     - Not built yet (the core's redrawn wiring): the link ends at its own pin fgp.
     - fb_stability on the extracted core; LVS of both levels.
   * - 48
     - A .ac of the tails with the follower gates held cannot see M9's gate.
     - medium
     - Not built yet (the model fitted again).
     - model_s11 against if_s11, L0 within 10 %.
   * - 49
     - The first return amplifier drove the M13/M14 gates from a PMOS pair at a 0.3 V input. Its
       output could not rise past d1 plus a PMOS threshold, 20 to 130 mV short of what M13 needs
       at ff_hot with the DAC centred or 20 mV high.
     - high
     - The M13/M14 gate is a diode node again (MNLM). A base from copies of the replica's mirrors
       (MPLM, MXLM) feeds it, and the amplifier adds its share through MY1, MYD and MYL.
     - return_loop (its operating point prints d1 against d1r); the op runs of the design notes
       with the DAC common mode 20 mV either side.
   * - 50
     - A target of 0.275 vdd buys little in use, since the loop also removes the drain's present
       lift over the replica, and the fast, hot, low-supply crossing still fails at the crest.
     - high
     - The target dv from MS, a copy of M1 far below threshold (see row 45).
     - m1_headroom_dac_cm; the crossings run.
   * - 51
     - The benches start each transient from an operating point that the slow loop cannot leave in
       8 ns, so they would read the drain where the LO-off state put it.
     - high
     - The return amplifier's output vy is held at its LO-off value, as the servo's is. With the
       LO running the drain then sits 3 to 6 mV above its LO-off value, about 30 uA of level
       shift.
     - conversion and p1db print d1_shift at each run.
   * - 52
     - Start-up and wake were slew-limited with the gates driven from a 1 uA amplifier.
     - medium
     - The diode-fed gate of row 49 gets its base current at once; the amplifier trims it.
     - bias_startup; startup prints the loop's error 2 us after the ramp.
   * - 53
     - M13/M14 now carry up to 2.7 mA (ff_hot, DAC 20 mV high), past the drawn drain stripes'
       current limit.
     - medium
     - The stripes and straps are sized in the redraw of the core's wiring (row 38).
     - The EM table of that work, at ff_hot with the DAC 20 mV high.
   * - 54
     - The replica's RFR was eight 30 um bars while the core draws RF as two 15 um bars, so the
       main half would copy a replica with one bar end less.
     - medium
     - RFR is sixteen 15 um bars.
     - The op runs of the design notes (M9 against eight times M9R).
   * - 55
     - The first amplifier's offset (about 5.7 mV sigma) would move M9 by 0.11 mA at 3 sigma.
     - medium
     - Inputs 16u/4u and loads 8u/4u in weak inversion.
     - Own row return_loop_offset on 10 samples a corner, schematic leaves.
   * - 56
     - Each cal_dir swap during the trim search kicks the loop, and 7 to 11 mV of drain error would
       remain at a 300 ns sample.
     - medium
     - Not built yet (trim_search): the amplifier's output is held while cal_en is high, or the
       phases are sized for the loop.
     - The mixed-signal search bench prints nb_ls and d1cm - d1r at each sample.
   * - 57
     - The d1 taps to the bias cell load d1 at the mixer level, where no row sees them.
     - low
     - The sense resistors RHP/RHN carry 5 fF of estimated wiring each (CWP, CWN); they move to the
       core's d1 pins when bias is drawn.
     - if_s11_passives and carrier_trimmed with the estimated loads.
   * - 58
     - Hot at 1.14 V the step reached 0.74 to 0.79 mV, leaving half a step near 35.5 dBc.
     - high
     - Reference 85 % rsil: step 0.650 to 0.703 mV. Switch length draws still fail some samples.
     - carrier_readings; make carrier-crossings.
   * - 59
     - S11 -9.64 dB slow, 85 C, 1.14 V: R0 follows rsil, 35 % up there, from 66 ohm at tt.
     - high
     - Not mended: R0 centred lower costs carrier_trimmed at tt; RF in rppd needs a new level-shift
       base.
     - if_s11_crossings (pending).
   * - 60
     - The step change moved the carrier misses rather than removing them: 33.28 dBc at fast, -20 C,
       1.26 V.
     - high
     - Not mended: the switches' own term, not the follower loop; three attempts on it recorded.
     - carrier_readings_crossings (pending).
