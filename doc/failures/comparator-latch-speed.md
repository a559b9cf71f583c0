# Slow decisions with cross-coupled loads

**Symptom.** With the first stage built as a PMOS pair into diode loads with cross-coupled NMOS devices (hysteresis ratio 1.25, loads W 2 um, L 2 um), the rise delay was 110 to 155 ns and the fall delay 58 to 74 ns for a 50 mV overdrive with 30 ns edges, over the five corners (schematic, comparator_tran with the new input levels).

**Cause.** Each load node carries the gates of a diode, a cross device and a mirror copy, about 90 fF at the area that the offset needs. The node that is released must fall by a whole gate-source voltage through its own diode and the cross device, about 0.6 V at 0.5 uA, and the decision waits for it because the mirror fed from that node holds the output until it is off.

**Fix.** The first stage is now a PMOS pair into an NMOS mirror, whose output node carries only drains and one short gate, and the hysteresis is one tail unit steered to the side that holds the present decision. The second stage is a short NMOS against a 1 uA PB source. comparator_tran now gives rise delays of 20.3 to 28.4 ns and fall delays of 22.5 to 25.7 ns over the five corners (schematic).
