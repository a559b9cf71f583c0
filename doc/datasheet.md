# sustaindownlink datasheet

The receiver turns the photocurrents of a two-grid SML detector into Manchester chips at 1 Mchip/s. Two identical TIAs, each with an ambient loop that takes up background light, feed a push-pull inverter-pair difference amplifier, a limiting postamplifier with two replica-bias loops and a comparator with hysteresis. It is built on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the SKY130 PDK, and every stage runs near weak inversion from one 1 uA bench current.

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
| Detector | 0.041 A/W, 149 fF per grid, a diffusion tail common to both grids with the same charge as the lit grid's fast current (charge fraction 1), following the light through a first-order 1 us low-pass |
| Photocurrent | 20 nA to 2 uA peak-to-peak differential |
| Background light | up to 1 uA direct (2 uA on the lit grid, 1 uA on the dark grid) at 200 nA and 2 uA, up to 0.2 uA at 20 nA |
| Load on CHIP | a kit inverter and 10 fF |

## Results

Every figure below comes from `signoff sim signoff/downlink.toml BENCH` at the five corners on this machine, on the netlists that CI signs off, with the postamp extracted from its layout (Magic, capacitance only) and the TIAs, difference amplifier, comparator and bias block as schematics with estimated wire loads. The model rows come from the model bench, whose block benches use the same netlists. The drawn postamp's own rows come from `signoff run signoff/postamp.toml`. The last rows are our own, from the design review and the model. The table is the README's.

| Row | Limit | Result (worst corner) | Netlist | Bench |
|---|---|---|---|---|
| receive_tt: PRBS7 at 200 nA received, tt | 0 chip errors | 0 | postamp extracted | chips200n |
| receive: the same at every corner | 0 chip errors | 0 at all five corners | postamp extracted | chips200n |
| errors_20n: 20 nA with 1 nA rms injected noise | 0 chip errors | 0 at all five corners | postamp extracted | chips20n |
| errors_2u: 2 uA | 0 chip errors | 0 at all five corners | postamp extracted | chips2u |
| pwd_200n: pulse-width distortion at 200 nA | at most 15% of a chip | 6.88% (ss_hot), 5.31% at tt | postamp extracted | chips200n |
| noise: input-referred, 1 kHz to 2 MHz | at most 1 nA rms | 0.738 nA (ff_hot), 0.647 at tt | postamp extracted | noise |
| offset: residual, input-referred, 3 sigma of 30 samples at each corner | within 3 nA | 2.50 nA (ff_cold), 1.79 to 2.11 nA elsewhere | postamp extracted | offset |
| supply: bench bias current included | at most 40 uA | 31.1 uA (tt) | postamp extracted | chips200n |
| settle: both loops after power-up, 20 nA | at most 150 us | 148.1 us (ss_cold), 123.9 to 135.7 elsewhere | postamp extracted | chips20n |
| tia_pm: TIA with 0, 0.3 and 1.8 uA of DC current through R_f | at least 45 deg | 65.5 deg (ff_cold) | postamp extracted | stability |
| loop1_pm, loop2_pm: replica-bias loops | at least 45 deg | 50.3 deg (ff_cold) and 68.4 deg (ss_cold) | postamp extracted | stability |
| postamp_loop_pm: both loops, postamp alone | at least 45 deg | 51.4 deg (ss_cold) | postamp extracted | postamp_loops |
| DRC (KLayout deck and Magic) and LVS of the postamp | clean, match | clean, match | layout | signoff/postamp.toml |
| ber_model: model BER at 20 nA | at most 1e-10 | 10^-18.8 (ff_cold), 10^-30.2 at tt | model from block benches, postamp extracted | model |
| model_agreement: model against the transistors, pwd at 200 nA, tt | within 4% of a chip | 0.28% (model 5.03%) | model against the chain, postamp extracted | model |
| errors_10n (stretch): 10 nA with noise | 0 chip errors | 0 at all five corners | postamp extracted | chips10n |
| errors_2mchip (stretch): 20 nA at 2 Mchip/s | 0 chip errors | 189 to 190 at every corner, missed | postamp extracted | chips2m |
| glitches: CHIP pulses shorter than half a chip, 20 nA with noise | 0 | 0 at all five corners | postamp extracted | chips20n |
| supply_step: 20 nA with a 50 mV supply step of 1 us edges | 0 chip errors | 0 at all five corners | postamp extracted | supply_step |
| startup: self-biased nodes after a 1 us and a 1 ms ramp | within 10 mV | 3.00 mV (ss_hot) | postamp extracted | startup |
| settle_2u: as settle at 2 uA, against the controls' own periodic ripple | at most 150 us | 139.9 us (ss_hot) | postamp extracted | chips2u |
| settle_200n: the same at 200 nA | at most 150 us | no figure at ss_hot, ff_cold and ff_hot, missed; 134.4 us at tt | postamp extracted | chips200n |
| out_levels: OUT - OUTB beyond the comparator's trip points, 20 nA | at least 0 mV | 539 mV over 30 samples (tt) | postamp extracted | out_levels |
| ber_model_tt: model BER at 20 nA, tt alone | at most 1e-10 | 10^-30.2 | model from block benches, postamp extracted | model |
| background_2u: 2 uA over 1 uA of steady background, with noise | 0 chip errors | 0 at all five corners | postamp extracted | background2u |
| background_pwd: pulse-width distortion at 200 nA over 1 uA of background | at most 15% of a chip | 6.82% (ss_hot), 4.16% at tt | postamp extracted | background200n |
| background_20n: 20 nA over 0.2 uA of background, shot and loop noise injected | 0 chip errors | 0 at all five corners | postamp extracted | background20n |
| drift_20n: 20 nA with the background rising 0.1 nA/us from power-up | 0 chip errors | 0 at all five corners | postamp extracted | drift20n |
| ambient_pm: ambient loops at 0.5, 1 and 4 uA, within and after the power-up window | at least 45 deg | 79.3 deg (ff_cold) | postamp extracted | stability |

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, 0 and 70 C, high R and C) and ff_cold and ff_hot (1.98 V, 0 and 70 C, low R and C). What is not met stands in signoff/pending, with the notes in doc/failures.

