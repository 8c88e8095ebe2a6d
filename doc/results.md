Written by doc/plots.py from the whole run `signoff run signoff/mixer.toml` of 2026-12-25 (build/signoff/mixer), verdict SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| if_s11 | at most -10 dB | -14.88 | -14.02 | -15.91 | extracted | met |
| usb_gain | at least -8 dB | -5.202 | -5.113 | -5.48 | extracted | met |
| gm_flatness | at most 1.5 dB | 0.01715 | 0.00678 | 0.02361 | extracted | met |
| carrier_trimmed | at least 35 dBc | 37.42 (sample 8) | 37.18 (sample 7) | 37.28 (sample 8) | extracted | met |
| ip1db | at least -16 dBm | -10 or better | -10 or better | -10 or better | extracted | met |
| dc_power | at most 20 mW | 17.01 | not judged | not judged | extracted | met |
| bias_startup | at most 5 % | 0.001274 | 0.002289 | 0.001022 | extracted | met |
| function_tt | at least -8 dB | -4.436 | not judged | not judged | extracted | met |
| function | at least -8 dB | -4.436 | -4.304 | -4.731 | extracted | met |
| fb_stability | at least 45 deg | 120.1 | 129.1 | 116.5 | extracted | met |
| cm_stability | at least 45 deg | 80.97 | 86.51 | 79.82 | extracted | met |
| model_agreement | at most 1 dB | 0.3921 | 0.5249 | 0.1321 | model and extracted | met |
| dac_loop_stability (own) | at least 45 deg | 79.36 | 81.52 | 74.9 | extracted | met |
| dac_step (own) | at most 0.75 mV | 0.6874 | 0.6728 | 0.719 | extracted | met |
| dac_range (own) | at least 10 mV | 10.55 | 10.25 | 11.07 | extracted | met |
| dac_step_passives (own) | at most 0.75 mV | 0.6933 | 0.6729 | 0.7377 | extracted | met |
| dac_range_passives (own) | at least 10 mV | 10.44 | 10.21 | 11.37 | extracted | met |
| quad_current (own) | at least 0.5 mA | 0.1719 | 0.06103 | 0.3139 | extracted | missed, pending |
| usb_gain_dac_cm (own) | at least -8 dB | -5.949 (dac_cm_error=0.02) | -5.944 (dac_cm_error=0.02) | -6.19 (dac_cm_error=0.02) | extracted | met |
| ip1db_dac_cm (own) | at least -16 dBm | -10 or better | -10 or better | -10 or better | extracted | met |
| usb_gain_skewed (own) | at least -8 dB | -5.234 | -5.168 | -5.683 | extracted | met |
| ip1db_skewed (own) | at least -16 dBm | -10 or better | -10 or better | -10 or better | extracted | met |
| model_gain (own) | at least -8 dB | -4.057 | -3.834 | -4.605 | model | met |
| model_s11 (own) | at most -10 dB | -14.04 | -14.01 | -13.96 | model | met |
| model_carrier (own) | at least 35 dBc | 37.98 | 37.75 | 37.06 | model | met |
| carrier_untrimmed (stretch) | none | 16.2 (sample 1) | 16.26 (sample 1) | 16.39 (sample 1) | extracted | measured (stretch) |
| carrier_trimmed_40 (stretch) | at least 40 dBc | 37.42 (sample 8) | 37.18 (sample 7) | 37.28 (sample 8) | extracted | missed (stretch), 12 of 30 samples outside |
| nf_dsb (stretch) | at most 12 dB | 7.41 | 6.967 | 8.005 | extracted | met (stretch) |
