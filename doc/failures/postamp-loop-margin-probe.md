# Loop margins with E on a diode node

**Symptom.** With each E returned to its own diode node (ebase1, ebase2) instead of the rails, the stability bench printed 86.2 and 86.2 degrees for loops 1 and 2 at tt (schematic). A voltage injected in series with the gate of XV1C or XV2C, a method that gives 59.4 and 57.7 degrees on the first chain's netlist where the bench gave 59 and 57, read 74 and 69 degrees on the same netlist.

**Cause.** The bench drives a unit current into ctl1 or ctl2 and takes E from the imaginary part of the admittance there at 100 MHz, which assumes that the far plate of E is at AC ground. The far plate now sees the diode's 1/gm, about 130 kohm at 0.3 uA, so at 100 MHz the admittance at ctl is that of the diode and the parasitics at ctl, not of E. Taking the voltage across E instead (v(ctl1) - v(ebase1)) still failed without more, at 44 and 40 degrees, because at 100 MHz the current splits between the diode branch and the few femtofarads at ctl.

**Fix.** A 1 pF capacitor from each diode node to VDD (XB1C, XB2C) makes the E branch the lowest impedance at ctl above the loop band. With the admittance taken across E, the bench formula then reads 72.6 and 67.5 degrees against 73.8 and 69.1 by injection (tt, schematic). postamp_loop now takes the voltage across E. The chain stability bench needs the same change in its two loop cases:

| Loop | Admittance |
|---|---|
| 1 | 1 / (v(xdut.xpost.ctl1) - v(xdut.xpost.ebase1)) |
| 2 | 1 / (v(xdut.xpost.ctl2) - v(xdut.xpost.ebase2)) |

Until it is made, its loop figures are not margins. The figures below are from a copy of the stability deck with that change, on the final netlist of the class-A postamp (schematic).

| Corner | loop1_pm_deg | loop2_pm_deg | By injection, loop 1 / loop 2 (deg) | Crossover by injection, loop 1 / loop 2 (kHz) |
|---|---|---|---|---|
| tt | 67.0 | 66.4 | 67.4 / 67.9 | 12.8 / 10.3 |
| ss_cold | 62.0 | 64.2 | 63.3 / 65.5 | 13.5 / 9.2 |
| ss_hot | 70.2 | 68.1 | 70.6 / 69.5 | 10.5 / 8.2 |
| ff_cold | 65.0 | 65.7 | 65.6 / 67.2 | 14.6 / 12.8 |
| ff_hot | 71.2 | 71.4 | 72.2 / 73.1 | 11.1 / 10.1 |
