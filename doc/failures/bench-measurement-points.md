# Three bench figures that measured the wrong thing

Each was found on the first chain runs at tt (schematic) and fixed in the bench or the measurement, with no limit changed.

**Pulse-width distortion of 100%.** chips200n printed pwd_pct = 100 with zero chip errors. The run stopped at 404 us, so the last scored pulse's received edge, one latency later, was never simulated and the pulse counted as missed. The chip benches now run one chip longer (405 us and 278 us), and the measurement fails with a message when the waveform ends before the last scored pulse can arrive. The figure is now 4.34% at tt.

**Noise of 27 nA.** The noise bench first took the noise between OUT and REF. The output stage has no diode and rests at a rail in the dark, so the transimpedance to OUT was 6.6 kohm and REF's own replica noise, divided by it, gave 27 nA. The figure is now taken at gout2 against setp2, the last linear node (0.932 nA at tt).

**A pinned loop with a 90 degree margin.** With the loop 1 OTA inputs swapped, ctl1 rests at VSS and the OTA's output device is in triode. Its conductance at E reads as a healthy integrator, and loop1_pm came out at 90 degrees. The stability bench now prints a loop margin only if the control voltage is 100 mV inside the rails and the sensed node within 20 mV of its set-point at the operating point. The planted fault now fails loop1_pm.
