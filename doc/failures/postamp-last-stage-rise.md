# Slow rise of OUT with the drawn wire load

**Symptom.** With the postamp extracted, chips200n at tt read pwd_pct 16.2 against 15, where the schematic had read 9.8 (`signoff sim signoff/downlink.toml chips200n --corner tt`). Every high pulse of CHIP was short and every low pulse long, by 11.8% of a chip on average, with a scatter of about 4% either way.

**Cause.** The last stage had no low clamp, so OUT fell toward VSS on every low chip and had to rise about 0.5 V back over REF on the 0.54 uA of its PMOS sources, while it fell from 90 mV above REF on its input device. The extracted OUT carried about 60 fF of wire more than the schematic's estimate, which stretched the slow rise.

**Fix.** The last stage and its replica have a low clamp on vclamp_last, a copy of the clamp bias that hangs on pb_last, so OUT stays about 130 mV under REF. With it the schematic read pwd_pct 3.7 at tt and 6.2 at ss_cold. The clamp holds OUT in its linear range in the dark, though, and the comparator's tail then followed OUT into PB through the tail devices' gate-drain capacitance. postamp_loops on the schematic fell from 57.6 to 47.3 deg at ss_cold (loop 1), and an ideal PB for the comparator alone in the same bench brought it back to 57.7 deg. A four times larger capacitor on the comparator's PB low-pass gave 53.6 deg. The comparator now makes its own PMOS bias from NB, a copy of the bias block's PB branch (1 uA), and leaves PB unused. With both changes, F of loop 1 drawn smaller to allow for its wire (see the note on the wire load) and the postamp extracted, chips200n read pwd_pct 4.56 at tt and 7.22 at ss_cold, and postamp_loops 54.4, 53.0 and 59.8 deg at tt, ss_cold and ff_hot.

A later full sign-off run, after the last stage had moved to its own bias copy from NB, missed the settle row at ss_cold and ss_hot (228.4 and 292.4 us, postamp extracted). Both loops were in place by 130 us, but the ripple of ctl1 and ctl2 at 20 nA had grown to 8 to 11 mV peak to peak, so they kept leaving the 5 mV band. In chips20n at ss_cold on the schematic, the clamp with the comparator on PB gave 126.5 us, the comparator on NB without the clamp 124.7 us, and both together 222.8 us. NB sets the nodes to which both loop capacitors return (ebase1 and ebase2), so what the comparator's tail puts on NB reaches ctl1 and ctl2 almost one to one. With NB reaching the comparator's bias copy through 1 Mohm and 2 pF, the same run gave 94.7 us and 4.4 mV of ripple, and with the postamp extracted chips20n read 123.4, 129.1 and 137.4 us at tt, ss_cold and ss_hot.
