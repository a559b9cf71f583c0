# Gain stage clamps drawing the supply budget

**Symptom.** A diode-limited gain stage only limits its high side, so the first chain of clamp-free stages fell to about 30 mV on every low half-cycle. The rising edges then charged 0.5 V from the stage current, and with 110 mV at IN the delay from IN to OUT was 295 ns for rising and 405 ns for falling edges (tt, schematic), more than 10% of a chip. A follower clamp on every stage fixed the timing, but the supply current with signal rose from 8.8 to 24 uA.

**Cause.** The clamp follower supplies whatever the next input device draws. G1a sees the full level-shift swing (220 mV at 200 nA), so its input device drew over 100 times its rest current, about 4.7 uA, through its clamp.

**Fix.** G1a and its replica carry no clamp, and G1b onward keep one. Those stages see only the clamped swing of the stage before (about 55 mV up), so each draws about 0.3 uA extra on average when limiting. With 110 mV at IN the rising and falling delays are now 214 and 225 ns, and the block draws 7.9 uA from VDD at tt.
