# Postamp of starved push-pull pairs

This note is the changed part of the receiver plan for the postamp, as built after its review. The bias mirror, TIAs, ambient loops, difference amplifier and comparator stay as they were, and so do the loop capacitors and the benches of the locked table. The review's three faults and what we changed are in the design review.

## Signal path

The postamp is pseudo-differential from its first stage to OUT and OUTB.

```
IN -> LS1 => sense1/sense1b => G1a G1b G1c => gout1/gout1b => LS2 => sense2/sense2b => G2a G2b G2c G3 => OUT/OUTB -> comparator
vr1 -^  cm1 <- CMFB <- setp1 (R1)                              cm2 <- CMFB <- setp2 (R2)
      F1, F1b -> OTA1 -> ctl1 (E1)                     trim <- ctl2 (E2) <- OTA2 <- F2, F2b
```

- Every gain stage is a pair of current-starved push-pull inverters that share one PMOS starving device (0.6 uA from PB) and one NMOS starving device (0.3 uA from NB), each output loaded by an NMOS diode to VSS (Section III-C of "Design of an integrated optical receiver in a standard CMOS process"). The shared nodes are virtual grounds for the difference, so each side gains (gm_p + gm_n)/gm_d, and the diodes carry the fixed difference of the starving currents, which sets the output common mode.
- The PMOS inputs sit in a well tied to the shared PMOS node, which lowers their gate-source voltage at ss_cold.
- A limited pair swings its high side about 45 mV over the common mode and pulls its low side toward the shared NMOS node. The difference is symmetric, so the pairs need no clamps.
- G3 has diodes five times wider than G2a to G2c, so OUT and OUTB rest about 0.1 V lower, where the comparator's PMOS pair keeps its tail saturated at ss_cold. The comparator takes OUT and OUTB on its two inputs.

## Loops

- LS1 is an NMOS pair with split tails of 0.54 uA and 300 kohm between its sources, IN on one gate and vr1 on the other. The resistor carries only the signal, so IN's low rest level leaves the tails their headroom, and sense1 - sense1b stays linear over the 200 nA swing. Its 1.2 Mohm loads give a differential gain of about 3.2.
- A common-mode pair compares cm1, the midpoint of the loads, with setp1 and sets LS1's PMOS sources. setp1 is a replica of G1a, a full pair with its inputs tied to its outputs, so the sensed nodes rest at the set-point of the pair that they drive.
- Loop 1 filters sense1 and sense1b through two equal 3 Mohm low-passes and OTA1 compares the two. It moves vr1 through ctl1, as before.
- LS2 is a degenerated PMOS pair on gout1 and gout1b with 300 kohm loads to cm2. Its common-mode pair sets its tails, and its replica is setp2, a copy of G2a. The loads are small so that a limited sense2 swings about 90 mV each side, which keeps OTA2 linear.
- Loop 2 trims the differential at sense2 with two weak-inversion NMOS sinks of 0.3 uA, which take LS2's whole tail current, one gated by ctl2 and one by a diode copy. E2 returns to another copy of that diode, so ctl2 starts at a balanced trim. OTA2 runs from the least tail that the kit models well at ss (W 0.5 um, L 20 um), so that ctl2 follows the pattern and the noise as little as it can.
- Each loop senses ahead of its gain stages. sense1 is linear to 200 nA, so loop 1 keeps its gain there. gout1 limits from about 20 nA, and loop 2 then holds the mean of a symmetric difference at zero.

The loops' crossovers and margins with the postamp extracted are in the datasheet (postamp_loop), and the margins in the chain are rows of the locked table (stability).

## Offset

A loop corrects only what lies ahead of its sensed node, and what lies beyond refers to the input through the transimpedance to that node. With LS1's gain, sense1 - sense1b sees 3.5 to 5.9 Mohm, so G1a's 3 sigma input offset of about 10 mV is 2 nA or less. G1a and its replica have inputs at L 1 um, and G1a to G1c diodes of W 2, L 2 um, for matching. The loop nulls the difference itself, so neither the replica's nor OTA1's mismatch is in series with G1a's. OTA1's systematic offset, 1.0 to 2.4 mV over the corners, adds up to 0.7 nA (note on the first cut of the pair postamp).

The offset bench takes each pair of nodes differentially: sense1 - sense1b, gout1 - gout1b, sense2 - sense2b and gout2 - gout2b, each against its differential transimpedance at 500 kHz.

## Supply

The postamp's own supply current in the dark is in the supply budget (supply_blocks), against its 12.5 uA share. By design the seven pairs and two replicas take 0.6 uA each, LS1 1.1 uA with 0.3 uA for its common-mode pair, LS2 0.6 uA with 0.3 uA, the trim references 0.75 uA, the E returns 1.6 uA and the OTAs about 0.07 uA. The last stage's bias copy and the clamp biases of the class-A postamp are gone, since a pair couples no net edge into PB.

## Layout

Each pair is drawn as one group in signal order, mirrored about its starving devices, with its PMOS inputs in a well of their own on the shared node. The replicas stand beside G1a and G2a. The filters, OTAs and capacitors stand above a substrate-tie strip, with the OTA pairs split A B B A in wells of their own.
