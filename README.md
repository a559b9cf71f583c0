# sustaindownlink

sustaindownlink is the optical downlink receiver of an implanted neurostimulator, in SKY130. It takes Manchester-coded 850 nm light through the skin at 1 Mchip/s from a two-grid spatially modulated light (SML) detector and returns clean chips from a 1.8 V supply at 40 uA or less. Two identical TIAs feed a difference amplifier that removes the slow diffusion tail common to both grids. A limiting postamplifier with two cascaded replica-bias loops brings the signal to full swing while the loops take out offset, and a continuous-time comparator with hysteresis makes the decision. Every stage runs near weak inversion on nfet_01v8 and pfet_01v8, biased from one bench current.

```
 lit grid  --> sdl_tia --+                      +---------------------- sdl_postamp ----------------------+
                         +--> sdl_diffamp ----> |  LS1 -+-> G G G ---> LS2 -+-> G G G(no diode) ----------- |--OUT--> sdl_comparator --> CHIP
 dark grid --> sdl_tia --+   (5 pF coupling)    |   ^   F                ^   F                REP3 ------- |--REF-->  (hysteresis)
                                                |   E <- OTA <- REP1     E <- OTA <- REP2                   |
 IBIAS --> sdl_bias --> NB, PB to every block   +-----------------------------------------------------------+
```

## Results

Every figure below is from the schematic (nothing is drawn yet) and names the bench and corner that made it. The corner figures come from `signoff run signoff/downlink.toml`, which writes every row at every corner to build/signoff/downlink/spec/table.md.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| receive_tt: PRBS7 at 200 nA received | 0 chip errors | 0 | tt | chips200n |
| receive: the same at every corner | 0 chip errors | 0 at all five corners | | chips200n |
| errors_20n: 20 nA with 1 nA rms injected noise | 0 chip errors | 0 at all five corners | | chips20n |
| errors_2u: 2 uA | 0 chip errors | 0 at all five corners | | chips2u |
| pwd_200n: pulse-width distortion at 200 nA | at most 15% of a chip | 6.31% (4.34% at tt) | ss_hot | chips200n |
| noise: input-referred, 1 kHz to 2 MHz | at most 1 nA rms | 1.123 nA, missed (0.932 at tt) | ff_hot | noise |
| offset: residual, input-referred, 3 sigma | within 3 nA | -2.02 nA over 30 samples | tt | offset |
| supply: bench bias current included | at most 40 uA | 25.7 uA | tt | chips200n |
| settle: both loops after power-up | at most 150 us | 129.6 us (51.1 at tt) | ss_cold | chips20n |
| tia_pm: TIA at 0, 0.3 and 1.8 uA of DC light | at least 45 deg | 46.2 deg | ff_cold | stability |
| loop1_pm, loop2_pm: replica-bias loops | at least 45 deg | 57.1 and 55.9 deg | ss_cold | stability |
| ber_model: model BER at 20 nA | at most 1e-10 | not built yet | | model |
| model_agreement: model against extracted layout | within 4% of a chip | not built yet | | model |
| errors_10n (stretch): 10 nA with noise | 0 chip errors | 0 at all five corners | | chips10n |
| errors_2mchip (stretch): 20 nA at 2 Mchip/s | 0 chip errors | 0 at all five corners | | chips2m |

The five corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, 0 and 70 C, high R and C) and ff_cold and ff_hot (1.98 V, 0 and 70 C, low R and C). The noise figure is taken at the input of the output stage (gout2 against its set-point), the last linear node, because the stage rests at a rail in the dark and has no gain there.

![Start-up of both loops and the received chips at 20 nA, tt](doc/plots/chips20n_tt.png)

What is not met stands in [signoff/pending](signoff/pending), which CI prints.

## Set-up and use

Two commands do all set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make receiver` | installs the Python package, then runs the receiver at tt (chips200n: Manchester PRBS7 at 200 nA) and prints its figures |
| `make test` | installs the package, checks the committed stimuli against their generator and runs the tests (pytest) |

`make bench BENCH=noise CORNER=ss_hot` runs any bench of signoff/downlink.toml at one corner, and `make signoff` runs the whole sign-off. CI (`.ci/run`) does set-up, the tests, `signoff run` on every configuration in signoff/ and prints signoff/pending.

The project needs ngspice, the SKY130 PDK under $PDK_ROOT and the `signoff` command, which judges the benches against the specification's locked table (signoff/downlink.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, with the reason for each size beside the device, and the top level sdl_receiver with its estimated wire loads |
| benches/ | plain ngspice decks, one per bench of the locked table, and benches/blocks/ for each block's own figures |
| downlink/ | chip errors, pulse-width distortion and settling (chips), offset referral (offset), the PRBS7 stimulus generator (stimulus) and the datasheet plots (plots) |
| tests/ | pytest tests, generated stimuli in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, the design review and short notes on each design failure |

The files in tests/cases/ are generated by `python3 -m downlink.stimulus` and checked against it by `make stimuli`. The plots in doc/ are generated by `python3 -m downlink.plots` from a chip bench's run folder.

## Run time

One chain transient, chips200n at tt on the schematic, takes 72 CPU-seconds (`signoff sim signoff/downlink.toml chips200n --corner tt`), within the 3 CPU-minutes that the architecture allows each. The whole sign-off run took 5 min 8 s of wall time and 35 CPU-minutes on 8 cores, and the whole of CI (`.ci/run`) on a fresh clone took 4 min 28 s of wall time, against a target of 30 minutes.
