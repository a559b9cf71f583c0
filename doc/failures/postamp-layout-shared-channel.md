# NMOS and PMOS rows sharing one channel

**Symptom.** With the PMOS row dropping its pins into the channel over the NMOS row, Magic's full DRC (style drc(full), run on the written GDS while drawing) reported 183 metal2 spacing errors and two via2 spacing errors in that channel.

**Cause.** A PMOS pin and an NMOS pin at nearly the same x both ran metal2 into the shared channel, one from above and one from below. Wherever the PMOS pin's track lay below the NMOS pin's track the two stubs overlapped.

**Fix.** Each transistor row rises to a channel of its own above it, and a net of both rows climbs from one channel to the next on metal4, which no stub uses. Only the top capacitor row drops into the channel below it, and its plates leave on metal4 while the PMOS stubs there are metal2.
