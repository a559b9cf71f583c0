# Wire load of the first postamp floorplan

**Symptom.** The first drawing of the postamp was clean in DRC and LVS, but with the postamp extracted its loop margins fell well below the schematic's. postamp_loops gave 44.5 deg at tt, 40.1 at ss_cold and 46.0 at ff_hot, against 57.3, 56.2 and 59.4 on the schematic (`signoff sim signoff/postamp.toml postamp_loops`, with and without `--schematic`). The extracted netlist held 267 fF on sense1, 261 fF on gout1, 225 fF on n1a, 228 fF on filt1 and 240 fF on vr2, where the schematic had estimated 3 to 10 fF of wire on each.

**Cause.** In that floorplan every row had a channel above it and every net of more than one channel climbed on a riser beyond the right end of the rows. A net such as sense1 ran a metal3 track from its pins to the right edge in three channels, up to 440 um each. The added capacitance on filt1 (0.45 pF drawn) and on vr2 (0.45 pF drawn) moved poles of both loops down towards their crossovers.

**Fix.** The stages stand in zones in signal order (level shift and control of loop 1, the first gain stage with its replica, the loop 1 OTA, level shift and gain stages of loop 2, the loop 2 OTA, the last stage with its replica), with each zone's resistors, NMOS and PMOS stacked over one another. A net of more than one channel climbs on metal4 at the first free place from the median of its pins, so its tracks stay within its zone. The extracted netlist then holds 68 fF on sense1, 44 fF on gout1, 69 fF on n1a, 103 fF on filt1 and 84 fF on vr2, and postamp_loops gives 53.6 deg at tt, 53.4 at ss_cold and 48.0 at ff_hot (extracted).
