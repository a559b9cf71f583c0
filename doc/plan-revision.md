# Revised plan: difference amplifier, gain stages and decision

The first chain met every row but noise on the schematic, with three blocks that differ from the specification's topologies. This note is the changed part of the receiver plan. Everything not named here (bias mirror, TIA topology, loop structure, OTAs, loop filters, benches of the locked table) stays as built.

## Front end noise

The noise row read 1.123 nA rms at ff_hot. R_f of both TIAs gives 0.77 nA of it, the difference amplifier about 0.69 nA (pair 0.51, active resistors 0.34, bias inverters 0.32), the TIA sinks 0.47 nA and the TIA input devices 0.22 nA.

- R_f rises from 200 to 270 kohm nominal (ZT about 200 kohm). Its own share falls by the square root of the ratio and every later source falls by the ratio, because each is divided by a larger transimpedance. The dark TIA at the 2 uA row then rises 1.8 uA x 270 kohm x 1.14 (ss_hot) = 0.55 V. It rests 0.96 V below VDD at tt and 1.03 V at ss_cold (tia_op on the first chain), so about 0.4 V stays across the input device.
- The feedback capacitor rises from 25 to 52 fF so that the TIA's phase margin stays well above 45 degrees at ff_cold with 0, 0.3 and 1.8 uA of DC input, also with the larger input capacitance of the push-pull pair on the TIA output (review fault 3 below).
- Expected noise at ff_hot with the new difference amplifier: R_f 0.66, TIA sinks 0.35, difference amplifier about 0.4, TIA input devices 0.17, total about 0.86 nA.

## Difference amplifier

- The coupling (5 pF of MIM on each side), the bias inverters with their active resistors, and the resistor replica stay.
- The signal path becomes a pair of push-pull inverters (Section III-B of "Design of an integrated optical receiver in a standard CMOS process"). Each coupling node drives the gates of one NMOS and one PMOS whose drains form that side's output. The two inverters share one PMOS starving source and one NMOS starving sink, so their total current is fixed and the diffusion tail, which arrives as common mode, is rejected ahead of the gain wherever the starving devices stay saturated.
- Each side's output is loaded by an NMOS diode that limits the gain (the paper's "loaded with NMOS transistors to decrease the gain") and carries the difference of the two starving currents. The two diodes are mirrored into OUT, one side directly and the other through a PMOS mirror, which is the single-ended conversion. OUT is held at its present level (an NMOS gate-source voltage, near 0.6 V at tt) by a poly resistor to a diode reference, as now, and the gain from the differential input to OUT is 6 to 8.
- The bias inverters become scaled copies of one half of the pair, so that the coupling nodes sit at the pair's switching threshold.
- Each input device pair carries about 0.8 uA. In weak inversion both devices give gm, so the pair's input noise is about 15 nV/rtHz a side and 21 nV/rtHz differential, against 45 nV/rtHz for the NMOS pair. The block stays within 6 uA at tt.
- The bias inverter devices grow in area, since their flicker noise reaches the coupling nodes below the loop corner.

## Gain stages of the postamp

- Every gain stage (G1a, G1b, G1c, G2a and the last stage) becomes a current-starved push-pull inverter: a PMOS starving device gated by PB, a PMOS and an NMOS input device, an NMOS starving device gated by NB, and an NMOS diode from the output to VSS that limits the gain to about 2.5 to 3 (Section III-C of the same paper). An operating point at ss, 0 C and 1.62 V in the review of the first chain showed such a stage carrying 0.17 uA with both starving devices at 35 to 40 mV, and wider input devices keep the starving devices saturated.
- Each replica (setp1, setp2, REF) is an exact copy of the stage that it sets, input tied to output.
- The level shifts keep their structure (a multi-tanh doublet in loop 1, a degenerated PMOS pair in loop 2), but the common node of their load resistors is taken from a copy of the next inverter, so that the sensed nodes rest at the inverter threshold and track it over corners and supply.
- The class-A stages, their low clamps and the clamp bias are removed, since a starved stage limits by itself.
- The small-signal gain from IN to OUT stays at least 60 dB and each stage above 10 MHz in the dark, at about 0.3 uA a stage.

