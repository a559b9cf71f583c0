Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. Each fault below came with a worked failing case, and the plan was fixed before any block
was sized. A second set of cases, found by reading the plan and the specification, follows in its
own table. Results name the run that made them. The figures in the tables are from the sign-off
run on the schematic before the postamp was drawn. Since then the postamp is drawn and the chain
is signed off with it extracted; where a row's status changed, the table says so, and the README
holds every present figure.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - 1
     - Loops that average the limited output lose their gain once light is present, so they
       settle in 300 to 370 us and leave 9 to 14% of duty error at 150 us.
     - high
     - Each loop senses its first gain stage's input (sense1, sense2) and compares its average
       with a replica of that stage (setp1, setp2). Nothing averages OUT.
     - settle row (chips20n), settle_period_us of chips200n and chips2u, pwd_200n. Sign-off run: settle 173.4 us at ss_cold, missed, 126.0 us at tt; the 200 nA and 2 uA figures are missing at two corners each (fault 15 below). With the last stage on its own bias copy and the postamp extracted, settle is met (137.4 us at ss_hot) and so is settle_2u; settle_200n is open in signoff/pending.
   * - 2
     - A degenerated OTA cannot give a 10 kHz crossover and slew E in 40 us, and an adaptive
       boost ripples E with the data.
     - high
     - Plain weak-inversion PMOS pairs with about 0.14 uA of tail and no boost, driving 10 pF.
     - settle row and loop1_pm, loop2_pm at every corner. Sign-off run: loop1_pm 56.4 deg and loop2_pm 55.4 deg at ff_cold, their worst (met). Crossovers 13.4 and 9.8 kHz (postamp_loop, tt).
   * - 3
     - Holding OUT's average at REF turns 50 mV of REF error into 8.4% of a chip per pulse.
     - high
     - No loop holds OUT. REF is the threshold of a replica of the last limiting stage, and the
       comparator compares OUT with it. The distortion is counted per pulse.
     - pwd_200n at every corner. Sign-off run: 12.46% of a chip at ss_cold, 9.89% at tt (met).
   * - 4
     - With R_f of 250 kohm the dark TIA cannot rise 0.52 V for the 1.8 uA tail at the 2 uA
       row, and 32 chips a period are lost.
     - high
     - R_f is 270 kohm. The kit's pfet_01v8 threshold puts the TIA's rest level 0.96 V below
       VDD at tt (tia_op), so the dark TIA rises 0.45 V at 1.8 uA with room to spare (0.51 V
       against 0.89 V at ss_hot).
     - errors_2u at every corner. Sign-off run: 0 chip errors at all five corners (met).
   * - 5
     - The TIA's margin measured only at rest hides 25 to 37 degrees with DC input, where the
       diode load cuts off.
     - medium
     - 52 fF of MIM across R_f. tia_pm_deg is the least margin at 0, 0.3 and 1.8 uA of DC input,
       from the TIA's two-port return ratio with the real difference amplifier as load.
     - tia_pm at every corner. Sign-off run: 67.4 deg at ff_cold, its worst (met).
   * - 6
     - settle_us passed a loop pinned at a rail, whose control voltage never leaves its band.
     - medium
     - The measurement prints settle_us only if each control voltage stays 100 mV inside the
       rails and each sensed node's mean is within 20 mV of its set-point. The stability bench
       likewise prints no loop margin for a loop out of range.
     - settle row; the planted fault with the loop OTA's inputs swapped. The fault makes the loop rest at a rail, and loop1_pm is then not printed, so the row fails.
   * - 7
     - An offset taken at the comparator input could not fail, even for a dead loop.
     - medium
     - offset_na refers the DC error of each sensed node and each gain chain's output to the
       input through its own 500 kHz transimpedance, and keeps the largest with its sign.
     - offset row, 30 fixed-seed mismatch samples at tt. Sign-off run: 1.32 nA (met).
   * - 8
     - About 70 chain-length runs would take 212 CPU-minutes against 30 minutes on 8 cores.
     - medium
     - The offset, noise and stability benches start from an operating point. The planted fault
       aims at the stability bench. One chain transient takes 217 CPU-seconds at tt, over the
       3 CPU-minutes that the architecture allows (open in signoff/pending).
     - CI wall time, recorded in the README. CI on a fresh clone took 21 min 4 s on 8 cores.
   * - 9
     - F's resistor loaded a starved stage and made the duty follow the NB/PB mirror imbalance.
     - medium
     - F is 2 Mohm of res_high_po in four segments with 2 pF, at the level-shift output, which is
       a multi-tanh doublet in loop 1 and a degenerated PMOS pair in loop 2.
     - pwd_200n and settle. See rows 1 and 3.
   * - 10
     - Coupling settling and droop were not budgeted together: a 2 kHz coupling corner settles
       past 150 us, and faster corners eat the eye at 20 nA.
     - medium
     - Coupling corner 4.8 kHz (diffamp_ac, tt) from replica-biased active resistors. The
       gates settle to 10 mV in 77 us (diffamp_settle, tt). Loop 1's high-pass corner at sense1
       is 6.9 kHz, so the two add to 11.7 kHz at tt.
     - settle; errors_20n with injected noise; ber_model. Sign-off run: 0 chip errors at all five corners (met). The model, whose eye carries both high-pass corners and the loops' peaking, reads 10^-25.7 at tt and misses 1e-10 only at the fast corners, where the offset sets it (case 3 of the second reading; model bench of the sign-off run, postamp extracted).

