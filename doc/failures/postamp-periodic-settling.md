# Loop 1 following the drift of IN at 200 nA

**Symptom.** With E on its diode node and the first chain's control path (0.56 V/V), chips200n at tt read settle_period_us 145.6 against 150. With the slope raised to 0.89 V/V and the OTA tail cut to 21 nA, tt read 127.8 us, but ss_hot printed no figure: ctl1 still differed by more than 5 mV from its value one pattern period later at 151 us, the last time that has a later period in the run (schematic).

**Cause.** The mean of IN, the output of the difference amplifier, drifts for a few hundred microseconds after power-up at 200 nA. At ss_hot, in a copy of the chips200n deck with more probes, the mean of IN over 10 us rose by 72 mV from one period to the next at 60 us and still by 25 mV at 140 us. Loop 1 follows that drift, and vr1 moved 8 mV from one period to the next at 140 us, which is 8.7 mV of ctl1 at 0.89 V/V. The drift belongs to the difference amplifier, so the postamp can only make ctl1 move less for the same change of threshold.

**Fix.** For the settle row (chips20n), attempt 10 below. The last stage and its replica now take their gate bias from their own copy of the bias mirror, and the 1 Mohm low-pass from PB is gone. At power-up that low-pass had held PB high (see Power-up of PB below), and with PB free the chips20n bench reads settle_us 127.3 us at ss_cold, 123.6 at tt, 125.2 at ss_hot, 105.8 at ff_cold and 97.3 at ff_hot, with zero chip errors and zero glitches (schematic). The cost is on the noise row. It reads 0.864 nA at ff_hot (noise bench, schematic) against 0.828 nA in the sign-off run, because PB's own noise no longer reaches the last stage, where it had cancelled part of the same noise arriving at OUT through the earlier stages.

The periodic rows stay open. In chips200n, settle_period_us reads 140.5 us at ss_cold, 136.4 at ss_hot and 141.9 at ff_cold, but no figure is printed at tt (ctl1 moves 10.8 mV in one period from 151 us) and at ff_hot (7.3 mV). In chips2u it reads 102.3 us at tt, 145.3 at ss_cold and 85.0 at ff_cold, with no figure at ss_hot (6.4 mV) and ff_hot (5.1 mV). All are from the schematic. Loop 2 is settled by then, and the figure is set by loop 1 following the drift of IN.

## Attempts

All figures are from the schematic. Rows 8, 9, 11 and 12 were run in a copy of the bench deck with more probes, at ss_cold only, and row 13 in such a copy of chips200n and chips2u.

| Attempt | Change | chips200n settle_period_us, tt / ss_hot | chips20n settle_us, ss_cold |
|---|---|---|---|
| 1 | 0.56 V/V, 42 nA tail, E on a plain PMOS diode | 145.6 / not run | not run |
| 2 | 0.89 V/V, 21 nA tail | 127.8 / no figure | 75.6 |
| 3 | 2.9 V/V, 6 nA tail, E on a copy of the control path sunk by 0.47 uA | 82.7 / 129.3 | 152.7 |
| 4 | as 3 with a 14 nA tail and 7 Mohm in each source of the OTA pair | not run / 149.1 | 170.8 |
| 5 | as 3 with the copy sunk by 0.44 uA | 82.3 / 109.1 | 117.4 |
| 6 | 0.56 V/V, 42 nA tail, E on a plain PMOS diode of 2 uA, last stage and comparator on a low-passed PB | 146.0 / no figure | 173.4 (sign-off run) |
| 7 | as 6 with the difference amplifier's power-up window halved | not run | 173.2 |
| 8 | as 6 with a third PMOS (W 40, L 10) beside loop 2's OTA pair, gated by omirror1, to take loop 2's tail while loop 1's OTA is saturated | not run | 144.4 |
| 9 | as 6 with the last stage and its replica on their own copy of the bias mirror at half current (W 2 and 4 um) | not run | 127.8 |
| 10 | as 9 at full current (W 4 and 8 um, 1 uA), kept | no figure / 136.4 | 127.3 |
| 11 | as 6 with the low-pass from PB at 10 Mohm and 0.63 pF | not run | 139.4 |
| 12 | as 6 with the low-pass from PB at 3 Mohm and 2.1 pF | not run | 141.5 |
| 13 | as 10 with the difference amplifier's window node pulled down through a 40 nA limit onto 0.5 pF, so its NMOS switches open over about 25 us | no figure / not run | not run |