## Decision

- The postamp ends at its last limiting stage. OUT is that stage's output and REF the threshold of its replica. The rail-to-rail output stage and the two inverters ahead of OUT are removed, so the comparator alone turns the limited swing into CMOS levels.
- OUT swings from near VSS to a diode voltage above REF (asymmetric, about +0.1 and -0.3 V about REF). The comparator keeps its PMOS input pair with cross-coupled NMOS loads. Its hysteresis is sized against the rms noise at its input from .noise, and its offset and hysteresis must stay inside OUT's levels under mismatch (out_levels).

## Supply steps

A step of some tens of millivolts on VDD within a microsecond must not cost chips. The paths and the changes:
- E of each loop returns wholly to the rail that its control device refers to, so a step does not move the control device's gate-source voltage.
- The gain stages and their replicas move together with VDD, and the level shifts' common nodes come from a copy of the next inverter (above), so a step does not open an offset between a sensed node and its set-point.
- The TIA rest levels follow VDD on both sides, so a step reaches the difference amplifier as common mode, which its shared starving devices reject.

## Rows of the project's own configuration

| Row | Figure | Limit | Corners |
|---|---|---|---|
| glitches | pulses of CHIP shorter than half a chip in the scored window, 20 nA with the injected noise | 0 | all |
| supply_step | chip errors at 20 nA with the injected noise and a 50 mV step of VDD with 1 us edges at 200 us, back at 300 us, toward the middle of the supply range | 0 | all |
| startup | largest deviation of the self-biased nodes from their operating point after a 1 us and a 1 ms supply ramp | 10 mV | all |
| settle_200n, settle_2u | time after which each control voltage repeats itself one PRBS7 period later within 5 mV, with the loop range checks of the settle row | 150 us | all |
| out_levels | margin of OUT's high and low levels over the comparator's trip points (REF plus offset, plus or minus half the hysteresis), 20 nA steps about the mean, per mismatch sample | at least 0 mV | 30 samples at tt |

## Run time

A chain transient took 195 CPU-seconds at tt on this machine (chips200n, first chain), 8% over the 3 CPU-minutes that the architecture allows each. The removed output stage and clamps take out some fast nodes, and the transient's largest step is the other lever. The supply-step bench adds five chain transients. The start-up bench runs the receiver in the dark, where little switches: both of its ramps took 55 CPU-seconds together at tt. out_levels adds 30 short transients.

## Review of this plan

One reviewer who had no part in the plan worked cases through it with the kit's models (plain decks, schematic). Its four faults and what we changed:

| # | Severity | Failing case | Change |
|---|---|---|---|
| R1 | high | A current-starved push-pull stage whose starving devices are saturated has no low-frequency gain, since both branch currents are fixed and the diode carries their difference. One stage into an identical one gave -9.0 dB at tt and -11.1 dB at ff_hot (inputs 8/0.5 and 4/0.5 um), and only the sizes whose starving devices fall into triode at ss_cold gave gain there (+5.9 dB). Decoupling the starving nodes would need about 20 pF a stage. | Up to three recorded attempts at a starved stage with gain at every corner. If none serves, the class-A stages stay and the item stands open as gain_inverters. The end of the postamp, the supply step and the settling changes go ahead either way. |
| R2 | high | The lit signal is one-sided, so half of it is common mode too. At ss_cold on the 2 uA row a lit chip after a two-chip run puts +0.32 V of common mode with 0.24 V differential on the pair, the shared PMOS source falls to 10 mV and both diodes cut off (200/0.5 and 80/0.5 um inputs). About 0.27 V is left for both starving devices there. | The pair must pass plus and minus 0.32 V of common mode with 0.24 V differential at ss_cold, for example with the gates of each inverter coupled and biased apart, which frees the stack from the sum of both gate-source voltages. errors_2u at ss_cold decides. If no push-pull pair holds after three recorded attempts, the NMOS pair stays and the item stands open as diffamp_push_pull. |
| R3 | medium | With 270 kohm and 25 fF the TIA margin is 46.5 degrees at ff_cold, and 0.3 pF more on each TIA output, about what the new pair adds through 5 pF, takes it to 42.5 degrees. | 52 fF across R_f, 61.3 degrees at ff_cold with the present load (stability, schematic). |
| R4 | low | 195 CPU-seconds a chain transient is already over the 3 CPU-minute cap, and a 1.2 ms start-up run of the whole chain at the same rate would take about 580 CPU-seconds. | The start-up run is in the dark and costs 55 CPU-seconds for both ramps. The chain transients are timed again once the blocks land. |