Cases from the second reading
-----------------------------

These cases were found by reading the plan and the specification. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Finding and action
     - Covered by, present result
   * - 1
     - The BER budget leaves out the noise above 2 MHz that the comparator still sees.
     - Holds for the plan. The noise bench now also integrates to 100 MHz (in_noise_wide_na),
       and the model takes its sigma from that figure.
     - noise bench, in_noise_wide_na; ber_model. The model's sigma reads 0.70 nA at tt and 0.82 nA at ff_hot (sign-off run, postamp extracted).
   * - 2
     - The last gain stage cannot swing rail to rail, and no row covers REF or comparator
       mismatch.
     - The postamp now ends at a limiting stage with a diode, and OUT swings from near VSS to
       about 90 mV above REF. out_levels checks OUT's levels against the comparator's trip points
       in each of 30 mismatch samples.
     - out_levels row. Sign-off run: least margin 71.5 mV over 30 samples at tt (met).
   * - 3
     - The BER model takes its offset from a corner run without mismatch, and a negative offset
       improves the prediction.
     - Holds for the plan. The model uses the magnitude of the 3 sigma spread of 30 mismatch
       samples, plus the corner's offset without mismatch and the comparator's farther trip
       point, each by its magnitude. Its bench can simulate only the corner that it is given,
       so it takes the samples at every corner.
     - ber_model; offset_corners, a row of our own on the same samples. Sign-off run, postamp
       extracted: the offset at 3 sigma reads 1.25 nA at tt but 3.55 nA at ff_hot, over 3 nA, and the BER
       misses at ff_hot and ff_cold (10^-8.64 and 10^-9.95). Both are open in signoff/pending.
   * - 4
     - At 2 uA the clipped lit TIA leaves almost no eye, and a clamp across R_f removes it.
     - The TIA rests 0.96 V below VDD at tt and 1.03 V at ss_cold (tia_op), more than the 0.7 V
       that the case asks for, because of the kit's PMOS threshold. No clamp is fitted.
     - errors_2u at every corner. Sign-off run: 0 chip errors at all five corners (met).

Review of the first chain
-------------------------