![Start-up of both loops and the received chips at 20 nA, tt (chips20n, sign-off run, postamp extracted)](plots/chips20n_tt.png)

![Start-up of both loops and the received chips at 2 uA, tt (chips2u, sign-off run, postamp extracted)](plots/chips2u_tt.png)

## Background light

Each TIA has an ambient loop that sources its grid's steady photocurrent back into its input, so R_f carries the signal and the TIAs stay near rest whatever the background. The loop senses the DC current in R_f as OUT against IN, and a 10 pF integrator to VDD drives a PMOS canceller from VDD into IN. Its OTA pulls the canceller off eight times harder than it pulls it on, so a large signal settles with R_f's current near zero at its minimum and the TIA's diode load never has to take reverse current. With DC light about 90 mV stays across R_f (0.33 uA at tt), and below about 0.35 uA of grid current the canceller is off. While the difference amplifier's power-up window holds its coupling nodes, the loop runs fast and takes up the background; after the window its crossover is 106 to 282 Hz at 4 uA of grid current (stability, sign-off run of the class-A postamp; the TIAs are unchanged). In the dark the canceller is off, and the noise row is unchanged. The design and its review are in the note on ambient light and in the design review.

A direct background b puts 2b on the lit grid, which also collects the diffusion tail, and b on the dark grid. The receiver is specified over this range:

| Pattern | Background, direct | Result (worst corner) | Row |
|---|---|---|---|
| 2 uA pp | 1 uA steady | 0 chip errors at every corner | background_2u |
| 200 nA pp | 1 uA steady | pulse-width distortion 6.82% (ss_hot) | background_pwd |
| 20 nA pp | 0.2 uA steady, with the grids' shot noise and the loops' noise | 0 chip errors at every corner | background_20n |
| 20 nA pp | rising 0.1 nA/us from power-up | 0 chip errors at every corner | drift_20n |

All of these carry 1 nA rms of injected noise on the lit grid (sign-off run in CI, pair postamp extracted). At 20 nA the background is limited by the grids' own shot noise: 3 uA of grid current, 1 uA of direct background, carries 1.39 nA rms over 2 MHz, more than the noise row allows the whole chain.

