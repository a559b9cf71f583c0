# sustaindownlink datasheet

The receiver turns the photocurrents of a two-grid SML detector into Manchester chips at 1 Mchip/s. Two identical TIAs feed a push-pull inverter-pair difference amplifier, a limiting postamplifier with two replica-bias loops and a comparator with hysteresis. It is built on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the SKY130 PDK, and every stage runs near weak inversion from one 1 uA bench current.

## Pins of sdl_receiver

| Pin | Direction | Description |
|---|---|---|
| PD_LIT | input | cathode of the lit grid; the photocurrent is drawn out of it |
| PD_DARK | input | cathode of the masked grid |
| IBIAS | input | 1 uA bench current from VDD |
| CHIP | output | received chips, CMOS levels, high for a lit chip |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Chip rate | 1 Mchip/s, Manchester (a one is sent low then high) |
| Detector | 0.041 A/W, 149 fF per grid, diffusion tail common to both grids |
| Photocurrent | 20 nA to 2 uA peak-to-peak differential |
| Load on CHIP | a kit inverter and 10 fF |

## Results

Every figure below comes from one `signoff run signoff/downlink.toml` on this machine, with the postamp extracted from its layout (Magic, capacitance only) and the TIAs, difference amplifier, comparator and bias block as schematics with estimated wire loads. The model rows come from the model bench of the same run, whose block benches use the same netlists. The drawn postamp's own rows come from `signoff run signoff/postamp.toml`. The last rows are our own, from the design review and the model. The table is the README's.

| Row | Limit | Result (worst corner) | Netlist | Bench |
|---|---|---|---|---|
| receive_tt: PRBS7 at 200 nA received, tt | 0 chip errors | 0 | postamp extracted | chips200n |
| receive: the same at every corner | 0 chip errors | 0 at all five corners | postamp extracted | chips200n |
| errors_20n: 20 nA with 1 nA rms injected noise | 0 chip errors | 0 at all five corners | postamp extracted | chips20n |
| errors_2u: 2 uA | 0 chip errors | 0 at all five corners | postamp extracted | chips2u |
| pwd_200n: pulse-width distortion at 200 nA | at most 15% of a chip | 8.03% (ff_cold), 4.83% at tt | postamp extracted | chips200n |
| noise: input-referred, 1 kHz to 2 MHz | at most 1 nA rms | 0.816 nA (ff_hot), 0.699 at tt | postamp extracted | noise |
| offset: residual, input-referred, 3 sigma | within 3 nA | 1.25 nA over 30 samples (tt) | postamp extracted | offset |
| supply: bench bias current included | at most 40 uA | 34.8 uA (tt) | postamp extracted | chips200n |
| settle: both loops after power-up, 20 nA | at most 150 us | 137.4 us (ss_hot), 91.6 to 129.1 elsewhere | postamp extracted | chips20n |
| tia_pm: TIA at 0, 0.3 and 1.8 uA of DC light | at least 45 deg | 67.3 deg (ff_cold) | postamp extracted | stability |
| loop1_pm, loop2_pm: replica-bias loops | at least 45 deg | 54.7 deg (ss_cold) and 54.0 deg (ff_cold) | postamp extracted | stability |
| postamp_loop_pm: both loops, postamp alone | at least 45 deg | 54.5 deg (ss_cold) | postamp extracted | postamp_loops |
| DRC (KLayout deck and Magic) and LVS of the postamp | clean, match | clean, match | layout | signoff/postamp.toml |
| ber_model: model BER at 20 nA | at most 1e-10 | 10^-8.64 (ff_hot) and 10^-9.95 (ff_cold), missed; 10^-25.7 at tt | model from block benches, postamp extracted | model |
| model_agreement: model against the transistors, pwd at 200 nA, tt | within 4% of a chip | 4.49% (model 9.31% against 4.83%), missed | model against the chain, postamp extracted | model |
| errors_10n (stretch): 10 nA with noise | 0 chip errors | 0 at all five corners | postamp extracted | chips10n |
| errors_2mchip (stretch): 20 nA at 2 Mchip/s | 0 chip errors | 190 at every corner, missed | postamp extracted | chips2m |
| glitches: CHIP pulses shorter than half a chip, 20 nA with noise | 0 | 0 at all five corners | postamp extracted | chips20n |
| supply_step: 20 nA with a 50 mV supply step of 1 us edges | 0 chip errors | 0 at all five corners | postamp extracted | supply_step |
| startup: self-biased nodes after a 1 us and a 1 ms ramp | within 10 mV | 2.95 mV (ss_hot) | postamp extracted | startup |
| settle_2u: as settle at 2 uA, against the controls' own periodic ripple | at most 150 us | 139.1 us (ff_hot) | postamp extracted | chips2u |
| settle_200n: the same at 200 nA | at most 150 us | no figure at ss_hot, missed; 92.1 to 146.6 us elsewhere | postamp extracted | chips200n |
| out_levels: OUT's levels beyond the comparator's trip points, 20 nA | at least 0 mV | 62.8 mV over 30 samples (tt) | postamp extracted | out_levels |
| ber_model_tt: model BER at 20 nA, tt alone | at most 1e-10 | 10^-25.7 | model from block benches, postamp extracted | model |
| offset_corners: residual offset at 3 sigma, 30 samples at each corner | within 3 nA | 3.55 nA (ff_hot), missed; 1.19 to 2.73 nA elsewhere | postamp extracted | model |

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, 0 and 70 C, high R and C) and ff_cold and ff_hot (1.98 V, 0 and 70 C, low R and C). What is not met stands in signoff/pending, with the notes in doc/failures.

