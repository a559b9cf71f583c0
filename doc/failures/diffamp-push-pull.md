# Difference amplifier as a push-pull inverter pair

**Symptom.** The push-pull pair of the revised plan, with its gates sharing one coupling node per side, loses the sign of the signal at ss_cold on the 2 uA row. On a "1" chip at the end of a two-chip run the inputs carry +0.32 V of common mode with 0.24 V differential. The shared PMOS source node then rises to the rail, both diodes cut off and the chip is lost. The stack of a PMOS Vsg and an NMOS Vgs leaves only 0.27 V for both starving devices at 1.62 V and 0 C.

**Cause.** With shared gates the two starving devices split the room between VDD - Vsg and Vgs. Positive common mode moves that room from the PMOS starving device to the NMOS one, and 0.32 V is more than the PMOS starving device has at rest.

**Fix.** The block is the split-gate push-pull pair of attempt 3 with two changes to the bias of the coupling nodes (attempts 4 and 5 below):

- The diode of each PMOS-gate bias inverter, and of its replica, is current-limited to 0.75 of the inverter's sink current. When a PMOS gate rises more than about 25 mV, the bias output falls and the NMOS active resistor pulls the gate back with a quarter of the sink current instead of nanoamperes. This is what keeps the clipped lit TIA from pumping the PMOS gates on the 2 uA row.
- A power-up window ties every coupling node to its bias inverter output through MOS switches until a 1 pF timing capacitor, held at VDD by a fast supply ramp, has been discharged by 40 nA (35 to 75 us over corners). A slow ramp never opens the window, because the coupling nodes then follow the ramp.

## Split-gate pair

