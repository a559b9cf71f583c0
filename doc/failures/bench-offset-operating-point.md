# Offset bench on a transient operating point

**Symptom.** With the pair postamp, the offset bench gave 3 sigma figures of tens of microamperes at ss_cold, ff_hot and ff_cold, from one to six of the 30 samples at a corner. Those samples read sense1 - sense1b of 160 to 490 mV with ctl1 in range. The same deck run by hand with its seed converged to 1 to 2 mV.

**Cause.** At those samples ngspice's dynamic gmin, true gmin and source stepping all failed, and the operating point fell back to a transient one, which left a loop out of range. Which samples failed moved with any change of starting guess or gmin. A .nodeset at the settled levels made it worse.

**Fix.** benches/dark_bench.inc puts a 1 Tohm shunt on every node, a thousandth of the OTA outputs' own resistance. The offset bench retries the operating point at a gmin of 1e-12, 1e-14, 1e-15, 1e-13 and 1e-16 S until both loops sit within 20 mV of their set-points with their controls 100 mV inside the supply, and a sample that never does prints no figure and fails the row. The noise, stability, out_levels and start-up benches retry their operating points the same way. With the postamp extracted, at the five corners, 147 of the offset bench's 150 samples converged at the first try, two at the second and one at the fourth.