![Start-up of both loops and the received chips at 20 nA, tt (chips20n, sign-off run, postamp extracted)](plots/chips20n_tt.png)

![Start-up of both loops and the received chips at 2 uA, tt (chips2u, sign-off run, postamp extracted)](plots/chips2u_tt.png)

## System model

The model (downlink/model.py) predicts the BER at 20 nA and the pulse-width distortion at 200 nA from the blocks' own benches. Its bench (downlink/model_bench.py, the bench called model) runs at the corner that signoff gives it, through signoff's header and netlists, so its figures come from the same corner and from the extracted postamp. It runs tia_ac, diffamp_ac, postamp_gain, postamp_loop, postamp_swing, comparator_tran, comparator_noise and the noise bench once, and the offset bench once without mismatch and once for each of the offset row's 30 seeds. At tt it also runs chips200n and compares the two pulse-width distortions.

- The small-signal chain is the product of the measured responses of the TIA, the difference amplifier and each of the postamp's eight stages, interpolated in log frequency. Below 100 kHz it follows the loops' closed-loop peaking (2.1 times the 500 kHz value at sense1 near 31 kHz), which first-order corners miss.
- The eye is the worst sampled value of the Manchester PRBS7 at 20 nA through that chain, with the detector's tail reaching OUT through the least CMRR of the difference amplifier with either sign. It is sampled at the chip centres after the latency of the model's own CHIP and taken over half the amplitude. It is referred to the input by the chain's 500 kHz transimpedance, like the noise and offset, so it can exceed 1 where the chain has more gain below 500 kHz.
- Sigma is in_noise_wide_na, the noise bench's input-referred noise from 1 kHz to 100 MHz, with the comparator's own noise added in quadrature.
- The offset is the spread of the 30 mismatch samples at 3 sigma, plus the corner's offset without mismatch, plus the farther trip point of the comparator from OUT's rest, each referred to the input and each by its magnitude. The offset row takes its samples at tt alone. The model takes them at every corner, because its bench can simulate only the corner that it is given.
- BER = Q((i_pp / 2 x eye - offset) / sigma).
- For the pulse-width distortion every postamp stage is held within the limits that postamp_swing measures, and each loop's closed-loop shaping 1/(1 + T), from the loop gain of postamp_loop, acts after its stage limits. The error of sense2 without mismatch is added at sense2, and CHIP is decided with the comparator's trip points and delays and scored by the same measurement as the transistors.

