# Slow edges at OUT

**Symptom.** With OUT taken from an NMOS input stage with a PMOS current source (1 uA) and no diode, OUT rose and fell in 65 to 68 ns (10 to 90%, 15 fF load, tt, schematic) against a limit of 20 ns.

**Cause.** A class-A stage can only pull up with its source current, and the limited swing at gout2 leaves its input device partly on. Raising the source to the 2 uA that 20 ns needs does not fit the 8 uA budget.

**Fix.** The last stage is now a push-pull pair. The pull-down is gated by gout2, and the pull-up is a PMOS mirror fed from n2a, one stage earlier and of opposite phase. It drives only a small node, swing, followed by two inverters. At rest the pull-down is twice the pull-up, so swing sits near ground in the dark and the inverters draw no current. OUT edges are now under 1 ns.
