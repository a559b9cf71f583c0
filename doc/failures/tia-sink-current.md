# TIA sink current above budget

**Symptom.** The first cut sized the NMOS sink at five bias diodes (W=20, L=2) for 5 uA, and tia_op read 5.89 uA from the TIA's supply at tt. Two TIAs would then take 11.8 uA against the 10 uA of the receiver architecture (Budgets).

**Cause.** The bias diode in sdl_bias holds its drain at its gate, 0.60 V, while the sink's drain rests at OUT, about 0.84 V at tt. Over that extra 0.24 V the output conductance of the L=2 nfet raises the mirrored current by about 18%.

**Fix.** The sink is now four diodes wide (W=16, L=2). It keeps L=2 so that it tracks the bias diode over corners. tia_op reads 4.71 uA at tt and 4.66 to 4.74 uA at the other four corners.

Every figure here is from the schematic, from the block bench named beside it.