| Corner | Transimpedance to OUT | Eye at 20 nA | Sigma | Offset (3 sigma spread, without mismatch) | log10 BER at 20 nA | Model pwd at 200 nA | Transistors' pwd at 200 nA |
|---|---|---|---|---|---|---|---|
| tt | 391 Mohm | 0.883 | 0.701 nA | 1.43 nA (1.16, 0.07) | -25.7 | 9.31% | 4.83% |
| ss_cold | 610 Mohm | 1.036 | 0.616 nA | 2.44 nA (1.91, 0.35) | -37.5 | 16.5% | 7.62% |
| ss_hot | 640 Mohm | 1.013 | 0.675 nA | 1.60 nA (1.16, 0.27) | -36.2 | 12.7% | 7.28% |
| ff_cold | 176 Mohm | 0.807 | 0.780 nA | 3.12 nA (2.34, 0.50) | -9.95 | 7.06% | 8.03% |
| ff_hot | 180 Mohm | 0.874 | 0.819 nA | 3.93 nA (2.92, 0.78) | -8.64 | 5.56% | 5.08% |

Figures are from the model bench of the sign-off run (model), the transistors' pulse-width distortion from chips200n of the same run (postamp extracted). The BER misses 1e-10 at both fast corners because the residual offset there, referred to the input, is two to three times that at tt (note on the residual offset at the fast corners). The offset row, at tt alone, does not show it. At 200 nA the chain limits from LS1 onwards, and the model's pulse-width distortion is 4.49% of a chip from the transistors' at tt, over the 4% allowed. Its limits and loops are simpler than the circuit's, and at the slow corners it reads about twice the transistors' figure (note on the model's pulse-width distortion).

![Transfer of the chain from the model and from the transistors, and the input-referred noise density, tt (model bench, sign-off run, postamp extracted)](plots/transfer_noise_tt.png)

