# Loop 1 following the drift of IN at 200 nA

**Symptom.** With E on its diode node and the first chain's control path (0.56 V/V), chips200n at tt read settle_period_us 145.6 against 150. With the slope raised to 0.89 V/V and the OTA tail cut to 21 nA, tt read 127.8 us, but ss_hot printed no figure: ctl1 still differed by more than 5 mV from its value one pattern period later at 151 us, the last time that has a later period in the run (schematic).

**Cause.** The mean of IN, the output of the difference amplifier, drifts for a few hundred microseconds after power-up at 200 nA. At ss_hot, in a copy of the chips200n deck with more probes, the mean of IN over 10 us rose by 72 mV from one period to the next at 60 us and still by 25 mV at 140 us. Loop 1 follows that drift, and vr1 moved 8 mV from one period to the next at 140 us, which is 8.7 mV of ctl1 at 0.89 V/V. The drift belongs to the difference amplifier, so the postamp can only make ctl1 move less for the same change of threshold.

**Fix.** vr1 is now set by a 1.2 Mohm resistor to VSS without the diode, and XV1C has 200 kohm of degeneration. The slope is 2.8 to 3.0 V/V at every corner (DC sweep of the control path, schematic). The loop gain rose by the same factor, so the OTA tail fell to 6 nA (five W 1 L 20 devices in series, because narrower devices give no less current, and W 0.42 L 20 stops ngspice at ss with a model parameter error). A 6 nA tail slews E at only 0.6 mV/us, so E returns to a diode-connected copy of XV1C and XV1RC fed with about the current of XV1C. ctl1 then starts within about 30 mV of where it settles.

## Attempts

All figures are from the schematic.

| Attempt | Loop 1 | chips200n settle_period_us, tt / ss_hot | chips20n settle_us, ss_cold |
|---|---|---|---|
| 1 | 0.56 V/V, 42 nA tail, E on a plain PMOS diode | 145.6 / not run | not run |
| 2 | 0.89 V/V, 21 nA tail | 127.8 / no figure | 75.6 |
| 3 | 2.9 V/V, 6 nA tail, E on a copy of the control path sunk by 0.47 uA | 82.7 / 129.3 | 152.7 |
| 4 | as 3 with a 14 nA tail and 7 Mohm in each source of the OTA pair | not run / 149.1 | 170.8 |
| 5 | as 3 with the copy sunk by 0.44 uA | 82.3 / 109.1 | 117.4 |

In attempts 3 and 4 loop 2 set the figure. While loop 1 came in, gout1 sat off its set-point and loop 2 ran away by 40 to 80 mV of ctl2, then took 70 to 90 us to come back. In attempt 4 the degenerated pair gave a small current for the moderate errors of start-up, and ctl1 took until 115 us. Attempt 5 brings ctl1 closer to its final value at power-up at the slow corners (ebase1 8 mV under the settled ctl1 at ss_cold, 4 mV over at tt, about 30 mV over at the fast corners), so loop 1 settles before loop 2 has run far.

With attempt 5 the settling figures are:

| Bench | Corner | Figure | Value (us) |
|---|---|---|---|
| chips20n | tt | settle_us | 97.4 |
| chips20n | ss_cold | settle_us | 117.4 |
| chips200n | tt | settle_period_us | 82.3 |
| chips200n | ss_hot | settle_period_us | 109.1 |
| chips2u | tt | settle_period_us | 73.2 |
| chips2u | ff_hot | settle_period_us | 134.3 |

## Open points

- The drift of IN at 200 nA is the difference amplifier's. Once its coupling nodes settle faster, loop 1 can go back to a gentler slope and a larger tail.
- ebase1 follows ctl1 within about 30 mV over the corners. Its error comes from the sink current, which is set from NB while the current of XV1C is set by vr1 across XV1RV.
- chips2u at ff_hot reads 134.3 us, the least margin of the six.
- The steep slope also turns any error of ebase1 against VDD into threshold, which costs a chip in supply_step at ss_cold (see the note on supply steps).