In attempts 3, 4, 6 and 7 loop 2 set the figure. While loop 1 came in, gout1 sat off its set-point and loop 2 ran away by 40 to 80 mV of ctl2, then took 70 to 90 us to come back. In attempt 4 the degenerated pair gave a small current for the moderate errors of start-up, and ctl1 took until 115 us. Attempt 5 brings ctl1 closer to its final value at power-up at the slow corners (ebase1 8 mV under the settled ctl1 at ss_cold, 4 mV over at tt, about 30 mV over at the fast corners), so loop 1 settles before loop 2 has run far.

In attempt 6 at ss_cold (chips20n) ctl1 is within 5 mV of its mean from 98 us on, but while sense1 was still 376 mV off at 50 us, after the difference amplifier's power-up window, ctl2 ran from 0.44 to 0.62 V and came back only at 173 us.

In attempt 8 the hold acted too late. While loop 1 was far off, sense2 and filt2 fell below 0.1 V, so filt2 was the lowest gate on the tail and kept the current. ctl2 still ran from 0.44 to 0.58 V. The wide gate also loads omirror1 and moved ctl1 at power-up.

## Power-up of PB

At ss_cold, in chips20n with attempt 6, every stage on PB is starved until about 65 us. PB falls from VDD only once NB is up, about 20 us into the run, and it was still 33 mV above its settled 0.486 V at 50 us and 6 mV above at 65 us. The low-pass of the last stage (1 Mohm to pb_last, 6.3 pF to VDD) caused the slow tail. pb_last lagged PB by 237 mV at 50 us, so 0.24 uA flowed back into PB through the resistor, and the comparator's low-pass of the same size added 0.19 uA, against the 1 uA of the bias mirror. The LS1 loads run from PB and its tails from NB, so a few millivolts on PB move sense1 far off setp1. sense1 sat below 0.15 V until 60 us, loop 1 moved to meet it, and loop 2 ran away behind it. These figures come from the probed copy of the deck. With XPLR shorted in the same copy, as a check and not as a design, settle_us fell to 138.9 us.

In attempt 10, PB is 8 mV above its settled level at 50 us at ss_cold (probed copy). In the chips20n run, sense1 is on setp1 by 60 us and ctl2 still overshoots, to 0.593 V at 75 us against 0.618 V at 90 us before, and it is back inside the band at 127 us. In attempt 9, with half-size copies, pb_last sat 20 mV above PB, so the last stage ran at about half its current, and we kept the full copies. A variant with the 1 Mohm low-pass kept behind the copy read the same 127.3 us (chips20n, ss_cold) and 0.863 nA on the noise row at ff_hot, so the resistor was dropped. Attempts 11 and 12 keep pb_last on PB and cut the current fed back into PB at power-up. In a probed copy of the noise deck at ff_hot they read 0.847 and 0.836 nA, against 0.827 nA for attempt 6 and 0.858 nA for attempt 10, but they leave less margin to 150 us.

## With the postamp drawn

With the postamp extracted, its last stage clamped and the comparator on its own bias (notes on the drawn wire load and on the slow rise of OUT), the sign-off run gave settle 91.6 to 137.4 us over the five corners (worst at ss_hot) and settle_2u 93.8 to 139.1 us, both met. settle_200n still prints no figure at ss_hot, where ctl1 moves 21.9 mV in one pattern period from 151 us, and gives 92.1 to 146.6 us at the other corners.

## Open points

- The drift of IN at 200 nA and 2 uA is the difference amplifier's. In a probed copy of chips200n at tt, IN sat 66 mV above its final mean just after the power-up window in attempt 10 and 30 mV below it in attempt 6. The window closes at a different time in the two runs, so the coupling nodes may be keeping the TIA outputs' instantaneous value when the switches open. That would also explain why the sign of the drift changes from run to run. A window that opens its switches slowly should average the pattern. Attempt 13 tried that for the NMOS switches. It cut the change of ctl1 over one period from 151 us to 8.1 mV at tt and 5.0 mV at ff_hot in chips200n, and to 5.9 mV at ss_hot in chips2u, so no figure was printed in any of the three. The PMOS gates were still 36 mV above their settled level when the window began to close (tt, chips200n), so part of the drift is the slow settling of the gate bias itself, which the window does not wait for.
- Loop 2 still runs away by about 100 mV of ctl2 while loop 1 comes in. A hold has to act on the tail current or on XO2T's gate, since at these errors filt2 wins over any gate placed beside the pair.
- Every figure before the section on the drawn postamp is from the schematic.
