# Replica-bias loops wandering after settling

**Symptom.** In chips20n at tt the settle row read 389 us against a limit of 150 us. Loop 1 had settled by 78 us, but after 150 us ctl2 wandered between 0.874 and 0.894 V and left the 5 mV band around its mean late in the run. In chips200n ctl1 wandered from 0.387 to 0.412 V and ctl2 from 0.868 to 0.885 V. In chips2u ctl1 sat at 0.055 to 0.077 V, within 100 mV of VSS, with sense1 7.5 mV off its set-point.

**Cause.** At 20 nA LS2 sees a limited waveform whose duty moves with the input noise, and at 200 nA the mean of IN moves with the pattern. Each loop follows the mean of its sensed node below its crossover, so the excursion of a control voltage is the change of that mean divided by the threshold shift per volt of control. Three things made that shift small:

- XV2C ran near cut-off at ctl2 = 0.88 V, where the loop 2 slope had fallen to 0.25 V/V. vr2 sat within 30 mV of its floor, because a diode under XV2RV left almost no room between the floor and the operating point.
- Loop 1 had 0.27 V/V, set by the 2 Mohm degeneration of XV1C.
- At 2 uA sense1 clips at levels centred 24 mV above setp1, since the LS1 PMOS loads carried 0.74 uA against 0.63 uA tails. The loop then had to skew the duty at sense1 to bring its mean to setp1, which took more threshold than ctl1 could give.

**Fix.** The control slopes were raised, and the OTA transconductances cut to hold the crossovers:

- Loop 1 has 0.56 V/V from an 850 kohm degeneration and a 64 nA keeper. The OTA tail is 42 nA, which gives 13.6 kHz in postamp_loop and 59 degrees in stability, both at tt.
- Loop 2 sets vr2 with a 2 Mohm resistor alone and a 1.2 Mohm degeneration, about 1 V/V at ctl2 = 0.71 V. The OTA tail is 77 nA, which gives 9.9 kHz and 57 degrees.
- The LS1 PMOS loads now equal the tails, so sense1 clips evenly about setp1.

The lower tail currents slew E slowly, so a third of each E returns to VDD. At power-up each control voltage then starts near 0.33 VDD, close to where it settles, and XV1C and XV2C see a control voltage that partly follows the supply they refer to.

## Attempts

All figures are from the schematic. The tt figures of attempts 1 to 3 come from a copy of the chips20n deck with extra probes, and the others from the chips20n bench itself.

| Attempt | Change | settle_us | ctl2 about its mean |
|---|---|---|---|
| First cut | | 389 (chips20n, tt) | -7.2 to +9.6 mV |
| 1 | loop 1 at 0.63 V/V, loop 2 at 0.68 V/V from a resistor, OTA tails 53 nA and 106 nA, 2 of 5 units of E to VDD | 109.3 (tt) | -3.1 to +4.0 mV |
| 2 | loop 2 at 0.84 V/V, XV2F cut to 0.45 pF for phase | 83.3 (tt) | -2.2 to +3.8 mV |
| 3 | loop 2 at 1 V/V, E precharge at 0.33 VDD in both loops | 77.4 (tt), 131 (ss_cold) | -2.1 to +3.7 mV |
| Final netlist | as 3, with the gain stage changes under Residual offset at the output of G1c | 51.1 (chips20n, tt), 129.6 (chips20n, ss_cold) | -2.4 to +4.2 mV |

With the final netlist at tt, chips200n reads ctl1 within -7.0 and +6.1 mV of its mean and ctl2 within -2.2 and +2.8 mV, so its settle figure stays at 389.5 us. In chips2u ctl1 now sits at 0.66 V and sense1 is 7.9 mV below setp1, so loop 1 has range to spare there.

## At ss_cold

The first cut had loop 2 short of headroom at ss_cold, with sense2 32 mV off its set-point, and chips20n there printed no settle figure. With the resistor-set vr2 and the smaller OTA tails, ctl2 settles at 0.49 V and ctl1 at 0.47 V, and chips20n at ss_cold reads 129.6 us with sense2 2.3 mV off. Most of that time is loop 2 recovering from its run-away while loop 1 settles, so the margin to 150 us is small. The LS2 tails still have only 0.14 V across them at ss_cold in the dark, because gout1 plus a PMOS gate-source voltage leaves little of 1.62 V. A wider LS2 pair would gain about 40 mV there at the cost of load on gout1, and we have not tried it. stability at ss_cold reads 57 and 56 degrees for the two loops.

## Open points

- The ctl2 ripple at 20 nA peaks at 4.2 mV, which leaves 0.8 mV to the band. A steeper loop 2 slope would need a still smaller OTA tail, which lengthens the recovery after power-up.
- ctl1 at 200 nA follows a real change of the mean of IN. Bringing it inside the band needs about 0.8 V/V on loop 1, and the OTA tail would then fall to about 30 nA.
- A smaller XF2 was tried for phase margin. It raised the ctl2 ripple at 20 nA to 5.3 mV, because the filter also removes part of the duty noise.
