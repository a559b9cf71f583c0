# The model's pulse-width distortion at 200 nA

**Symptom.** The model's pulse-width distortion at 200 nA does not agree with the transistors within 4% of a chip at tt. The transistors read 4.83% (chips200n inside the model bench, postamp extracted). Each attempt below was run with `signoff sim signoff/downlink.toml model --corner tt`, except where a script over the same run folder is named.

**Cause.** At 200 nA the chain limits from LS1 onwards. IN swings about 145 mV against the 85 mV range of LS1's doublet, and every later stage sits at its limits for most of a chip. Each replica-bias loop senses its stage after that stage limits, so the threshold wander that a loop adds for the pattern's low-frequency content does not grow with the amplitude, while the input's slope does. The loops' small-signal response is not gentle either. In the chain's .ac at tt (the noise deck's transfer), sense1 peaks at 2.1 times its 500 kHz value near 31 kHz and gout2 at 3.2 times near 20 kHz. A linear model carries that peaking to every amplitude and scatters the pulse widths by about twice the transistors' scatter.

**Attempts.**

1. Poles from the block figures: the TIA's and difference amplifier's bandwidth and coupling corner, the eight stage bandwidths, and loop 1 and loop 2 as first-order high-passes at their measured corners (6.2 and 5.0 kHz). It read 3.46%, 1.37% apart. Its transfer has none of the loops' peaking, though, and we did not keep a model whose transfer the transistors' .ac contradicts below 100 kHz.
2. The small-signal chain as the product of each block's measured response (tia_ac, diffamp_ac, and every postamp stage from postamp_gain), with the comparator's trip points and delays. It read 9.89%, 5.06% apart. Pulses of one chip came out between -96 and +83 ns off their width, against -48 and +35 ns in the transistors. Limits added after each stage, as measured by postamp_swing, gave 13.3, 10.0 and 9.3% for limits of half, once and twice the measured ones (a Python script, not kept, over the block benches' folders of that run).
3. Limits at each stage, with each loop's closed-loop shaping 1/(1 + T) after the limit and the stage's forward part S (1 + T) before it, from the loop gain that postamp_loop measures. It read 9.19% without offset, 4.36% apart. With the nominal error of sense2 that the offset bench measures (+0.22 mV at tt) added at sense2, it reads 9.31%, 4.49% apart (sign-off run). This is the model that the bench runs.
4. The loop solved around its limit, out = clip(S (1 + T) x - w) with w = T out, by Newton steps over the pattern period (a Python script, not kept, over the block benches' folders of a model bench run at tt). At tt it read 8.50% (3.67% apart), but it found no periodic solution for LS2 at 2 uA, nor at 200 nA once the steps were damped, and took 15 s a case. We did not keep it.

**Fix.** None yet. The model keeps attempt 3, and model_agreement stands in signoff/pending with 4.49%. The BER row does not depend on this figure: its eye is taken from the small-signal chain, which limiting can only open further.
