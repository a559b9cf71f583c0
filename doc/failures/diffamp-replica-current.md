# Coupling corner set by the resistor replica

**Symptom.** In the first netlist the coupling corner came out at 9.9 kHz at tt, against the 4 kHz that the replica ratio was sized for.

**Cause.** The replica diode that sets the gate of the active resistors took its own 36 nA from PB and passed it into the threshold replica, on top of the 100 nA that the replica shared with each bias inverter. The replica threshold rose 25 mV above the bias inverters. The active resistors run in weak inversion with their source at the real threshold, so they conducted about 2.6 times more than intended.

**Fix.** One PMOS source now feeds the replica diode and the threshold replica in series. The threshold replica then carries the same current as a bias inverter and sits within 2 mV of it, and the corner follows the W/L ratio of the active resistor to the replica diode. diffamp_ac gives 4.86 kHz at tt and 3.26 to 7.27 kHz over the five corners.

Every figure here is from the schematic, from the block bench named beside it.