![Model BER against amplitude at each corner, with the transistors' chip-error runs at 10 and 20 nA marked (model bench and chips10n, chips20n of the sign-off run, postamp extracted)](plots/ber_model.png)

The transistors' runs at 10 and 20 nA carry 1 nA rms of injected noise, more than the receiver's own 0.70 to 0.82 nA, and received all 254 chips at every corner. With no mismatch in those runs, they show the eye, not the offset that the model adds.

## Blocks

These are each block's figures at tt from its block bench (`signoff sim signoff/downlink.toml BENCH --corner tt`), with the block loaded as stated in the bench. The postamp's figures are from its extracted layout, the others from the schematics.

| Block | Figure | Value at tt | Bench |
|---|---|---|---|
| sdl_bias | NB | 0.60 V | tia_op |
| sdl_tia | supply current | 4.71 uA | tia_op |
| | rest level below VDD | 0.96 V | tia_op |
| | R_f, transimpedance (low frequency, 500 kHz) | 269 kohm, 206.4 kohm, 205.8 kohm | tia_op, tia_ac |
| | bandwidth, 100 fF load | 6.6 MHz, no peaking | tia_ac |
| | rise of OUT at 1.8 uA | 0.45 V | tia_op |
| | own input noise, 1 kHz to 2 MHz (R_f alone) | 0.43 nA (0.37 nA) | tia_noise |
| sdl_diffamp | supply current | 5.23 uA | diffamp_ac |
| | differential gain, bandwidth | 6.87, 2.12 MHz | diffamp_ac |
| | coupling corner | 4.83 kHz | diffamp_ac |
| | CMRR, 100 kHz to 1 MHz | 57.0 dB or more | diffamp_ac |
| | input noise at 500 kHz | 42.7 nV/rtHz | diffamp_noise |
| | gates within 10 mV after power-up | 76.8 us | diffamp_settle |
| | OUT on a 50 mV supply step, peak | 1.2 mV | diffamp_settle |
| | OUT at rest | 0.607 V | diffamp_ac |
| sdl_postamp | supply current, dark | 13.1 uA | postamp_gain |
| | gain from IN to OUT, 500 kHz | 49.0 dB | postamp_gain |
| | LS1 gain, bandwidth | 2.46, 1.22 MHz | postamp_gain |
| | gain stages G1a to G2a and the last stage, bandwidth | 4.0 to 5.8 MHz | postamp_gain |
| | G2b bandwidth, loaded by the last stage | 2.25 MHz | postamp_gain |
| | loop 1 crossover, phase margin | 12.5 kHz, 56.4 deg | postamp_loop |
| | loop 2 crossover, phase margin | 9.0 kHz, 55.9 deg | postamp_loop |
| | loop 1 high-pass corner at sense1, loop 2 at sense2 | 6.2 kHz, 5.0 kHz | postamp_gain |
| | limits about rest with 150 mV at 500 kHz on IN: LS1, G1a | -221 and +212 mV, -506 and +78 mV | postamp_swing |
| | limits about rest: G1b to G2b, OUT | -169 to -78 and +39 to +49 mV, -98 and +158 mV | postamp_swing |
| sdl_comparator | supply current, CHIP high, with its own PMOS bias (without sdl_bias) | 3.60 uA | comparator_tran |
| | hysteresis, centre against REF | 29.95 mV, -0.13 mV | comparator_tran |
| | centre against REF, 30 mismatch samples | 3.31 mV sigma | comparator_tran |
| | delay from 0.05 V to REF + 50 mV, 30 ns edges, rise and fall | 23.7 ns, 25.2 ns | comparator_tran |
| | input-referred noise at the trip point | 0.24 mV rms | comparator_noise |

The hysteresis is 125 times the comparator's own input noise. The noise that the front end brings to the comparator input is larger than the hysteresis in the dark, where the chain runs at its full gain, but it is band-limited by the difference amplifier to about 2 MHz and moves edges rather than adding crossings. The glitch row, with 1 nA rms injected at the input at 20 nA, counts no pulse shorter than half a chip at any corner (chips20n).

At 20 nA, OUT's lit level lies 85 to 102 mV above REF and its dark level 93 to 181 mV below it over 30 mismatch samples at tt, and the least margin of those levels beyond the comparator's trip points is 62.8 mV (out_levels, sign-off run, postamp extracted). The last stage's clamp is set about 130 mV under its set-point, so OUT no longer falls toward VSS. In the dark, though, OUT rests only 27 mV under REF at ff_hot, and with mismatch CHIP rested high without light in up to 6 of 30 samples (ff_hot, schematic, in the review of the drawn postamp's changes). No row scores the dark yet, and the item is open.

The gain from IN to OUT is 49.0 dB with the postamp extracted, short of the 60 dB that the receiver architecture asks so that 10 nA limits. The stretch row at 10 nA still reads 0 chip errors at every corner. At 2 Mchip/s CHIP does not follow at any corner with the postamp extracted (190 chip errors, chips2m); the drawn wire roughly halves the bandwidth of every gain stage (postamp_gain at tt, extracted against the schematic: 4.0 to 5.8 MHz against 7.8 to 10.9 MHz for G1a to G1c, G2a and the last stage), and we have not yet checked which stage sets the limit.

## Layout of the postamp

The postamp with both loops is drawn by one Magic script, layout/sdl_postamp.tcl (`make layout` writes build/gds/sdl_postamp.gds), from the kit's device generators. The comparator, difference amplifier, TIAs and bias block are not drawn yet and are simulated as schematics with estimated wire loads.

| Figure | Value | Run |
|---|---|---|
| size | 556 x 275 um (0.153 mm2) | GDS from `make layout` |
| DRC, KLayout deck and Magic | 0 errors | `signoff run signoff/postamp.toml` |
| LVS against ip/sdl_postamp.spice | match | `signoff run signoff/postamp.toml` |
| least loop margin, postamp alone, extracted (tt, ss_cold, ff_hot) | 55.8, 54.5, 60.4 deg | postamp_loops |
| wire load of sense1, n1a, gout1, gout2, OUT, REF | 69, 70, 35, 54, 77, 86 fF | extracted netlist (`signoff extract signoff/postamp.toml`) |

