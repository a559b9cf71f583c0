# Loop 1 following the drift of IN at 200 nA

**Symptom.** With E on its diode node and the first chain's control path (0.56 V/V), chips200n at tt read settle_period_us 145.6 against 150. With the slope raised to 0.89 V/V and the OTA tail cut to 21 nA, tt read 127.8 us, but ss_hot printed no figure: ctl1 still differed by more than 5 mV from its value one pattern period later at 151 us, the last time that has a later period in the run (schematic).

**Cause.** The mean of IN, the output of the difference amplifier, drifts for a few hundred microseconds after power-up at 200 nA. At ss_hot, in a copy of the chips200n deck with more probes, the mean of IN over 10 us rose by 72 mV from one period to the next at 60 us and still by 25 mV at 140 us. Loop 1 follows that drift, and vr1 moved 8 mV from one period to the next at 140 us, which is 8.7 mV of ctl1 at 0.89 V/V. The drift belongs to the difference amplifier, so the postamp can only make ctl1 move less for the same change of threshold.

**Fix.** Not found yet. Attempt 5 below met every settling figure, but its steep slope multiplied the noise of E's return node against VDD, and with the last stage's feedback through the bias lines removed (see that note) the noise row still read 1.06 nA at ff_hot in the same configuration. The postamp keeps the first chain's control path (0.56 V/V, 42 nA tail) with E on a plain PMOS diode of 2 uA, which meets the noise and supply-step rows, and the settling rows stand open with the figures of the sign-off run: settle 173.4 us at ss_cold, and settle_period_us missing at ss_hot and ff_cold (200 nA) and at ss_hot and ff_hot (2 uA).

## Attempts

All figures are from the schematic.

| Attempt | Loop 1 | chips200n settle_period_us, tt / ss_hot | chips20n settle_us, ss_cold |
|---|---|---|---|
| 1 | 0.56 V/V, 42 nA tail, E on a plain PMOS diode | 145.6 / not run | not run |
| 2 | 0.89 V/V, 21 nA tail | 127.8 / no figure | 75.6 |
| 3 | 2.9 V/V, 6 nA tail, E on a copy of the control path sunk by 0.47 uA | 82.7 / 129.3 | 152.7 |
| 4 | as 3 with a 14 nA tail and 7 Mohm in each source of the OTA pair | not run / 149.1 | 170.8 |
| 5 | as 3 with the copy sunk by 0.44 uA | 82.3 / 109.1 | 117.4 |
| 6 | 0.56 V/V, 42 nA tail, E on a plain PMOS diode of 2 uA, last stage and comparator on a low-passed PB | 146.0 / no figure | 173.4 (sign-off run) |
| 7 | as 6 with the difference amplifier's power-up window halved | not run | 173.2 |

In attempts 3, 4, 6 and 7 loop 2 set the figure. While loop 1 came in, gout1 sat off its set-point and loop 2 ran away by 40 to 80 mV of ctl2, then took 70 to 90 us to come back. In attempt 4 the degenerated pair gave a small current for the moderate errors of start-up, and ctl1 took until 115 us. Attempt 5 brings ctl1 closer to its final value at power-up at the slow corners (ebase1 8 mV under the settled ctl1 at ss_cold, 4 mV over at tt, about 30 mV over at the fast corners), so loop 1 settles before loop 2 has run far.

In attempt 6 at ss_cold (chips20n) ctl1 is within 5 mV of its mean from 98 us on, but while sense1 was still 376 mV off at 50 us, after the difference amplifier's power-up window, ctl2 ran from 0.44 to 0.62 V and came back only at 173 us.

## Open points

- The drift of IN at 200 nA is the difference amplifier's. Once its coupling nodes settle faster, loop 1 can take a steeper slope again without the noise of its return node.
- Loop 2 runs away while loop 1 comes in. Holding loop 2 until loop 1 is near its set-point, or a loop 2 that slews less for large errors, are the next candidates.
- Every figure here is from the schematic.