The first whole chain was read as netlists and waveforms and reported seven faults. Each is
listed with the fix as built and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - 11
     - Two minimum inverters inside the postamp drove OUT rail to rail, so the decision was an
       inverter threshold with neither hysteresis nor a replica, and CHIP could chatter unseen.
     - high
     - The output stage and its inverters are gone. OUT is the output of a last class-A limiting stage (G2c), with a low clamp on a clamp bias of its own since the postamp was drawn, and REF a separate replica of it. The comparator (PMOS pair into an NMOS mirror, one steered tail unit of hysteresis, about 30 mV) alone makes CMOS levels. Its 0.24 mV rms of own input noise is sized against in comparator_noise.
     - glitches row (chips20n), 0 at every corner; out_levels, least margin 71.5 mV over 30 samples at tt; pwd_200n 12.46% at ss_cold. Sign-off run, schematic.
   * - 12
     - The gain stages were class-A NMOS stages with PMOS sources, not the specification's
       current-starved push-pull inverters.
     - high
     - Not built. A starved stage whose starving devices are saturated has no low-frequency gain (review R1 below). Starving gates tied to their drains by 1 pF gave a stage gain of 2.8 to 3.4 at every corner, but the chain missed 60 dB and the settle row, so the class-A stages stay.
     - Open as gain_inverters in signoff/pending, with four recorded attempts in the note on current-starved gain inverters. loop1_pm and loop2_pm 56.4 and 55.4 deg (ff_cold), offset 1.32 nA at 3 sigma.
   * - 13
     - The difference amplifier was an NMOS pair with a tail, not the push-pull inverter pair,
       and the noise row failed at 1.123 nA at ff_hot.
     - high
     - The split-gate push-pull inverter pair: the NMOS and PMOS gates of each inverter are coupled (2.5 pF each) and biased apart, the two inverters share one PMOS source and one NMOS sink, NMOS diodes mirrored into OUT convert to single-ended. R_f rose to 270 kohm, which did most of the noise work.
     - noise 0.828 nA at ff_hot and at most that at every corner (sign-off run); errors_2u 0 at every corner; diffamp_ac gain 6.87, CMRR 57 dB at tt.
   * - 14
     - A supply step of some tens of millivolts within a microsecond cost chips for tens of
       microseconds.
     - medium
     - Each loop capacitor returns to a PMOS diode from VDD (2 and 1.5 uA), so a step leaves the control devices alone, and NB has 10 pF instead of 2 pF, so the dip of the bench source on a step is a fifth as deep.
     - supply_step row, 0 chip errors at every corner (sign-off run, schematic). The first chain lost 12 chips at tt in the same bench.
   * - 15
     - settle_us read 389 us at 200 nA and 2 uA at tt, because ctl1 follows the pattern's mean
       by about 7 mV against a fixed 5 mV band.
     - medium
     - settle_period_us (downlink.chips) measures settling against each control voltage one pattern period later, which the steady ripple does not move. The loops still follow the drift of IN after power-up.
     - settle_200n and settle_2u, rows of our own. Missed: no figure at ss_hot and ff_cold (200 nA) and ss_hot and ff_hot (2 uA), 102.5 to 149.0 us elsewhere. settle itself reads 173.4 us at ss_cold, missed. With the postamp extracted, settle and settle_2u are met and settle_200n has no figure at ss_hot only; it stays open in signoff/pending.
   * - 16
     - Start-up of the self-biased cells was shown only with the chip benches' 10 us ramp.
     - medium
     - A start-up bench (startup) powers the receiver in the dark with a 1 us and a 1 ms ramp
       and compares the self-biased nodes with the operating point.
     - startup row, at most 2.96 mV (ss_hot) against 10 mV, at every corner (sign-off run).
   * - 17
     - The TIA margin was 46.2 degrees at ff_cold, close to its limit before any wiring.
     - low
     - 52 fF across R_f instead of 25 fF.
     - tia_pm 67.4 deg at ff_cold, its worst (sign-off run).

Review of the revised plan
--------------------------

