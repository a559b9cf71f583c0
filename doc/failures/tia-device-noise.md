# TIA transistor noise above budget

**Symptom.** tia_noise gives 0.29 nA rms (1 kHz to 2 MHz) from the three transistors of one TIA at tt and 0.35 nA at ff_hot, beside 0.44 and 0.51 nA from R_f. The receiver architecture (Budgets) allows 0.15 nA for the transistors of both TIAs, which is about 0.11 nA each. The first cut, with the input device four times the load, gave 0.31 nA at tt.

**Cause.** Most of it is the sink (0.26 nA at tt). Its channel noise flows into OUT, and the input sees it divided by the input device's gm over the feedback conductance, a factor of about 10. The sink mirrors NB at the bias diode's current density, so its gm/Id stays near 20/V whatever its size, and the kit's nfet model gives about twice 2qI of channel noise there. Flicker noise of the sink adds to that below about 150 kHz. The input-referred figure falls only as the square root of the stage current, and the current is already at its budget.

**Fix.** Partial. The input device was made six times the load instead of four, which raises its gm and brings the transimpedance to 150 kohm. A longer sink (W=25, L=4) gives 0.26 nA at tt, but its current then spreads from 4.4 to 5.0 uA over corners, so it was not taken. A poly resistor from OUT to VSS beside a 1.2 uA mirror lowers the TIA's own noise at tt from 0.53 to 0.48 nA (0.46 nA with the resistor alone), but its current then follows VDD less the PMOS Vsg, from 3.3 to 6.0 uA over corners, which the architecture does not allow. With both TIAs at ff_hot (0.62 nA each, R_f included) and the other blocks at their budgets, the chain comes to about 0.95 nA against the specification's 1 nA, so this stays open.

Note that NB also carries the bias block's own noise to OUT. With the RC on NB at 140 kHz, tia_noise at tt gives 0.39 nA of it at the input, beside 0.53 nA of the TIA's own. It is common to both TIAs, so the difference amplifier rejects it, and tia_noise prints the TIA's own share apart.

Every figure here is from the schematic, from the block bench named beside it.