The sensitivity against background below is an estimate, and it and the table of fast changes after it were taken with the class-A postamp, before the pairs, and not run again. The chain's own noise comes from .noise with the background's DC on both grids (noise bench, sign-off run of the class-A postamp), the grids' shot noise is 2 q I over 1 kHz to 2 MHz, and the amplitude for a BER of 1e-10 uses the model's eye and offset at the same corner (model bench, sign-off run): i_pp = 2 (6.4 sigma + offset) / eye. The chain's noise first falls with background, because the TIAs then run with forward current in R_f and more gain.

| Background, direct | Chain noise, tt | Shot noise | Total, tt | 20 nA at 1e-10, tt | Total, ff_hot | 20 nA at 1e-10, ff_hot |
|---|---|---|---|---|---|---|
| 0 | 0.701 nA | 0 | 0.701 nA | 14.2 nA | 0.817 nA | 22.2 nA |
| 0.2 uA | 0.645 nA | 0.620 nA | 0.895 nA | 17.0 nA | 0.963 nA | 24.3 nA |
| 0.5 uA | 0.771 nA | 0.980 nA | 1.247 nA | 22.1 nA | 1.307 nA | 29.4 nA |
| 1 uA | 0.902 nA | 1.386 nA | 1.654 nA | 28.0 nA | 1.712 nA | 35.3 nA |

At ff_hot the residual offset under mismatch of the class-A postamp, 4.47 nA in the model, set most of the amplitude. With the pairs the model's offset is 2.00 nA at ff_hot and 2.46 nA at ff_cold (model bench, postamp extracted), and the chain's noise with 0.2 uA of background is 0.600 nA at tt and 0.670 nA at ff_hot (noise bench, postamp extracted).

A fast change of background costs chips. We ran the 200 nA pattern with 1 nA rms of noise while the direct background stepped by 0.5 uA within 10 us at 200 us (`make datasheet-runs`, postamp extracted). No limit is set for this yet.

| Change | Chips lost | Reception back after the change began | Run |
|---|---|---|---|
| 0 to 0.5 uA | 5 to 9 | 13 us (tt, ff_cold, ff_hot) to 19 us (ss_cold, ss_hot) | background_rise |
| 0.5 uA to 0 | 17 to 29 | 51 us (ff_cold) to 137 us (ss_cold) | background_fall |

When the background rises, the TIAs carry the step as forward current, the lit grid twice as much as the dark grid, and the difference passes the coupling as a step of 0.5 uA that the coupling and loop 1's high-pass take out within about two of their time constants. The ambient loops then take up the new background over milliseconds, below the high-pass corners. When the background falls, the cancellers keep sourcing the old background for a while and the TIAs must take reverse current, which their diode loads do not allow, so the low chips are lost until each OTA has pulled its canceller back, which its stronger pull-up does within 51 to 137 us.

## System model

The model (downlink/model.py) predicts the BER at 20 nA and the pulse-width distortion at 200 nA from the blocks' own benches. Its bench (downlink/model_bench.py, the bench called model) runs at the corner that signoff gives it, through signoff's header and netlists, so its figures come from the same corner and from the extracted postamp. It runs tia_ac, diffamp_ac, postamp_gain, postamp_loop, postamp_swing, comparator_tran, comparator_noise and the noise bench once, and the offset bench once without mismatch and once for each of the offset row's 30 seeds. At tt it also runs chips200n and compares the two pulse-width distortions.

- The small-signal chain is the product of the measured responses of the TIA, the difference amplifier and each of the postamp's nine stages, interpolated in log frequency. Below 100 kHz it follows the loops' closed-loop peaking (2.1 times the 500 kHz value at sense1 near 31 kHz), which first-order corners miss.
- The eye is the worst sampled value of the Manchester PRBS7 at 20 nA through that chain, with the detector's tail reaching OUT through the least CMRR of the difference amplifier with either sign. It is sampled at the chip centres after the latency of the model's own CHIP and taken over half the amplitude. It is referred to the input by the chain's 500 kHz transimpedance, like the noise and offset, so it can exceed 1 where the chain has more gain below 500 kHz.
- Sigma is in_noise_wide_na, the noise bench's input-referred noise from 1 kHz to 100 MHz, with the comparator's own noise added in quadrature.
- The offset is the spread of the 30 mismatch samples at 3 sigma, plus the corner's offset without mismatch, plus the farther trip point of the comparator from OUT's rest, each referred to the input and each by its magnitude. The model takes the offset row's samples at every corner, as the row now does.
- BER = Q((i_pp / 2 x eye - offset) / sigma).
- For the pulse-width distortion every postamp stage is held within the limits that postamp_swing measures, and each loop's closed-loop shaping 1/(1 + T), from the loop gain of postamp_loop, acts after its stage limits. The error of sense2 without mismatch is added at sense2, and CHIP is decided with the comparator's trip points and delays and scored by the same measurement as the transistors.