The changed part of the plan (doc/plan-revision.md) was given, with the specification, to one
reviewer who had no part in it. It worked cases through the plan with the kit's models and
reported four faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - R1
     - A current-starved push-pull stage whose starving devices are saturated has no
       low-frequency gain: one stage into a copy of itself gave -9.0 dB at tt and -11.1 dB at
       ff_hot (inputs 8/0.5 and 4/0.5 um).
     - high
     - Four recorded attempts (note on current-starved gain inverters). The class-A stages stay.
     - See fault 12: gain_inverters is open in signoff/pending.
   * - R2
     - At ss_cold on the 2 uA row a lit chip after a two-chip run puts +0.32 V of common mode
       with 0.24 V differential on the pair. The shared PMOS source falls to 10 mV and the chip
       is lost.
     - high
     - The NMOS and PMOS gates of each inverter are coupled and biased apart, current-limited PMOS-gate bias diodes pull a gate back after a large swing, and a power-up window ties the gates to their bias for 35 to 75 us (note on the push-pull pair, five attempts).
     - errors_2u 0 at every corner, including ss_cold (sign-off run); diffamp_settle gates within 10 mV in 76.8 us at tt.
   * - R3
     - With R_f of 270 kohm and 25 fF the TIA margin is 46.5 degrees at ff_cold, and the new
       pair's input capacitance takes it to 42.5 degrees.
     - medium
     - 52 fF across R_f.
     - tia_pm 67.4 deg at ff_cold with the push-pull pair (sign-off run).
   * - R4
     - A chain transient took 195 CPU-seconds, over the 3 CPU-minute cap, and a 1.2 ms start-up
       run of the chain would take about 580.
     - low
     - The start-up bench runs the receiver in the dark, 55 CPU-seconds for both ramps at tt.
     - One chain transient and the whole of CI are timed in the README.

Review of the drawn postamp's changes
-------------------------------------

One reviewer who had no part in them read the last stage's clamp, the bias copies of the last
stage and the comparator, and the revised plan, and worked cases through them (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - V1
     - In the dark OUT rests 26.6 mV under REF at ff_hot against a falling trip point of
       -17.3 mV, and the mismatch of G2a to G2c, which loop 2 does not see, spreads that rest
       by 35 to 43 mV sigma. CHIP rests high without light in up to 6 of 30 samples (ff_hot).
     - medium
     - None yet. No row scores the dark.
     - Open as dark_rest in signoff/pending. The reviewer's other cases held (see the revised
       plan), and the startup row now covers the new bias nodes.


Review of the drawn receiver
----------------------------

