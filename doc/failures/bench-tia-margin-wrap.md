# TIA margin at 1.8 uA read 430 degrees

**Symptom.** The stability bench printed tia_pm_1u8_deg = 430.71 at tt, so the least of the three TIA margins came from the 0.3 uA case and the 1.8 uA case was never judged (`signoff sim signoff/downlink.toml stability --corner tt`, schematic).

**Cause.** The bench takes the phase of the return ratio as a continuous phase. At 1.8 uA it wrapped a whole turn before the unity crossing, and a margin above 180 degrees was not folded back.

**Fix.** Each crossing's margin is folded into the range of -180 to 180 degrees. The 1.8 uA case now reads 68.6 deg at tt and 65.4 deg at ff_cold, the least of the three cases at every corner, with the lit canceller held off (schematic, same bench).
