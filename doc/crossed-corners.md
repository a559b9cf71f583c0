# Crossed corners

The locked corners pair the slow process with the low supply and high R and C, and the fast process with the high supply and low R and C. The specification's ranges allow the other pairings too, so we ran each block's shortest bench once at four crossings, outside CI, with `make crossed` (benches/crossed.toml, schematic). No block stopped working and no figure that a row binds was missed, so no row was added.

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | 0 C | low |
| ff_hot_1v62 | ff | 1.62 V | 70 C | low |
| ff_cold_rc_high | ff | 1.98 V | 0 C | high |
| ss_hot_1v98 | ss | 1.98 V | 70 C | high |

| Bench | Figure | ss_cold_rc_low | ff_hot_1v62 | ff_cold_rc_high | ss_hot_1v98 | Limit or target |
|---|---|---|---|---|---|---|
| noise | in_noise_na | 0.732 | 0.806 | 0.583 | 0.623 | at most 1 nA |
| stability | tia_pm_deg | 64.5 | 67.0 | 77.4 | 74.7 | at least 45 deg |
| stability | loop1_pm_deg, loop2_pm_deg | 65.2, 63.6 | 66.6, 64.6 | 46.8, 47.2 | 47.6, 46.9 | at least 45 deg |
| tia_op | rise at 1.8 uA, headroom below VDD (V) | 0.36, 1.03 | 0.40, 0.85 | 0.53, 0.99 | 0.51, 0.89 | rise below headroom |
| tia_ac | transimpedance, bandwidth | 166.7 kohm, 8.8 MHz | 183.5 kohm, 8.0 MHz | 241.4 kohm, 5.1 MHz | 235.3 kohm, 5.5 MHz | no peaking |
| diffamp_ac | gain, bandwidth | 6.82, 2.56 MHz | 7.19, 2.42 MHz | 6.39, 1.83 MHz | 7.51, 1.78 MHz | 6 to 8, 1.5 to 3 MHz |
| diffamp_ac | coupling corner, CMRR | 5.39 kHz, 57.6 dB | 6.39 kHz, 60.6 dB | 4.94 kHz, 55.5 dB | 2.99 kHz, 56.1 dB | 2 to 8 kHz, at least 26 dB |
| diffamp_settle | coupling nodes within 10 mV | 55.6 us | 77.9 us | 85.0 us | 92.3 us | 100 us |
| postamp_gain | LS1 gain, dark supply | 2.08, 11.7 uA | 2.16, 11.3 uA | 3.20, 11.8 uA | 2.69, 11.9 uA | |
| postamp_loop | loop 1, loop 2 crossover | 14.2, 9.5 kHz | 11.3, 8.7 kHz | 15.5, 10.6 kHz | 10.8, 8.7 kHz | 8 to 18 kHz |
| comparator_tran | hysteresis, rise and fall delay | 28.3 mV, 24.1, 22.7 ns | 32.4 mV, 24.8, 24.5 ns | 27.5 mV, 20.2, 24.6 ns | 32.8 mV, 27.3, 27.0 ns | |

The thinnest figures are the loop margins at the two crossings with high R and C at 1.98 V, 46.8 and 46.9 degrees, less than 2 degrees above the limit. We did not study their cause. The postamp's own locked row, which will judge the drawn loops, is taken at tt, ss_cold and ff_hot only, so these two crossings are the ones to repeat on the extracted postamp.