The landed receiver, with the postamp extracted and the model built, was read as netlists and as
waveforms, and one reviewer worked cases through it with its own simulations. Faults 27 to 31 came
from a review of the plan's revision that followed. Faults left to later work say so; the postamp's
redesign takes 20, 22, 23, 25, 29 and 30, and the signal detect takes 21 and 31. Results named
"sign-off run" are from `signoff run signoff/downlink.toml` in CI on a fresh clone, with the
postamp extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - 18
     - trrandom in a full chip deck changes value only at other sources' breakpoints, so the
       noisy chip benches ran with 0.47 nA rms of slow offset instead of 1 nA of noise.
     - high
     - Seeded Gaussian noise written by downlink.stimulus as a staircase, a new value every
       250 ns, in a pwl() of time in a B source, one file and seed per deck in tests/cases. Each run saves the injected current,
       and downlink.chips fails the run when its rms over the scored window is more than 10%
       from the deck's target.
     - errors_20n, errors_10n, glitches, settle, supply_step and the background rows re-run with
       the noise. Sign-off run: every noisy bench measured 0.976 to 0.978 nA rms on the lit grid at every corner (1.111 to 1.114 nA with shot and loop noise in background20n), and all of these rows are met: errors_20n, errors_10n, glitches and supply_step 0 at every corner, settle 95.5 to 123.6 us.
   * - 19
     - 0.9 uA of background with the 2 uA pattern clips the lit TIA and loses 76 chips at ss_hot.
     - high
     - An ambient loop in each TIA sources the grid's steady photocurrent back into IN: a
       degenerated PMOS canceller, a 10 pF integrator to VDD and a symmetric OTA that senses the
       current in R_f, fast within the difference amplifier's power-up window and slow after it.
     - background_2u, background_pwd, background_20n, drift_20n and ambient_pm at every corner;
       noise. Sign-off run: background_2u, background_20n and drift_20n 0 chip errors at every corner, background_pwd 7.13% at ff_cold, ambient_pm 79.3 deg at ff_cold, noise 0.817 nA at ff_hot (0.816 before).
   * - 20
     - The residual offset at the fast corners reads 3.55 nA at 3 sigma at ff_hot, and the offset
       row took its samples at tt alone.
     - high
     - The locked offset row takes its 30 samples at every corner. The postamp is now made of
       starved pairs, loop 1 nulls sense1 - sense1b itself, and LS1's differential gain of 3.2
       puts 3.5 to 5.9 Mohm ahead of G1a, whose inputs are at L 1 um (note on the postamp of
       starved pairs).
     - offset at every corner; ber_model. Postamp extracted: 1.79 to 2.50 nA (ff_cold), met.
   * - 21
     - In the dark with real noise CHIP chatters, and the datasheet said the noise moved edges
       rather than adding crossings.
     - medium
     - The datasheet states what a dark run with 1 nA rms of injected noise shows. The signal
       detect that holds CHIP low comes with later work.
     - dark bench of benches/datasheet.toml. In the dark with 1 nA rms injected, CHIP makes 192 to 218 transitions in 254 us and is high 34.5 to 41.5% of the time at the five corners (`make datasheet-runs`, postamp extracted).
   * - 22
     - Stages that share their starving devices gain 2.45 to 3.13 at every corner, so the reason
       for keeping class-A stages does not hold.
     - medium
     - Every gain stage is such a pair (seven of them), with W 16 and 8 um inputs and 0.6 and
       0.3 uA starving devices. The replicas are full pairs with their inputs tied to their
       outputs, and they set the level shifts' common mode.
     - postamp_gain at every corner; loop rows; offset. gain_inverters left signoff/pending.
   * - 23
     - The drawn wire halves every gain stage's bandwidth and loses the 2 Mchip/s stretch row.
     - medium
     - The postamp is redrawn: each pair one group in signal order, the filters, OTAs and
       capacitors above a substrate-tie strip, 276 x 255 um against 556 x 275 um.
     - errors_2mchip (stretch); wire loads of the extracted netlist, 12 to 26 fF on the pair
       nodes and OUT and OUTB, 40 to 48 fF on sense1, sense1b, sense2 and sense2b.
   * - 24
     - The supply reached 34.8 uA at tt with the postamp at 13.1 uA, and no block had a share
       for what is still to come.
     - medium
     - A budget per block in the note on the supply budget. The ambient loops take 26 nA of their 1 uA
       share, so the TIAs keep their current. The postamp's excess is left to its redesign.
     - supply at tt. Sign-off run: 34.8 uA at tt; the blocks take 32.9 uA at their dark operating point (supply_blocks, tt).
   * - 25
     - At 200 nA LS1 limits, loop 1 averages a limited waveform and ctl1 drifts.
     - low
     - LS1 is a degenerated NMOS pair with split tails, linear over IN's 200 nA swing, and loop 1
       senses its difference. At 200 nA the loops' figures are now set by the drift of IN after
       the difference amplifier's power-up window.
     - settle_200n. Postamp extracted: 134.4 us at tt and 141.9 us at ss_cold; no figure at ss_hot,
       ff_cold and ff_hot, open in signoff/pending.
   * - 26
     - Netlist comments carried design history and open items, a stale comment in the noise
       bench and no title line in sdl_diffamp.
     - low
     - History moved to doc/failures, open items stay in signoff/pending only, the noise bench
       comment corrected, the title line added. 80% of the comments in the postamp and
       comparator netlists are now labels.
     - reading.
   * - 27
     - A slow ambient loop that settles after the power-up window leaves IN drifting for hundreds
       of microseconds.
     - high
     - The OTA's fast tail is switched on while HOLD_B holds the coupling nodes, and its diodes
       shrink so that its mirrors pass more current. A deck of one TIA with its bias block, not
       kept, took up 4 uA of grid current within 60 us at tt, ss_cold, ss_hot and ff_hot, and
       the gates move less than 4 mV after the window in a probed copy of chips2u at ss_hot.
     - settle, settle_2u, settle_200n and the background rows. Sign-off run: settle 123.6 us (tt) at most, settle_2u 148.6 us (ss_hot), background rows met; settle_200n still has no figure at ss_hot, as before.
   * - 28
     - At 1 uA of background the grids' shot noise alone is 1.39 nA rms, so 20 nA cannot be
       received there whatever the circuit.
     - high
     - 20 nA is specified over 0.2 uA of background, with the grids' shot noise and the ambient
       loops' noise (0.17 nA at ss_hot, from .noise) injected on top of the chain's 1 nA. The
       200 nA and 2 uA rows carry the full 1 uA. The datasheet gives the sensitivity against
       background from .noise with background.
     - background_20n; noise bench with background. Sign-off run: background_20n 0 chip errors at every corner with 1.111 to 1.114 nA on the lit grid and 0.366 nA on the dark grid.
   * - 29
     - Sensing after the gain stages contradicts sensing a node that stays linear.
     - high
     - Each loop senses ahead of its gain stages: sense1 - sense1b, linear to 200 nA, and
       sense2 - sense2b after LS2. The stages beyond refer their offset through 3.5 Mohm or more.
     - offset at every corner; settle_200n.
   * - 30
     - The postamp's budget does not close at 9 uA.
     - medium
     - The postamp is budgeted at 12.5 uA and takes about 11 uA in the dark. The E returns fell
       from 3.5 to 1.6 uA, with settling shown by the settle rows.
     - supply at tt. Postamp extracted: 31.1 uA at tt (chips200n), 34.8 uA before.
   * - 31
     - After a 2 uA burst the high-pass corners ring for about 200 us with up to 134 nA
       equivalent, which a rectifying detect would take for data.
     - medium
     - Left to the signal detect.
     - the detect's light-stop rows, to come.

