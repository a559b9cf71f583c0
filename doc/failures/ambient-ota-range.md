# Output and input range of the ambient loop's OTA

**Symptom.** The first ambient loops, on the schematic, failed in three ways before one held at every corner (scratch decks of the TIA with its bias block, DC sweeps of 0 to 4 uA and a start-up with light on).
- A five-transistor OTA with its PMOS pair on IN and a quarter tap of R_f had more than one operating point. At ss_cold the solver found IN at 1.45 V, OUT at 0.55 V and the canceller fully on, with no light at all. In the dark its output also stopped at 1.16 V at tt, where the canceller still sourced 12 nA.
- The same OTA with an NMOS pair could not pull the canceller's gate below 0.54 V at ss_cold, so 4 uA was not cancelled. When the TIA clipped high at power-up, its tail rose with OUT and the gate could not come down at all.
- With a symmetric OTA, a fast tail of 0.6 uA through quarter mirrors slewed the gate at 15 to 25 mV/us, and after 35 us the lit TIA at 4 uA was still clipped at tt and ss_cold.

**Cause.** IN and OUT rest one PMOS gate-source voltage below VDD (1.03 V at ss_cold), so a PMOS pair has room there only at nanoamperes, and an NMOS pair not at all once OUT clips high. An overshooting canceller lifts IN out of the PMOS pair's range, and a pair that is off leaves the gate node floating, which the DC solver took as a solution.

**Fix.** A symmetric OTA whose PMOS pair senses IN against OUT, so that its output runs from 0.1 V to VDD - 0.05 V. When IN rises out of range, OUT falls and keeps the OUT device on, which pulls the gate up and turns the canceller off. Within the power-up window the fast tail is switched in and the OTA's diodes drop to a fraction of their width, so the mirrors pass more of the pair's current. With a 1.5 times wider OUT device and quarter mirrors after the window, the lit TIA took up 4 uA within 35 us at tt, ss_cold, ss_hot and ff_hot, and the DC sweep had one operating point at every corner (tia_op, schematic). The mirrors were then made unequal for another reason (note on reverse current in R_f), which also keeps the canceller off in the dark.
