# Crossed corners

The locked corners pair the slow process with the low supply and high R and C, and the fast process with the high supply and low R and C. The specification's ranges allow the other pairings too, so we ran each block's shortest bench once at four crossings, outside CI, with `make crossed` (benches/crossed.toml). The figures below are from the run after the postamp was drawn, with the postamp extracted from its layout and the other blocks as schematics. No block stopped working and no figure that a row binds was missed, so no row was added.

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | 0 C | low |
| ff_hot_1v62 | ff | 1.62 V | 70 C | low |
| ff_cold_rc_high | ff | 1.98 V | 0 C | high |
| ss_hot_1v98 | ss | 1.98 V | 70 C | high |

| Bench | Figure | ss_cold_rc_low | ff_hot_1v62 | ff_cold_rc_high | ss_hot_1v98 | Limit or target |
|---|---|---|---|---|---|---|
| noise | in_noise_na | 0.771 | 0.821 | 0.611 | 0.684 | at most 1 nA |
| stability | tia_pm_deg | 73.9 | 66.9 | 81.3 | 74.6 | at least 45 deg |
| stability | loop1_pm_deg, loop2_pm_deg | 62.9, 60.7 | 63.2, 61.8 | 45.6, 47.0 | 54.5, 56.0 | at least 45 deg |
| tia_op | rise at 1.8 uA, headroom below VDD (V) | 0.36, 1.03 | 0.40, 0.85 | 0.53, 0.99 | 0.51, 0.89 | rise below headroom |
| tia_ac | transimpedance, bandwidth | 166.7 kohm, 8.8 MHz | 183.5 kohm, 8.0 MHz | 241.4 kohm, 5.1 MHz | 235.3 kohm, 5.5 MHz | no peaking |
| diffamp_ac | gain, bandwidth | 6.82, 2.56 MHz | 7.19, 2.42 MHz | 6.39, 1.83 MHz | 7.51, 1.78 MHz | 6 to 8, 1.5 to 3 MHz |
| diffamp_ac | coupling corner, CMRR | 5.39 kHz, 57.6 dB | 6.39 kHz, 60.6 dB | 4.94 kHz, 55.5 dB | 2.99 kHz, 56.1 dB | 2 to 8 kHz, at least 26 dB |
| diffamp_settle | coupling nodes within 10 mV | 55.6 us | 77.9 us | 85.0 us | 92.3 us | 100 us |
| postamp_gain | LS1 gain, dark supply | 1.99, 13.2 uA | 2.07, 12.8 uA | 3.02, 13.3 uA | 2.43, 13.3 uA | |
| postamp_loop | loop 1, loop 2 crossover | 12.7, 8.6 kHz | 9.9, 7.8 kHz | 15.0, 9.8 kHz | 10.8, 8.1 kHz | 8 to 18 kHz |
| comparator_tran | hysteresis, rise and fall delay | 28.3 mV, 24.1, 22.8 ns | 32.4 mV, 24.8, 24.5 ns | 27.5 mV, 20.1, 24.7 ns | 32.8 mV, 27.3, 27.0 ns | |

The thinnest figures are the loop margins at the crossing of the fast process with high R and C at 1.98 V, 45.6 and 47.0 degrees in the chain (stability) and 46.1 and 47.6 degrees for the postamp alone (postamp_loop). There loop 1 crosses over highest, at 15.0 kHz, because the high R of the level shift raises its gain. Before the postamp was drawn the same crossing gave 46.8 and 47.2 degrees on the schematic. The locked corners keep at least 54 degrees with the postamp extracted.