The reviewer also found these holding: the dark TIA stays linear at 1.8 uA with 270 kohm at ss_hot (0.45 V left across the input device), the push-pull pair keeps the sign at every common mode at ff_hot, and the present beta multiplier reaches the same point with 1 us and 1 ms ramps at tt, ss_cold, ff_cold and ff_hot.

## Revision with the drawn postamp

Drawing the postamp added 35 to 86 fF of wire to its fast nodes and showed three paths from OUT back into the shared bias lines. The changes, as built:

- The last stage (G2c) and its replica have a low clamp, one NMOS follower a unit from VDD with its gate on vclamp_last, so OUT's low level during data stays near 130 mV under the set-point instead of falling toward VSS. vclamp_last comes from a copy of the clamp bias (a follower over a half unit of G2c). Without it OUT had to rise about 0.5 V over REF on 0.54 uA, and pwd_200n read 16.2% at tt with the postamp extracted.
- The last stage, its replica and the clamp bias take their PMOS gate bias from pb_last, a copy of the bias block's PB branch (an NMOS on NB and a PMOS diode, 1 uA, with 6.3 pF to VDD), not from PB. A 1 Mohm low-pass from PB held PB up at power-up and starved every stage on PB while the loops came in.
- The comparator makes its own PMOS bias the same way, from NB through 1 Mohm and 2 pF, and leaves its PB port unused. With the clamp, OUT rests in its linear range in the dark, and the comparator's tail follows it. Through PB that cost 10 deg of loop margin at ss_cold, and straight from NB it doubled the ripple of ctl1 and ctl2, because both loop capacitors return to nodes that NB sets.
- F of loop 1 is drawn as 0.3 pF so that with its wire it keeps 0.45 pF.
- The supply current rises from 31.8 to 34.8 uA at tt.

One reviewer who had no part in these changes worked cases through them (plain decks and `signoff sim --schematic`, with mismatch where stated). Its one fault:

| # | Severity | Failing case | Change |
|---|---|---|---|
| V1 | medium | In the dark OUT rests in its linear range, 100 mV under REF at ss_cold but only 26.6 mV under at ff_hot, against a falling trip point of -17.3 mV there. Loop 2 senses sense2, so the mismatch of G2a, G2b and G2c reaches OUT amplified, with a sigma of 35 to 43 mV over 30 samples. CHIP rests high without light in 1, 1, 4 and 6 of 30 samples at tt, ss_cold, ff_cold and ff_hot. No row scores the dark. | None yet. The item stands open as dark_rest in signoff/pending. |

The reviewer found these holding: pb_last, vclamp_last, clampref_last, the comparator's pb_local and nb_local and OUT reach their operating point within 0.81 mV after 1 us and 1 ms ramps at ss_cold and ff_hot (these nodes now join the startup row); OUT's levels at 20 nA clear the trip points by at least 73.9 mV at ss_cold and 66.2 mV at ff_hot over 30 samples; the offset referred from OUT against REF is at most 1.98 nA at 3 sigma (ff_hot); the supply step costs no chip at ss_cold and ff_hot; the supply is 33.4 to 35.8 uA at those corners; and no node is left undefined by the comparator's unused PB port.