We coupled and biased the NMOS and PMOS gates of each inverter apart (2.5 pF each, 5 pF a side), so that the PMOS gates can sit low enough for the PMOS source node to rest 0.3 to 0.45 V below VDD. The two inverters share a PMOS starving source and an NMOS starving sink from the local beta multiplier, the diodes (W 2, L 4) are mirrored into OUT through the poly load to the diode reference as before, and each gate has its own bias inverter (a copy of the pair's device at its density, with a diode beside it) and an NMOS active resistor. The large-signal figures come from a step test of our own: after the operating point both inputs step to the four combinations of ±0.32 V common mode and ±0.24 V differential, and OUT is compared with its rest level.

| Attempt | Change | Result (schematic) |
|---|---|---|
| 1 | Pair PMOS 100/1, NMOS 40/1, bias copies at L = 4, PMOS active resistors | PMOS resistor replica had no room (body at VDD), and the L = 4 copies set the PMOS gates so high that the PMOS source node sat 16 mV below VDD at ss_cold, with the pair off |
| 2 | Equal L for the pair and its copies (96/1, 48/1, 6/1, 4/1), NMOS active resistors, 2.0 uA source, 1.5 then 1.0 uA sink | Sign held in all four cases at every corner. With a 1.5 uA sink OUT moved only +14 and -21 mV at +0.32 V common mode (ss_cold) because the diodes carry a small difference of two large currents. With 1.0 uA, OUT moved at least 0.13 V. Gain 6.16 to 7.25 (diffamp_ac), but diffamp_noise gave 57 nV/rtHz and the noise row 0.882 nA at ff_hot |
| 3 | 150 kohm poly under the diodes and their copies, 2.4 uA source and 1.2 uA sink, NMOS source node raised to 0.37 V at ss_cold | Every small-signal target met (table below). The coupling nodes settle slowly and errors_2u fails with 228 chips at ss_cold |
| 4 | PMOS-gate bias diodes current-limited to 0.75 of the sink current, replica diode limited alike | errors_2u met at ss_cold with 0 chips. The PMOS gates settle to 10 mV in 75 us at tt, but the NMOS gates need more than 200 us at ss_cold and ss_hot, because the beta multiplier starts only about 15 us into the ramp and the last 80 mV decay with the coupling time constant. The inverter gain rose to about 2.4 and the coupling corner to 10 kHz at ff_cold |
| 5 | Attempt 4 with a power-up window (switches from each coupling node to its bias output), a wider replica diode XM25 (W 40) for the corner | Every target met (second table below) |

Figures of attempt 3, all schematic:

| Figure | Value | Bench | Corner |
|---|---|---|---|
| differential gain | 6.49 to 7.36 | diffamp_ac | all five |
| bandwidth | 1.74 to 2.61 MHz | diffamp_ac | all five |
| coupling corner | 2.30 to 6.37 kHz | diffamp_ac | all five |
| CMRR, 100 kHz to 1 MHz | at least 53.4 dB | diffamp_ac | all five |
| supply current | 5.15 uA | diffamp_ac | tt |
| input noise at 500 kHz | 42.9 nV/rtHz | diffamp_noise | tt |
| noise row | 0.827, 0.791, 0.697 nA | noise | ff_hot, ff_cold, tt |
| TIA phase margin | 67.6 deg | stability | ff_cold |
| OUT at the 50 mV supply step | 2.9 mV peak, 0.6 mV after 5 us | diffamp_settle | tt |
| last exit of a PMOS gate from 10 mV | 386 us | diffamp_settle | tt |
| start-up, 1 us and 1 ms ramps | 133 and 3.0 mV | diffamp_settle | tt |
| chip errors at 2 uA | 228 | chips2u | ss_cold |

The noise, margin and supply-step figures were better than those of the NMOS pair, and the large-signal sign held in the step test at every corner. What failed in attempt 3 was the bias of the PMOS gates. At power-up the TIA outputs rise to VDD - 0.95 V and carry the PMOS gates with them, about 0.45 V above their bias point. An NMOS active resistor conducts only nanoamperes in that direction, because its source is the bias inverter's output. That inverter (input device in parallel with a diode, fed by a sink) moves its output by only n kT/q ln 2 when its input turns off, so it never turns the resistor on hard. The PMOS gates then need about 400 us to settle, well past the 150 us at which chips are scored. The clipped lit TIA pushes them the same way on the 2 uA row. A PMOS active resistor would conduct in that direction, but its replica has no room with its body at VDD and its source near 0.3 V.

In attempt 5 we first also switched the diode limits off during the window, to pull the PMOS gates down with the whole sink current. That took about 80 nA off the poly under bias_top, which rose by 0.2 V and moved the gates' target with it, so the limits stay on. The NMOS-side switches are transmission gates, because at ss_cold a PMOS switch alone is barely on at 0.96 V.

Figures of attempt 5, all schematic:

| Figure | Value | Bench | Corner |
|---|---|---|---|
| differential gain | 6.50 to 7.38 | diffamp_ac | all five |
| bandwidth | 1.74 to 2.61 MHz | diffamp_ac | all five |
| coupling corner | 2.89 to 7.67 kHz | diffamp_ac | all five |
| CMRR, 100 kHz to 1 MHz | at least 53.6 dB | diffamp_ac | all five |
| supply current | 5.23 uA | diffamp_ac | tt |
| input noise at 500 kHz | 42.8 nV/rtHz | diffamp_noise | tt |
| noise row | 0.826, 0.795, 0.698 nA | noise | ff_hot, ff_cold, tt |
| TIA phase margin | 67.2 deg | stability | ff_cold |
| last exit of a coupling node from 10 mV | 45 to 85 us (58.8 at tt, 84.7 at ss_hot) | diffamp_settle | all five |
| start-up, 1 us ramp | at most 0.64 mV | diffamp_settle | all five |
| start-up, 1 ms ramp | at most 2.1 mV (ss_hot) | diffamp_settle | all five |
| OUT at the 50 mV supply step | at most 3.5 mV peak, 0.74 mV after 5 us | diffamp_settle | all five |

The chain with this block, all schematic:

| Bench | Corner | Chip errors | Other figures |
|---|---|---|---|
| chips2u | ss_cold | 0 | settle_period_us 128.3 |
| chips2u | ss_hot | 0 | settle_period_us 126.5 |
| chips2u | ff_hot | 0 | settle_period_us not printed (ctl1 moves 5.3 mV in one period) |
| chips2u | tt | 0 | settle_period_us 73.5 |
| chips200n | tt | 0 | pwd_pct 7.29, settle_period_us 107.8 |
| chips20n | tt | 0 | glitches 0, settle_us 101.7 |
| chips20n | ss_cold | 0 | glitches 0, settle_us 128.3 |

At ff_hot on the 2 uA row, loop 1's control still moves 5.3 mV between 151 us and one pattern later, so the periodic settling figure of chips2u is not printed there (band 5 mV). The NMOS pair gave 21.3 mV in the same deck at ff_hot (schematic), so this is the postamp loop's slow drift and not the new bias.
