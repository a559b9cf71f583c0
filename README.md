# sustaindownlink

sustaindownlink is the optical downlink receiver of an implanted neurostimulator, in SKY130. It takes Manchester-coded 850 nm light through the skin at 1 Mchip/s from a two-grid spatially modulated light (SML) detector and returns clean chips from a 1.8 V supply at 40 uA or less. Two identical TIAs feed a push-pull inverter-pair difference amplifier that removes the slow diffusion tail common to both grids. A limiting postamplifier with two cascaded replica-bias loops amplifies the signal until it limits while the loops take out offset, and a continuous-time comparator with hysteresis compares its last stage with that stage's replica and alone makes the CMOS levels. Every stage runs near weak inversion on nfet_01v8 and pfet_01v8, biased from one bench current.

```
 lit grid  --> sdl_tia --+                       +-------------------- sdl_postamp --------------------+
                         +--> sdl_diffamp -----> |  LS1 -+-> G G G ---> LS2 -+-> G G G -------------------- |--OUT--> sdl_comparator --> CHIP
 dark grid --> sdl_tia --+  push-pull inverter   |   ^   F                ^   F        REP (last G) ---- |--REF-->  (hysteresis)
                            pair, 5 pF coupling  |   E <- OTA <- REP1     E <- OTA <- REP2                |
 IBIAS --> sdl_bias --> NB, PB to every block    +------------------------------------------------------+
```

## Results

Every figure below is from the schematic (nothing is drawn yet) and comes from one `signoff run signoff/downlink.toml` on this machine, which writes every row at every corner to build/signoff/downlink/spec/table.md. The last five rows are the project's own, from the design review.

| Row | Limit | Result (worst corner) | Bench |
|---|---|---|---|
| receive_tt: PRBS7 at 200 nA received, tt | 0 chip errors | 0 | chips200n |
| receive: the same at every corner | 0 chip errors | 0 at all five corners | chips200n |
| errors_20n: 20 nA with 1 nA rms injected noise | 0 chip errors | 0 at all five corners | chips20n |
| errors_2u: 2 uA | 0 chip errors | 0 at all five corners | chips2u |
| pwd_200n: pulse-width distortion at 200 nA | at most 15% of a chip | 12.46% (ss_cold), 9.89% at tt | chips200n |
| noise: input-referred, 1 kHz to 2 MHz | at most 1 nA rms | 0.828 nA (ff_hot), 0.669 at tt | noise |
| offset: residual, input-referred, 3 sigma | within 3 nA | 1.32 nA over 30 samples (tt) | offset |
| supply: bench bias current included | at most 40 uA | 31.8 uA (tt) | chips200n |
| settle: both loops after power-up, 20 nA | at most 150 us | 173.4 us (ss_cold), missed; 108.3 to 147.1 elsewhere | chips20n |
| tia_pm: TIA at 0, 0.3 and 1.8 uA of DC light | at least 45 deg | 67.4 deg (ff_cold) | stability |
| loop1_pm, loop2_pm: replica-bias loops | at least 45 deg | 56.4 and 55.4 deg (ff_cold) | stability |
| ber_model: model BER at 20 nA | at most 1e-10 | not built yet | model |
| model_agreement: model against extracted layout | within 4% of a chip | not built yet | model |
| errors_10n (stretch): 10 nA with noise | 0 chip errors | 0 at all five corners | chips10n |
| errors_2mchip (stretch): 20 nA at 2 Mchip/s | 0 chip errors | 190 at ss_cold and ss_hot, missed; 0 elsewhere | chips2m |
| glitches: CHIP pulses shorter than half a chip, 20 nA with noise | 0 | 0 at all five corners | chips20n |
| supply_step: 20 nA with a 50 mV supply step of 1 us edges | 0 chip errors | 0 at all five corners | supply_step |
| startup: self-biased nodes after a 1 us and a 1 ms ramp | within 10 mV | 2.96 mV (ss_hot) | startup |
| settle_200n, settle_2u: as settle, against the controls' own periodic ripple | at most 150 us | no figure at ss_hot and ff_cold (200 nA) and at ss_hot and ff_hot (2 uA), missed; 102.5 to 149.0 us elsewhere | chips200n, chips2u |
| out_levels: OUT's levels beyond the comparator's trip points, 20 nA | at least 0 mV | 71.5 mV over 30 samples (tt) | out_levels |

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, 0 and 70 C, high R and C) and ff_cold and ff_hot (1.98 V, 0 and 70 C, low R and C). The noise figure is taken at the output of the postamp's second-to-last gain stage (gout2 against setp2), divided by the transimpedance to that node at 500 kHz. Four crossings beyond these corners are in [doc/crossed-corners.md](doc/crossed-corners.md).

![Start-up of both loops and the received chips at 20 nA, tt](doc/plots/chips20n_tt.png)

What is not met stands in [signoff/pending](signoff/pending), which CI prints. Among it are the settle rows above and the specification's current-starved gain inverters, which four recorded attempts did not bring to the gain and settling that the chain needs (doc/failures).

## Set-up and use

Two commands do all set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make receiver` | installs the Python package, then runs the receiver at tt (chips200n: Manchester PRBS7 at 200 nA) and prints its figures |
| `make test` | installs the package, checks the committed stimuli against their generator and runs the tests (pytest) |

`make bench BENCH=noise CORNER=ss_hot` runs any bench of signoff/downlink.toml at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) does set-up, builds the postamp's GDS, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under $PDK_ROOT and the `signoff` command, which judges the benches against the specification's locked tables (signoff/downlink.limits.toml for the receiver, signoff/postamp.limits.toml for the drawn postamp). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, with the reason for each size beside the device, and the top level sdl_receiver with its estimated wire loads |
| layout/ | the Magic script that draws the postamp (`make layout`) and the script that renders its GDS for the datasheet |
| benches/ | plain ngspice decks, one per bench of the locked table and of our own rows, benches/blocks/ for each block's own figures, benches/postamp/ for the drawn postamp alone, and benches/crossed.toml for `make crossed` |
| downlink/ | chip errors, pulse-width distortion, glitches and settling (chips), offset referral (offset), the PRBS7 stimulus generator (stimulus) and the datasheet plots (plots) |
| tests/ | pytest tests, generated stimuli in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, the revised plan with its review, the crossed corners and short notes on each design failure |

The files in tests/cases/ are generated by `python3 -m downlink.stimulus` and checked against it by `make stimuli`. The plots in doc/ are generated by `python3 -m downlink.plots` from a chip bench's run folder, and the layout plot by `$PYTHON_EXE layout/plot.py build/gds/sdl_postamp.gds doc/plots/layout_postamp.png --width 900` with the KLayout module. The GDS itself is never committed: `make layout` builds it, and CI builds it before sign-off.

## Run time

One chain transient, chips200n at tt on the schematic, took 157 CPU-seconds on this machine (`signoff sim signoff/downlink.toml chips200n --corner tt`, user time of its one core), within the 3 CPU-minutes that the architecture allows each. The chip benches at 1 Mchip/s take a largest time step of 20 ns, and the same run with 10 ns took 217 s. Inside CI the sign-off run spent 1233 s of wall time on its spec checks and 12 s on the planted fault, on 8 cores, and the whole of CI (`.ci/run`) on a fresh clone with an empty HOME took 21 min 4 s and 154 CPU-minutes, against a target of 30 minutes.