The rows run from the bottom: loop 1 capacitors, resistors, NMOS, PMOS and loop 2 capacitors, with a channel of metal3 tracks between each pair of rows. The stages stand in zones in signal order: LS1 with loop 1's control path, G1 with its replica, LS2 with G2 and its replica, the last stage with its replica and the clamp biases, then the two loop OTAs, whose nets are slow. Nets of more than one channel climb on metal4 near their pins.

- Each replica stands beside the stage that it copies, in the same orientation. G1a and its replica alternate unit by unit, with dummies at both ends of each row of units.
- Each OTA pair is split into two fingers a side in the order A B B A, with dummies at both ends.
- In every channel the loop filters, the E plates and the control nodes lie above a VSS guard track, away from the stage outputs, and OUT runs between the supply tracks.
- VSS runs along the bottom edge and VDD along the top. IN, NB and PB leave at the top edge above the first zone, and OUT and REF at the top edge 3 um apart beside the last stage.
- F of loop 1 is drawn as 0.3 pF, because its wire adds about 0.15 pF to the 0.45 pF that sets its corner.

![Postamp layout (GDS from make layout)](plots/layout_postamp.png)

## What changed from the 155.52 Mb/s receiver

The architecture is the SML receiver of "Design of an integrated optical receiver in a standard CMOS process" (Sections III-A to III-C), traded here for power. The rate falls by 155 and the supply current by about 400, so every stage moves from strong to weak inversion at a few microamperes, and the supply falls from 3.3 to 1.8 V.

- Clock and data recovery (Section IV of that paper) is dropped. A continuous-time comparator with hysteresis replaces the clocked decision, and clock recovery will return later on the chip stream.
- The TIA keeps its single stage with a diode-connected PMOS load, so its open-loop gain is a width ratio. R_f is 270 kohm, the most that leaves the dark TIA room for the 1.8 uA tail of the 2 uA row, because R_f sets most of the noise. 52 fF across R_f keeps the loop stable when DC light cuts the load off.
- The difference amplifier is the push-pull inverter pair of Section III-B, AC coupled through 5 pF on each side, which Manchester coding allows. At 1.62 V a PMOS and an NMOS gate-source voltage leave no room for the diffusion tail, which arrives as common mode, so the NMOS and PMOS gates of each inverter are coupled and biased apart (2.5 pF each). The two inverters share one PMOS starving source and one NMOS sink from a local beta multiplier, so common mode is rejected ahead of the gain. NMOS diodes limit the gain, and their currents are mirrored into OUT. Replica-biased active resistors hold every gate at its bias inverter's level, and a power-up window ties the gates to their bias for the first 35 to 75 us after a fast supply ramp.
- The replica-bias loops move from MHz to about 10 kHz and sense the first gain stage's input, ahead of any limiting, so that their gain and their settling hold from 20 nA to 2 uA. Each loop capacitor returns to a PMOS diode that follows VDD, so a supply step leaves the control devices' gate-source voltages alone.
- The gain stages are NMOS inputs with PMOS current sources and NMOS diodes, not the current-starved push-pull inverters of Section III-C. A starved inverter whose starving devices are saturated has no low-frequency gain, and four recorded attempts to give it gain at every corner missed 60 dB or the settling row (see the notes on failures). This stays open.
- The postamp ends at its last limiting stage. OUT is that stage's output and REF the threshold of its replica, and the comparator alone makes CMOS levels. Its hysteresis (about 30 mV) comes from one steered tail unit.
- The last stage's low clamp has a bias of its own, and the comparator makes its own PMOS bias from NB. OUT is the highest-gain node, and anything that carried it back into the shared bias lines closed a loop around the whole chain.