| Corner | Transimpedance to OUT | Eye at 20 nA | Sigma | Offset (3 sigma spread, without mismatch) | log10 BER at 20 nA | Model pwd at 200 nA | Transistors' pwd at 200 nA |
|---|---|---|---|---|---|---|---|
| tt | 465 Mohm | 0.946 | 0.652 nA | 1.97 nA (1.86, 0.08) | -30.2 | 5.03% | 5.31% |
| ss_cold | 664 Mohm | 0.986 | 0.582 nA | 1.77 nA (1.41, 0.34) | -43.5 | 3.81% | 6.74% |
| ss_hot | 638 Mohm | 1.021 | 0.614 nA | 1.73 nA (1.57, 0.13) | -43.0 | 4.71% | 6.88% |
| ff_cold | 412 Mohm | 0.891 | 0.721 nA | 2.46 nA (1.99, 0.43) | -18.8 | 4.17% | 5.25% |
| ff_hot | 668 Mohm | 0.933 | 0.745 nA | 2.00 nA (1.37, 0.61) | -22.4 | 3.99% | 5.31% |

Figures are from the model bench of the sign-off run in CI (model), the transistors' pulse-width distortion from chips200n of the same run, with the pair postamp extracted. The BER meets 1e-10 at every corner, worst at ff_cold, where the residual offset under mismatch is largest. The model's pulse-width distortion agrees with the transistors' within 0.28% of a chip at tt, where the agreement row is judged; at the other corners the model reads 1 to 3% of a chip under the transistors.

![Transfer of the chain from the model and from the transistors, and the input-referred noise density, tt (model bench, sign-off run, postamp extracted)](plots/transfer_noise_tt.png)

