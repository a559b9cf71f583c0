# Ambient light cancellation

An implant sees daylight and room light through the skin as well as the downlink's own light. The detector collects that background on both grids, the lit grid with its diffusion tail as well, so a direct background b puts 2b on the lit grid and b on the dark grid. Without cancellation the whole grid current flows through R_f. With the 2 uA pattern the lit grid already averages 2 uA, and with 0.9 uA of background the lit TIA clips on every lit chip at ss_hot and 76 chips of a period are lost (fault 19 of the design review).

Each TIA therefore has a slow loop that sources the grid's steady photocurrent back into its input, so that R_f carries only the signal and the TIA stays near rest whatever the background. The loop is part of sdl_tia.

## Where the loop settles

The TIA's diode load stops OUT falling more than about 0.1 V below its rest, so R_f can carry almost no reverse current, while it carries 1.8 uA forward with room to spare. A loop that removed the grid's mean would put the 2 uA pattern's swing of about plus and minus 1.7 uA across R_f, and the reverse half would be lost. The loop therefore holds R_f's current near zero at its minimum, not at its mean.

- With DC light or a small signal the OTA stays linear, and it settles with about 90 mV across R_f (0.33 uA at tt), so a 20 nA or 200 nA pattern rides on a forward current.
- When the signal swings the OTA past its linear range, the OTA's pull-up, eight times stronger than its pull-down, holds the canceller where R_f's current is below that level for only about a ninth of the time. At 2 uA R_f then carries 0.1 to 3.6 uA on the lit grid and 0.1 to 1.6 uA on the dark grid, as it did without a canceller.
- Below about 0.35 uA of grid current the canceller is off and R_f carries the whole grid current, as before.

## Circuit

| Part | As built | Why |
|---|---|---|
| canceller | PMOS, W 40 L 0.5, from VDD through 50 kohm of res_high_po into IN | sources 4 uA, the lit grid's mean at 2 uA pp over 1 uA of background, with its gate at 0.36 V at ss_cold. The resistor flattens its transconductance and takes its noise down |
| integrator | 10 pF of MIM from the gate node (ambient) to VDD | the gate follows VDD on a supply step, and it starts at VDD, so the canceller starts off |
| OTA | PMOS pair on IN and OUT, NMOS diodes, an NMOS mirror pulling ambient down, a second one through a PMOS mirror pulling it up, eight times stronger | senses the DC current in R_f as OUT against IN without a replica of the rest level, and drives ambient from 0.1 V to within a few millivolts of VDD |
| slow tail | 13 nA from PB, two PMOS of W 0.5 L 20 in series | slow crossover at most 282 Hz |
| fast tail | PMOS of W 16 L 1 from PB through a switch on HOLD_B | takes up the background while the difference amplifier's power-up window holds its coupling nodes |
| diode switches | each OTA diode is a sixteenth of its width while HOLD_B is low | the mirrors pass 16 times more of the pair's current within the window |

HOLD_B is the difference amplifier's settle_b, now a port of sdl_diffamp and of sdl_tia. It is low from power-up until the window releases the coupling nodes, 46 us (ff_hot) to 80 us (ss_cold) after the start of a 10 us supply ramp (hold_release_us of diffamp_settle, schematic).

IN and OUT rest one PMOS gate-source voltage below VDD (1.03 V at ss_cold), where a PMOS pair has room only at small currents. The fast tail is therefore limited by headroom near rest, not by PB. While the TIA is clipped high, IN is low and the fast tail carries up to 4 uA, which slews ambient at 0.1 V/us. When a falling background leaves the canceller sourcing more than the TIA can take, IN rises out of the pair's range, but OUT falls and keeps the OUT device on, which pulls ambient up. The operating point is single at every corner (tia_op sweeps 0 to 4 uA).

## Loop

The loop gain is g_OTA x g_c x R_f / (s C), where g_c is the canceller's transconductance. The stability bench takes it from the admittance across C, as for the replica-bias loops, at 0.5, 1 and 4 uA of grid current.

| Mode | Crossover | Least margin |
|---|---|---|
| slow, after the window | 106 Hz (ss_hot) to 282 Hz (ff_cold), at 4 uA | 89.4 deg |
| fast, within the window | tens of kHz | 79.3 deg (ff_cold, 4 uA) |

The loop's high-pass corner at the TIA is its slow crossover, at most 282 Hz, and it joins the droop sum with the coupling corner (4.8 kHz at tt) and loop 1's high-pass (6.9 kHz at tt).

A deck of one TIA with its bias block and a window held for 60 us, which was not kept, took up 4 uA of grid current within 50 us at tt, ss_hot and ff_hot and within 60 us at ss_cold, and R_f then drifted by about 10 mV over the next 350 us. At ff_hot the window closes at 46 us in diffamp_settle, so the end of the take-up may run slow there. The background rows, which run the whole chain from power-up, are met at every corner.

## Budgets

- Supply: the slow tails take 26 nA for both loops after the window, under their 1 uA share. The canceller's current is the photocurrent itself, which reached VDD through the TIA before.
- Noise: in the dark the canceller is off and the noise row is unchanged. With background the cancellers' noise adds to the grids' shot noise, and the 20 nA chip bench over 0.2 uA of background injects both.
- Headroom: at ss_cold and 4 uA the canceller keeps 0.8 V from source to drain, and the resistor drops 0.23 V.

## Rows and benches

| Row | Bench | Limit |
|---|---|---|
| background_2u: chip errors, 2 uA pp over 1 uA of background | background2u | 0 |
| background_pwd: pulse-width distortion, 200 nA pp over 1 uA of background | background200n | 15% of a chip |
| background_20n: chip errors, 20 nA pp over 0.2 uA of background, with the grids' shot noise and the loops' noise injected | background20n | 0 |
| drift_20n: chip errors, 20 nA pp with the background rising 0.1 nA/us from power-up | drift20n | 0 |
| ambient_pm: ambient loop phase margin, slow and fast, at 0.5, 1 and 4 uA of grid current | stability | at least 45 deg |

Every chip bench above carries the 1 nA rms of injected noise on the lit grid. tia_pm keeps its meaning: the TIA's margin with 0.3 and 1.8 uA of DC current through R_f is taken with the lit canceller held off, as within a lit chip.
