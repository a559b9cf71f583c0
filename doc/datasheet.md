# sustaindownlink datasheet

The receiver turns the photocurrents of a two-grid SML detector into Manchester chips at 1 Mchip/s. It is built on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the SKY130 PDK, and every stage runs near weak inversion from one 1 uA bench current.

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

## Blocks

The receiver's own figures are in the README. These are each block's figures at tt from its block bench (schematic, `signoff sim signoff/downlink.toml BENCH --corner tt`), with the block loaded as stated in the bench.

| Block | Figure | Value at tt | Bench |
|---|---|---|---|
| sdl_bias | NB, PB (VDD - PB) | 0.60 V, 1.08 V | tia_op, diffamp_ac |
| sdl_tia | supply current | 4.71 uA | tia_op |
| | rest level below VDD | 0.96 V | tia_op |
| | transimpedance (low frequency, 500 kHz) | 149.9 kohm, 149.6 kohm | tia_ac |
| | bandwidth, 100 fF load | 12.6 MHz, no peaking | tia_ac |
| | rise of OUT at 1.8 uA | 0.32 V | tia_op |
| | own input noise, 1 kHz to 2 MHz (R_f alone) | 0.53 nA (0.44 nA) | tia_noise |
| sdl_diffamp | supply current | 4.68 uA | diffamp_ac |
| | differential gain, bandwidth | 6.91, 2.18 MHz | diffamp_ac |
| | coupling corner | 4.86 kHz | diffamp_ac |
| | CMRR, 100 kHz to 1 MHz | 42.9 dB or more | diffamp_ac |
| | input noise at 500 kHz | 45 nV/rtHz | diffamp_noise |
| | coupling nodes within 10 mV after power-up | 61 us | diffamp_settle |
| | OUT at rest | 0.607 V | diffamp_ac |
| sdl_postamp | supply current, dark | 6.66 uA | postamp_gain |
| | gain from IN to gout2 (linear part), 500 kHz | 38.8 dB | postamp_gain |
| | LS1 gain, bandwidth | 2.54, 1.77 MHz | postamp_gain |
| | gain stages G1a to G2b, bandwidth | 5.5 to 8.9 MHz | postamp_gain |
| | loop 1 crossover, phase margin | 13.6 kHz, 59.6 deg | postamp_loop |
| | loop 2 crossover, phase margin | 9.9 kHz, 57.8 deg | postamp_loop |
| | loop 1 high-pass corner at sense1 | 6.7 kHz | postamp_gain |
| | settling from a discharged E, 10 and 110 mV square waves | 41 to 76 us | postamp_startup |
| sdl_comparator | supply current, CHIP high (without sdl_bias) | 2.59 uA | comparator_tran |
| | hysteresis, centre against REF | 29.9 mV, -0.14 mV | comparator_tran |
| | centre against REF, 30 mismatch samples | 3.31 mV sigma | comparator_tran |
| | delay from 0.05 V to REF + 50 mV, 30 ns edges, rise and fall | 23.8 ns, 25.1 ns | comparator_tran |
| | input-referred noise at the trip point | 0.24 mV rms | comparator_noise |

The gain stages of the postamp fall short of the 10 MHz that the receiver architecture asks of each, and LS1 sets much of the chain's bandwidth. The pulse-width row still holds with 6.3% of a chip at its worst corner.

At 2 uA the difference amplifier clips, and loop 1 settles with ctl1 near 0.66 V, well inside its range (chips2u at tt, schematic).

![Start-up of both loops and the received chips at 2 uA, tt](plots/chips2u_tt.png)

## What changed from the 155.52 Mb/s receiver

The architecture is the SML receiver of "Design of an integrated optical receiver in a standard CMOS process" (Sections III-A to III-C), traded here for power. The rate falls by 155 and the supply current by about 400, so every stage moves from strong to weak inversion at a few microamperes, and the supply falls from 3.3 to 1.8 V.

- Clock and data recovery (Section IV of that paper) is dropped. A continuous-time comparator with hysteresis replaces the clocked decision, and clock recovery will return later on the chip stream.
- The TIA keeps its single stage with a diode-connected PMOS load, so its open-loop gain is a width ratio. R_f is 270 kohm, the most that leaves the dark TIA room for the 1.8 uA tail of the 2 uA row, because R_f sets most of the noise. 52 fF across R_f keeps the loop stable when DC light cuts the load off.
- The difference amplifier is the push-pull inverter pair of Section III-B, AC coupled through 5 pF on each side, which Manchester coding allows. At 1.62 V a PMOS and an NMOS gate-source voltage leave no room for the diffusion tail, which arrives as common mode, so the NMOS and PMOS gates of each inverter are coupled and biased apart (2.5 pF each). The two inverters share one PMOS starving source and one NMOS sink from a local beta multiplier, so common mode is rejected ahead of the gain. NMOS diodes limit the gain, and their currents are mirrored into OUT. Replica-biased active resistors hold every gate at its bias inverter's level, and a power-up window ties the gates to their bias for the first 35 to 75 us after a fast supply ramp.
- The replica-bias loops move from MHz to about 10 kHz and sense the first gain stage's input, ahead of any limiting, so that their gain and their settling hold from 20 nA to 2 uA. Each loop capacitor returns to a PMOS diode that follows VDD, so a supply step leaves the control devices' gate-source voltages alone.
- The gain stages are NMOS inputs with PMOS current sources and NMOS diodes, not the current-starved push-pull inverters of Section III-C. A starved inverter whose starving devices are saturated has no low-frequency gain, and four recorded attempts to give it gain at every corner missed 60 dB or the settling row (see the notes on failures). This stays open.
- The postamp ends at its last limiting stage. OUT is that stage's output and REF the threshold of its replica, and the comparator alone makes CMOS levels. Its hysteresis (about 30 mV) comes from one steered tail unit.