![Model BER against amplitude at each corner, with the transistors' chip-error runs at 10 and 20 nA marked (model bench and chips10n, chips20n of the sign-off run, postamp extracted)](plots/ber_model.png)

The transistors' runs at 10 and 20 nA carry 1 nA rms of seeded noise, more than the receiver's own 0.58 to 0.74 nA, measured at 0.976 to 0.985 nA in each run, and received all 254 chips at every corner. With no mismatch in those runs, they show the eye, not the offset that the model adds. The runs before this release injected trrandom, which in a full chip deck changed only at other sources' breakpoints and carried no noise to speak of (note on chip benches without their injected noise).

## Blocks

These are each block's figures at tt from its block bench (`signoff sim signoff/downlink.toml BENCH --corner tt`, or the same bench inside the model bench), with the block loaded as stated in the bench. The postamp's figures are from its extracted layout, the others from the schematics. The postamp's were taken again with its pairs, the others are as in the last release.

| Block | Figure | Value at tt | Bench |
|---|---|---|---|
| sdl_bias | NB | 0.60 V | tia_op |
| sdl_tia | supply current, with the ambient loop's slow tail | 4.73 uA | tia_op |
| | rest level below VDD | 0.96 V | tia_op |
| | R_f, transimpedance (low frequency, 500 kHz) | 269 kohm, 206.4 kohm, 205.8 kohm | tia_op, tia_ac |
| | bandwidth, 100 fF load | 6.23 MHz, no peaking | tia_ac |
| | rise of OUT at 1.8 uA, canceller held off | 0.45 V | tia_op |
| | R_f's drop with 4 uA of DC light, ambient loop on | 92.6 mV | tia_op |
| | canceller gate at 4 uA, in the dark | 0.64 V, 1.80 V | tia_op |
| | ambient loop crossover after the window at 4 uA, least margin | 188 Hz, 80.1 deg | stability |
| | own input noise, 1 kHz to 2 MHz (R_f alone) | 0.43 nA (0.37 nA) | tia_noise |
| sdl_diffamp | supply current | 5.23 uA | diffamp_ac |
| | differential gain, bandwidth | 6.87, 2.12 MHz | diffamp_ac |
| | coupling corner | 4.83 kHz | diffamp_ac |
| | CMRR, 100 kHz to 1 MHz | 57.0 dB or more | diffamp_ac |
| | input noise at 500 kHz | 42.7 nV/rtHz | diffamp_noise |
| | gates within 10 mV after power-up | 76.8 us | diffamp_settle |
| | OUT on a 50 mV supply step, peak | 1.2 mV | diffamp_settle |
| | OUT at rest | 0.607 V | diffamp_ac |
| sdl_postamp | supply current, dark | 10.9 uA | postamp_gain |
| | differential gain from IN to OUT - OUTB, 500 kHz | 50.5 dB | postamp_gain |
| | LS1 gain to sense1 - sense1b, bandwidth | 3.01, 1.04 MHz | postamp_gain |
| | gain of each pair, G1a to G3 | 1.75 to 2.05 | postamp_gain |
| | bandwidth of the pairs, G1a to G2c and G3 | 7.4 to 8.0 MHz, 13.6 and 14.7 MHz for G1c and G3 | postamp_gain |
| | LS2 gain, bandwidth | 1.24, 3.46 MHz | postamp_gain |
| | loop 1 crossover, phase margin | 12.1 kHz, 52.0 deg | postamp_loop |
| | loop 2 crossover, phase margin | 7.8 kHz, 70.9 deg | postamp_loop |
| | loop 1 high-pass corner at sense1, loop 2 at sense2 | 5.7 kHz, 5.3 kHz | postamp_gain |
| | limits of the difference about rest with 150 mV at 500 kHz on IN: LS1, LS2 | -411 and +361 mV, -209 and +201 mV | postamp_swing |
| | limits of the difference about rest: the pairs, OUT - OUTB | -656 to -615 and +612 to +655 mV, -572 and +569 mV | postamp_swing |
| sdl_comparator | supply current, CHIP high, with its own PMOS bias (without sdl_bias) | 3.60 uA | comparator_tran |
| | hysteresis, centre against INN | 29.95 mV, -0.13 mV | comparator_tran |
| | centre against INN, 30 mismatch samples | 3.31 mV sigma | comparator_tran |
| | delay from 0.05 V to INN + 50 mV, 30 ns edges, rise and fall | 23.7 ns, 25.2 ns | comparator_tran |
| | input-referred noise at the trip point | 0.24 mV rms | comparator_noise |

The hysteresis is 125 times the comparator's own input noise. With light, the noise that reaches the comparator is small against the swing of OUT - OUTB, and the glitch row, with 1 nA rms injected at 20 nA, counts no pulse shorter than half a chip at any corner (chips20n, postamp extracted).

In the dark, though, the chain runs at its full gain, and the input noise reaches the comparator far above its hysteresis. With no light and 1 nA rms of seeded noise at the input, CHIP made 192 to 218 transitions in 254 us and was high 34.5 to 41.5% of the time at the five corners (dark, `make datasheet-runs`, with the class-A postamp extracted; not run again with the pairs). CHIP therefore carries noise, not a steady level, whenever no data arrives, and a decoder downstream would take it for data. A signal detect that holds CHIP low and says when data is present is not built yet.

At 20 nA, OUT - OUTB lies at least 539 mV beyond the comparator's trip points on both levels over 30 mismatch samples at tt (out_levels, postamp extracted), because the last pair's difference limits near plus and minus 0.57 V. In the dark, though, OUT - OUTB rests at the chain's residual offset times its gain, and with mismatch CHIP rests high or low by sample. No row scores the dark yet, and the item is open with the signal detect.

The gain from IN to OUT - OUTB is 50.5 dB at tt with the postamp extracted (50.5 to 54.0 dB over the corners), short of the 60 dB that the receiver architecture asks so that 10 nA limits. The stretch row at 10 nA still reads 0 chip errors at every corner (chips10n). At 2 Mchip/s CHIP does not follow at any corner (189 to 190 chip errors, chips2m). LS1 is the slowest stage, at 0.94 to 1.19 MHz over the corners against 5.9 to 17 MHz for the pairs (postamp_gain in the model bench), because its 1.2 Mohm loads carry the gate of G1a and 45 fF of wire.

## Layout of the postamp

The postamp with both loops is drawn by one Magic script, layout/sdl_postamp.tcl (`make layout` writes build/gds/sdl_postamp.gds), from the kit's device generators. The script takes each device's size from ip/sdl_postamp.spice and stops if a device of the netlist is not placed. The comparator, difference amplifier, TIAs and bias block are not drawn yet and are simulated as schematics with estimated wire loads.

| Figure | Value | Run |
|---|---|---|
| size | 276 x 255 um (0.070 mm2), 556 x 275 um before | GDS from `make layout` |
| DRC, KLayout deck and Magic | 0 errors | `signoff run signoff/postamp.toml` |
| LVS against ip/sdl_postamp.spice | match | `signoff run signoff/postamp.toml` |
| wire load of the pair nodes (n1a to gout2b), OUT, OUTB | 18 to 26 fF, 15 fF, 12 fF | extracted netlist of `signoff run signoff/postamp.toml` |
| wire load of sense1, sense1b, sense2, sense2b | 45, 48, 47, 40 fF | same |

- The fast part is two rows, NMOS facing up and PMOS facing down, in zones in signal order from LS1 to G3. Each pair is mirrored about its starving devices, with its PMOS inputs in a well of their own on the pair's shared node, and every other pair is turned end for end so that both nets between two pairs have the same length.
- The replicas stand beside G1a and G2a in the same orientation.
- The slow part stands above a substrate-tie strip across the block: the load, filter and control resistors, the OTAs with their pairs split A B B A in wells on otail1 and otail2, and the MIM capacitors in bands over the resistor rows.
- The sense nodes carry about twice the wire of the pair nodes, because each runs past the guard to its load and filter resistors.

![Postamp layout (GDS from make layout)](plots/layout_postamp.png)

## What changed from the 155.52 Mb/s receiver

The architecture is the SML receiver of "Design of an integrated optical receiver in a standard CMOS process" (Sections III-A to III-C), traded here for power. The rate falls by 155 and the supply current by about 400, so every stage moves from strong to weak inversion at a few microamperes, and the supply falls from 3.3 to 1.8 V.

- Clock and data recovery (Section IV of that paper) is dropped. A continuous-time comparator with hysteresis replaces the clocked decision, and clock recovery will return later on the chip stream.
- The TIA keeps its single stage with a diode-connected PMOS load, so its open-loop gain is a width ratio. An ambient loop in each TIA, new here, sources the grid's steady photocurrent back into IN, because an implant sees daylight and room light through the skin. R_f is 270 kohm, the most that leaves the dark TIA room for the 1.8 uA tail of the 2 uA row, because R_f sets most of the noise. 52 fF across R_f keeps the loop stable when DC light cuts the load off.
- The difference amplifier is the push-pull inverter pair of Section III-B, AC coupled through 5 pF on each side, which Manchester coding allows. At 1.62 V a PMOS and an NMOS gate-source voltage leave no room for the diffusion tail, which arrives as common mode, so the NMOS and PMOS gates of each inverter are coupled and biased apart (2.5 pF each). The two inverters share one PMOS starving source and one NMOS sink from a local beta multiplier, so common mode is rejected ahead of the gain. NMOS diodes limit the gain, and their currents are mirrored into OUT. Replica-biased active resistors hold every gate at its bias inverter's level, and a power-up window ties the gates to their bias for the first 46 to 80 us after a 10 us supply ramp (diffamp_settle). The ambient loops run fast within the same window.
- The replica-bias loops move from MHz to about 10 kHz and sense the difference at the first gain stage's input, ahead of any limiting, so that their gain and their settling hold from 20 nA to 2 uA. A replica of the stage that each level shift feeds sets that level shift's common mode. Each loop capacitor returns to a diode that follows the rail of its control device, so a supply step leaves the control devices' gate-source voltages alone.
- The gain stages are the current-starved push-pull inverters of Section III-C, limited by NMOS diodes, drawn as pairs that share their starving devices, so the postamp is pseudo-differential. A lone starved inverter whose starving devices are saturated has no low-frequency gain (note on current-starved gain inverters), but each side of a pair gains (gm_p + gm_n)/gm_d.
- The postamp ends at its last limiting pair, whose outputs OUT and OUTB go to the comparator, which alone makes CMOS levels. Its hysteresis (about 30 mV) comes from one steered tail unit.
- The comparator makes its own PMOS bias from NB. OUT and OUTB are the highest-gain nodes, and anything that carried them back into the shared bias lines would close a loop around the whole chain.
