# Reverse current in R_f with the ambient loop at the mean

**Symptom.** With the OTA balanced, the loop removed the grid's mean, and at 2 uA pp the lit TIA's R_f had to carry plus and minus 1.7 uA. A DC sweep of reverse current at ss_hot moved OUT only 105 mV at 1 uA and lifted IN by 0.52 V at 2 uA, and a chain with the loop settled lost 32 chips of the locked 2 uA row at tt and ss_hot (review of the ambient-light plan, schematic). In our own chain with the symmetric OTA, settle_2u had no figure at ss_hot, because ctl1 still moved 6.8 mV in a period at 151 us.

**Cause.** The TIA's diode load conducts more as OUT falls, so its output cannot sink the reverse current, and the lit TIA loses the low chips. The loop then also moved tens of millivolts on its gate after the window, while it walked from the fast mode's median to its slow equilibrium.

**Fix.** The OTA's pull-up mirror is eight times stronger than its pull-down, in both modes. A large signal then settles with R_f's current near zero at its minimum, so R_f carries 0.1 to 3.6 uA at 2 uA pp as it did without a canceller, and with small signals about 90 mV of forward drop stays on R_f. After the window the gates move less than 4 mV (chips2u probe at ss_hot, schematic), and settle_2u reads 148.6 us at ss_hot and 126.3 us at ff_hot.
