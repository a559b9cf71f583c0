# sustaindownlink

sustaindownlink is the optical downlink receiver of an implanted neurostimulator, in SKY130. It takes Manchester-coded 850 nm light through the skin at 1 Mchip/s from a two-grid spatially modulated light (SML) detector and returns clean chips from a 1.8 V supply at 40 uA or less. Two identical TIAs feed a push-pull inverter-pair difference amplifier that removes the slow diffusion tail common to both grids. Each TIA has an ambient loop that sources the grid's steady photocurrent back into its input, so background light up to 1 uA leaves the TIAs near rest. A limiting postamplifier of seven current-starved push-pull pairs with two cascaded replica-bias loops amplifies the difference until it limits while the loops take out offset, and a continuous-time comparator with hysteresis compares its two outputs and alone makes the CMOS levels. Every stage runs near weak inversion on nfet_01v8 and pfet_01v8, biased from one bench current.

```
            +- ambient loop -+
            v                |
 lit grid  --> sdl_tia --+---+                   +------------------------ sdl_postamp -------------------------+
                         +--> sdl_diffamp -----> |  LS1 ==> G1a G1b G1c ==> LS2 ==> G2a G2b G2c G3 ==============|== OUT, OUTB ==> sdl_comparator --> CHIP
 dark grid --> sdl_tia --+---+ push-pull inv.    |   ^  ||                   ^  ||                                  |                  (hysteresis)
            ^                | pair, 5 pF        |  vr1 F1 -> OTA1 -> E1    trim F2 -> OTA2 -> E2                 |
            +- ambient loop -+ coupling, HOLD_B  |  common mode of LS1 at REP1, of LS2 at REP2                   |
 IBIAS --> sdl_bias --> NB, PB to every block    +--------------------------------------------------------------+
```

## Results

