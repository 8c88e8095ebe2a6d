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
