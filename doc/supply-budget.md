# Supply budget

The specification allows 40 uA at tt, bench bias current included. The budget below gives every block its share before it is designed, and keeps at least 2 uA to spare. The present column is each block's own supply current in the dark at its operating point (supply_blocks bench at tt, schematic, each block on its own supply source). The supply row itself is measured on the 200 nA chain transient (chips200n), which also carries the comparator's switching and the bias copies' wiring.

| Block | Budget (uA) | Present (uA) |
|---|---|---|
| bias mirror, bench current included | 2.5 | 2.04 |
| TIA, two | 7 | 9.56 |
| ambient loops, two | 1 | 0.026, inside the TIA figure |
| difference amplifier | 5.3 | 5.24 |
| postamp, two loops with their OTAs and E returns | 12.5 | 10.9, pairs, extracted (postamp_gain) |
| comparator with output stage | 3.6 | 2.80 |
| signal detect | 1 | not built |
| power-down control and decoder | 2 | not built |
| wiring of bias copies not in the block figures | 1.5 | |
| total | 36.4 | 32.93 in the dark |

The ambient loops take 13 nA of slow tail each after the power-up window, and their cancellers carry the photocurrent itself, which reached VDD through the TIAs before. The loops therefore needed no room, and the TIAs stay at 4.7 uA each, over their share by 2.5 uA for the pair. Their 6.2 MHz is about three times what the chain uses, so they are the first place to take current from when the signal detect and the decoder need it. The postamp of starved pairs takes 10.9 uA in the dark at tt with its layout extracted, within its share, and the receiver 31.1 uA (chips200n, postamp extracted). The other figures of this table are from the class-A postamp's run.
