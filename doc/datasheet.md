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

@BLOCKS@

## What changed from the 155.52 Mb/s receiver

The architecture is the SML receiver of "Design of an integrated optical receiver in a standard CMOS process" (Sections III-A to III-C), traded here for power. The rate falls by 155 and the supply current by about 400, so every stage moves from strong to weak inversion at a few microamperes, and the supply falls from 3.3 to 1.8 V.

- Clock and data recovery (Section IV of that paper) is dropped. A continuous-time comparator with hysteresis replaces the clocked decision, and clock recovery will return later on the chip stream.
- The TIA keeps its single stage with a diode-connected PMOS load, so its open-loop gain is a width ratio. A 25 fF capacitor across R_f keeps it stable when DC light cuts the load off.
- The difference amplifier is AC coupled through 5 pF on each side, which Manchester coding allows. Its coupling nodes are held at an inverter threshold by replica-biased active resistors. The signal path is an NMOS pair with a tail and a PMOS mirror, and the tail current comes from a local beta multiplier so that the gain holds over corners. The specification asks for a push-pull inverter pair here, so this stays on the pending list.
- The replica-bias loops move from MHz to about 10 kHz and sense the first gain stage's input, ahead of any limiting, so that their gain and their settling hold from 20 nA to 2 uA. The gain stages are NMOS inputs with PMOS current sources and NMOS diodes, because the kit's pfet_01v8 threshold (a Vsg of 0.93 V at 1 uA for W/L = 40, tt) leaves no room for a four-device starved inverter at 1.62 V.
- The last gain stage has no diode, so OUT swings rail to rail and REF comes from a replica of it.
