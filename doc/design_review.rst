Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation. A second
review of the plan added four cases later. Each finding below gives the failing case, how bad it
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
     - conversion and p1db print V(d1), the follower source and the M1 and quad currents;
       ss_cold runs of every row.
   * - 2
     - A mirrored DAC unit current moves as 1/(mu R), so the 5-bit DAC cannot hold both a step
       under 0.75 mV and a range over +/-10 mV at every corner.
     - high
     - The unit current is a fraction of vdd across a reference resistor, so the step follows
       vdd. The resistor is a quarter rsil and three quarters rppd, whose temperature coefficient
       is near zero, so that the step also tracks the pin transconductance over temperature.
     - own rows dac_step and dac_range; carrier_trimmed with 10 samples a corner.
   * - 3
     - With 1 mA a side in the quad, a -16 dBm IF cuts each half off every cycle and M1 enters
       triode at the crest.
     - high
     - Quad at 2 mA a side, injection 1.5 mA.
     - ip1db; p1db prints the least quad current over the cycle at -16 dBm.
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
     - -30 dBm reference, then 1 dB steps from -22 to -10 dBm.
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
     - Each transient starts with the servo output at the LO common mode found by three secant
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
     - own rows usb_gain_skewed and ip1db_skewed (the skewed bench runs conversion and p1db with
       the kit's fs and sf sections at each corner's supply, temperature and passives).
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