Review of the ambient-light plan
--------------------------------

The first version of the note on ambient light was given, with the
specification, to one reviewer who had no part in it. It chose the sizes the plan left open and
worked cases through them with the kit's models (schematic). Its six faults and what we changed:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - A1
     - The loop latches with the canceller fully on and no light: when IN rises, the PMOS pair's
       tail reaches VDD, the pair starves and nothing pulls the gate up. The operating point of
       the noise, stability and start-up decks landed there at several corners, and a 2 uA
       background falling to 0 in 10 us left IN at 1.82 V for milliseconds.
     - high
     - A symmetric OTA senses IN against OUT. When IN rises out of range, OUT falls, so the OUT
       device stays on and pulls the gate up through a PMOS mirror (note on the OTA's range).
     - tia_op sweeps 0 to 4 uA with one operating point at every corner; noise, stability and
       startup rows; a 1 uA background falling away within 10 us under the 2 uA pattern costs
       no chip at ss_cold and ff_hot (scratch deck, schematic). Sign-off run: noise, stability and startup rows met at every corner.
   * - A2
     - The TIA's diode load cannot take reverse current, so a loop that removes the mean puts
       plus and minus 1.7 uA across R_f at 2 uA and loses 32 chips of the locked 2 uA row at tt
       and ss_hot.
     - high
     - The OTA pulls up eight times harder than it pulls down, so a large signal settles with
       R_f's current near zero at its minimum (note on reverse current in R_f).
     - errors_2u, background_2u, settle_2u. Sign-off run: errors_2u and background_2u 0 at every corner, settle_2u 148.6 us at ss_hot.
   * - A3
     - With a small pair the fast mode has no headroom near rest and takes up less than
       0.5 uA within the window.
     - medium
     - Pair of W 8 L 0.5 a side, fast tail up to 4 uA while the TIA is clipped, diodes that
       shrink within the window. Near rest the fast mode still has little headroom, and below
       about 0.35 uA of grid current the canceller stays off by design.
     - background rows; ambient_pm. Sign-off run: ambient_pm 79.3 deg at ff_cold, slow crossover 106 to 282 Hz.
   * - A4
     - A width ratio did not set the OTA's offset at the output's top, and the canceller sourced
       7 to 174 nA in the dark.
     - low
     - The offset comes from the unequal mirrors, which are set by current. In the dark the gate
       rests 4 mV under VDD at tt (tia_op, schematic).
     - noise row; startup. Sign-off run: noise 0.817 nA at ff_hot. Under 30 mismatch samples at ff_hot the dark gate rests at 1.974 V or higher (tia_op, schematic).
   * - A5
     - The loop and four new chain rows at five corners take CI past 30 minutes.
     - low
     - The noise is a B source with no breakpoints, and the chip-error benches take a largest step of 30 ns. The first full run with the loops took 41 min 43 s; with these changes CI took 27 min 24 s.
     - CI wall time in the README.
   * - A6
     - ambient_pm cannot give a figure at 0.2 uA in fast mode, where the canceller is off.
     - low
     - The row takes 0.5, 1 and 4 uA, where the loop regulates at every corner, and prints no
       figure when it does not.
     - ambient_pm. Sign-off run: 79.3 to 80.9 deg over the corners.

Review of the postamp's changed plan
------------------------------------

The changed part of the plan for the postamp (the note on the postamp of starved pairs) was given,
with the specification, to one reviewer who had no part in it. It chose its own sizes where the
plan left them open, built the pairs and level shifts in decks of its own with the real bias,
TIAs, difference amplifier and comparator (schematic, loops left open) and reported three faults:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, present result
   * - P1
     - LS1 runs out of headroom at ss_cold. At 2 uA IN swings from 0.19 to 0.76 V, an LS1 input
       needs 0.52 V, so with vr1 near the mean of IN both tails starve, sense1's common mode rises
       192 mV over setp1 and G1a stops switching; CHIP sat high from 300 to 400 us. At 200 nA IN
       swings plus and minus 152 to 165 mV, not the plan's 120 mV.
     - high
     - LS1 stays an NMOS pair, now at 0.54 uA a tail with W 20 um inputs, and a common-mode
       pair holds the mean of sense1 and sense1b at setp1 through the PMOS sources, so the
       sources follow the tails when a tail starves. The 300 kohm between the sources keeps
       sense1 linear over the 200 nA swing.
     - errors_2u and settle_2u at every corner; chips2u at ss_cold with the schematic read 0 chip errors.
   * - P2
     - The offset budget does not close. The plan's pair has 11 mV of 3 sigma input offset at
       every corner (30 samples), not 6 to 9 mV, and with the front end's 1.17 Mohm at ff_cold
       the total is 3.44 nA.
     - high
     - LS1 gains 3.2 differentially, so sense1 - sense1b sees 3.5 to 5.9 Mohm. G1a and its replica
       have inputs at L 1 um, and G1a to G1c diodes of W 2, L 2 um. The differential loop nulls
       sense1 - sense1b, so neither the replica's nor the OTA's own mismatch is in series with
       G1a's.
     - offset at every corner. Postamp extracted: 2.50 nA at ff_cold at most.
   * - P3
     - setp1 does not hold sense1's common mode: a difference between LS1's sources and tails
       moves it by that current times the loads, +44 mV at ss_cold and -63 mV at ff_hot, with
       16.5 mV sigma of mismatch, past the 125 mV at which a pair at ss_cold stops amplifying.
     - medium
     - The common-mode pairs of P1 in both level shifts. In LS2 the pair sets the tails and the
       sinks are fixed, because with the sinks on the pair a sample at ss_cold latched with cm2
       near VDD (note on the first cut of the pair postamp).
     - offset at every corner, whose operating points are kept only with both loops in range.