The receiver figures below come from `signoff sim signoff/downlink.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on this machine, on the netlists that CI signs off, with the postamp extracted from its layout (Magic, capacitance only) and the TIAs, difference amplifier, comparator and bias block as schematics with estimated wire loads. The drawn postamp's own rows come from `signoff run signoff/postamp.toml`. `signoff run` writes every row at every corner to build/signoff/downlink/spec/table.md. The last rows are the project's own, from the design reviews and the model.

| Row | Limit | Result (worst corner) | Netlist | Bench |
|---|---|---|---|---|
| receive_tt: PRBS7 at 200 nA received, tt | 0 chip errors | 0 | postamp extracted | chips200n |
| receive: the same at every corner | 0 chip errors | 0 at all five corners | postamp extracted | chips200n |
| errors_20n: 20 nA with 1 nA rms injected noise | 0 chip errors | 0 at all five corners | postamp extracted | chips20n |
| errors_2u: 2 uA | 0 chip errors | 0 at all five corners | postamp extracted | chips2u |
| pwd_200n: pulse-width distortion at 200 nA | at most 15% of a chip | 6.88% (ss_hot), 5.31% at tt | postamp extracted | chips200n |
| noise: input-referred, 1 kHz to 2 MHz | at most 1 nA rms | 0.738 nA (ff_hot), 0.647 at tt | postamp extracted | noise |
| offset: residual, input-referred, 3 sigma of 30 samples at each corner | within 3 nA | 2.50 nA (ff_cold), 1.79 to 2.11 nA elsewhere | postamp extracted | offset |
| supply: bench bias current included | at most 40 uA | 31.1 uA (tt) | postamp extracted | chips200n |
| settle: both loops after power-up, 20 nA | at most 150 us | 148.1 us (ss_cold), 123.9 to 135.7 elsewhere | postamp extracted | chips20n |
| tia_pm: TIA with 0, 0.3 and 1.8 uA of DC current through R_f | at least 45 deg | 65.5 deg (ff_cold) | postamp extracted | stability |
| loop1_pm, loop2_pm: replica-bias loops | at least 45 deg | 50.3 deg (ff_cold) and 68.4 deg (ss_cold) | postamp extracted | stability |
| postamp_loop_pm: both loops, postamp alone | at least 45 deg | 51.4 deg (ss_cold) | postamp extracted | postamp_loops |
| DRC (KLayout deck and Magic) and LVS of the postamp | clean, match | clean, match | layout | signoff/postamp.toml |
| ber_model: model BER at 20 nA | at most 1e-10 | 10^-18.8 (ff_cold), 10^-30.2 at tt | model from block benches, postamp extracted | model |
| model_agreement: model against the transistors, pwd at 200 nA, tt | within 4% of a chip | 0.28% (model 5.03%) | model against the chain, postamp extracted | model |
| errors_10n (stretch): 10 nA with noise | 0 chip errors | 0 at all five corners | postamp extracted | chips10n |
| errors_2mchip (stretch): 20 nA at 2 Mchip/s | 0 chip errors | 189 to 190 at every corner, missed | postamp extracted | chips2m |
| glitches: CHIP pulses shorter than half a chip, 20 nA with noise | 0 | 0 at all five corners | postamp extracted | chips20n |
| supply_step: 20 nA with a 50 mV supply step of 1 us edges | 0 chip errors | 0 at all five corners | postamp extracted | supply_step |
| startup: self-biased nodes after a 1 us and a 1 ms ramp | within 10 mV | 3.00 mV (ss_hot) | postamp extracted | startup |
| settle_2u: as settle at 2 uA, against the controls' own periodic ripple | at most 150 us | 139.9 us (ss_hot) | postamp extracted | chips2u |
| settle_200n: the same at 200 nA | at most 150 us | no figure at ss_hot, ff_cold and ff_hot, missed; 134.4 us at tt | postamp extracted | chips200n |
| out_levels: OUT - OUTB beyond the comparator's trip points, 20 nA | at least 0 mV | 539 mV over 30 samples (tt) | postamp extracted | out_levels |
| ber_model_tt: model BER at 20 nA, tt alone | at most 1e-10 | 10^-30.2 | model from block benches, postamp extracted | model |
| background_2u: 2 uA over 1 uA of steady background, with noise | 0 chip errors | 0 at all five corners | postamp extracted | background2u |
| background_pwd: pulse-width distortion at 200 nA over 1 uA of background | at most 15% of a chip | 6.82% (ss_hot), 4.16% at tt | postamp extracted | background200n |
| background_20n: 20 nA over 0.2 uA of background, shot and loop noise injected | 0 chip errors | 0 at all five corners | postamp extracted | background20n |
| drift_20n: 20 nA with the background rising 0.1 nA/us from power-up | 0 chip errors | 0 at all five corners | postamp extracted | drift20n |
| ambient_pm: ambient loops at 0.5, 1 and 4 uA, within and after the power-up window | at least 45 deg | 79.3 deg (ff_cold) | postamp extracted | stability |

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, 0 and 70 C, high R and C) and ff_cold and ff_hot (1.98 V, 0 and 70 C, low R and C). The noise figure is taken at the output of the postamp's second-to-last pair (gout2 against gout2b), divided by the transimpedance to that node at 500 kHz. Every noisy chip bench injects seeded Gaussian noise of 1 nA rms, a new value every 250 ns, and the run fails when the current that it measures is more than 10% off (0.976 to 0.985 nA in these runs). Four crossings beyond these corners are in [doc/crossed-corners.md](doc/crossed-corners.md). The postamp's layout and the background range are in the [datasheet](doc/datasheet.md).

![Start-up of both loops and the received chips at 20 nA, tt (chips20n, sign-off run, postamp extracted)](doc/plots/chips20n_tt.png)

The Python model (downlink/model.py) predicts BER and pulse-width distortion from the block benches, which its bench runs at each corner through the same netlists. At 20 nA it predicts a BER of 10^-30.2 at tt and 10^-18.8 at ff_cold, the worst corner, where the residual offset under mismatch is 2.46 nA at 3 sigma. Its pulse-width distortion at 200 nA is 5.03% of a chip at tt, 0.28% from the transistors'. The [datasheet](doc/datasheet.md) describes the model, and the [note on the postamp of starved pairs](doc/postamp-pairs.md) the postamp.

What is not met stands in [signoff/pending](signoff/pending), which CI prints: settle_200n at ss_hot, ff_cold and ff_hot, the postamp's gain of 50.5 dB against the 60 dB that the architecture asks, the dark state of CHIP, which no row scores yet, and the CI time.

## Set-up and use

Two commands do all set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make receiver` | installs the Python package, then runs the receiver at tt (chips200n: Manchester PRBS7 at 200 nA) and prints its figures |
| `make test` | installs the package, checks the committed stimuli against their generator and runs the tests (pytest) |

`make bench BENCH=noise CORNER=ss_hot` runs any bench of signoff/downlink.toml at one corner, and `make signoff` runs the whole sign-off. `make datasheet-runs` runs, at every corner, the datasheet's runs that no row binds (benches/datasheet.toml): a fast change of background during reception and CHIP in the dark with real noise. CI (`.ci/run`) does set-up, builds the postamp's GDS, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under $PDK_ROOT and the `signoff` command, which judges the benches against the specification's locked tables (signoff/downlink.limits.toml for the receiver, signoff/postamp.limits.toml for the drawn postamp). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, with the reason for each size beside the device, and the top level sdl_receiver with its estimated wire loads |
| layout/ | the Magic script that draws the postamp (`make layout`) and the script that renders its GDS for the datasheet |
| benches/ | plain ngspice decks, one per bench of the locked table and of our own rows, benches/blocks/ for each block's own figures, benches/postamp/ for the drawn postamp alone, benches/crossed.toml for `make crossed` and benches/datasheet.toml for `make datasheet-runs` |
| downlink/ | chip errors, pulse-width distortion, glitches and settling (chips), offset referral (offset), the PRBS7 stimulus generator (stimulus), the system model (model) and its bench (model_bench), and the datasheet plots (plots) |
| tests/ | pytest tests, generated stimuli in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the revised plan with its review, the note on ambient light, the supply budget, the crossed corners and short notes on each design failure |

The files in tests/cases/ (the light patterns and the seeded noise of each noisy chip bench) are generated by `python3 -m downlink.stimulus` and checked against it by `make stimuli`. The plots in doc/ are generated by `make plots` (`python3 -m downlink.plots datasheet`) from the folders of a whole sign-off run, and the layout plot by `$PYTHON_EXE layout/plot.py build/gds/sdl_postamp.gds doc/plots/layout_postamp.png --width 900` with the KLayout module. The GDS itself is never committed: `make layout` builds it, and CI builds it before sign-off.

## Run time

With the pair postamp, `signoff sim signoff/downlink.toml chips200n --corner tt`, the postamp's extraction included, took 306 CPU-seconds of user time with nine other runs beside it. It was not timed alone, so the 3 CPU-minutes that the architecture allows a chain transient is not shown for it (signoff/pending). With the class-A postamp the same transient took 112 CPU-seconds with three other runs beside it. The decks that score chip errors alone take a largest time step of 30 ns, those that measure pulse widths 20 ns, and all take reltol 1e-3. The noise is a pwl() of time in a B source, which sets no breakpoints.

The whole of CI (`.ci/run`) on a fresh clone with an empty HOME took 46 min 16 s of wall time on 8 cores with the pair postamp (SIGNOFF OPEN for the receiver, SIGNOFF PASS for the postamp), over the 30 minutes that CI aims at; every figure in the results table is the same in it. Inside it the sign-off run of signoff/downlink.toml spent 2391 s on its spec checks and 269 s on its two planted faults. With the class-A postamp CI took 27 min 24 s to 37 min 13 s. The pair postamp's small-signal benches retry their operating points, and its chain transients take longer; the CI time stands in signoff/pending.
