"""Chip errors, pulse-width distortion, loop settling and injected noise of a chip bench run."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from downlink.stimulus import chip_stream
from downlink.waveform import WaveformError, read_columns

SCORE_START = 150e-6
SCORED_CHIPS = 254
LATENCY_EDGES = 8
NOISE_TOLERANCE = 0.1


class MeasurementError(Exception):
    pass


def crossings(time, value, threshold):
    """Times of the rising and falling crossings of `threshold`, linearly interpolated."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def transmitted_edges(chips, chip_time):
    step = np.diff(chips.astype(int))
    boundaries = (np.arange(step.size) + 1) * chip_time
    return boundaries[step > 0], boundaries[step < 0]


def latency(received, transmitted, chip_time, start, edges=LATENCY_EDGES):
    """Median delay of the first received edges after `start` behind the latest
    transmitted edge of the same direction. Delays of a chip or more are not used,
    and with none left the latency is zero."""
    delays = []
    for rx_edges, tx_edges in zip(received, transmitted):
        for edge in rx_edges[rx_edges >= start][:edges]:
            earlier = tx_edges[tx_edges <= edge]
            if earlier.size:
                delays.append(edge - earlier[-1])
    delays = np.array([d for d in delays if d < chip_time])
    return float(np.median(delays)) if delays.size else 0.0


def sample_chips(time, value, threshold, chip_time, first, count, delay):
    centres = (np.arange(first, first + count) + 0.5) * chip_time + delay
    if centres[-1] > time[-1]:
        raise MeasurementError(f"waveform ends at {time[-1]:.4g} s, before the last chip at {centres[-1]:.4g} s")
    return (np.interp(centres, time, value) > threshold).astype(np.int8)


def pulses(edge_times, levels_after, start, stop):
    """(begin, end, level) of every pulse between consecutive edges, wholly in [start, stop]."""
    result = []
    for index in range(len(edge_times) - 1):
        begin, end = edge_times[index], edge_times[index + 1]
        if begin >= start and end <= stop:
            result.append((begin, end, levels_after[index]))
    return result


def merge_edges(rising, falling):
    times = np.concatenate([rising, falling])
    levels = np.concatenate([np.ones(rising.size, int), np.zeros(falling.size, int)])
    order = np.argsort(times, kind="stable")
    return times[order], levels[order]


def pulse_width_distortion(rx_rising, rx_falling, tx_rising, tx_falling, delay, chip_time, start, stop):
    """Largest deviation of a received pulse from its transmitted width, in chips.

    Received edges are moved back by the latency. A received pulse is compared with
    the transmitted pulse of its level at its midpoint; one that lands in a pulse of
    the other level is spurious and counts its whole width. A transmitted pulse with
    no received pulse of its level centred in it is missed and counts its whole width."""
    tx = pulses(*merge_edges(tx_rising, tx_falling), start, stop)
    rx_times, rx_levels = merge_edges(rx_rising - delay, rx_falling - delay)
    rx = pulses(rx_times, rx_levels, start - chip_time, stop + chip_time)
    if not tx:
        raise MeasurementError("no transmitted pulse in the scored window")
    worst = 0.0
    for begin, end, level in rx:
        middle = (begin + end) / 2
        if not start <= middle <= stop:
            continue
        home = [p for p in tx if p[0] <= middle < p[1]]
        if home and home[0][2] == level:
            worst = max(worst, abs((end - begin) - (home[0][1] - home[0][0])))
        elif home:
            worst = max(worst, end - begin)
    for begin, end, level in tx:
        if not any(begin <= (b + e) / 2 < end and l == level for b, e, l in rx):
            worst = max(worst, end - begin)
    return worst / chip_time


@dataclass
class ChipResult:
    errors: int
    pwd: float
    latency: float
    wrong: np.ndarray  # transmitted start time of each wrong chip


def score_edges(rx_rising, rx_falling, chip_rate, start=SCORE_START, count=SCORED_CHIPS):
    """Latency and pulse-width distortion (in chips) of received CHIP edges, and the index
    of the first scored chip."""
    chip_time = 1.0 / chip_rate
    first = int(np.ceil(start / chip_time - 1e-9))
    window_start, window_stop = first * chip_time, (first + count) * chip_time
    tx_rising, tx_falling = transmitted_edges(chip_stream(first + count + 2), chip_time)
    delay = latency((rx_rising, rx_falling), (tx_rising, tx_falling), chip_time, window_start)
    pwd = pulse_width_distortion(rx_rising, rx_falling, tx_rising, tx_falling, delay, chip_time,
                                 window_start, window_stop)
    return delay, pwd, first


def score_chips(time, chip, vdd, chip_rate, start=SCORE_START, count=SCORED_CHIPS):
    """Chip errors and pulse-width distortion (in chips) of the CHIP waveform."""
    chip_time = 1.0 / chip_rate
    delay, pwd, first = score_edges(*crossings(time, chip, vdd / 2), chip_rate, start, count)
    if time[-1] < (first + count) * chip_time + delay:
        raise MeasurementError(f"waveform ends at {time[-1]:.4g} s, before the last scored pulse "
                               f"is received at {(first + count) * chip_time + delay:.4g} s")
    received = sample_chips(time, chip, vdd / 2, chip_time, first, count, delay)
    wrong = np.nonzero(received != chip_stream(first + count)[first:])[0]
    return ChipResult(int(wrong.size), pwd, delay, (first + wrong) * chip_time)


def recovery_time(wrong, chip_time, change):
    """Time from `change` to the end of the last wrong chip after it, zero with none."""
    after = wrong[wrong + chip_time > change]
    return float(after[-1] + chip_time - change) if after.size else 0.0


def activity(time, chip, vdd, start, stop):
    """Transitions of CHIP over [start, stop] and the fraction of that time it is high."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform does not cover {start:.4g} to {stop:.4g} s")
    rising, falling = crossings(time, chip, vdd / 2)
    edges = np.concatenate([rising, falling])
    count = int(np.count_nonzero((edges >= start) & (edges <= stop)))
    grid = np.linspace(start, stop, 100001)
    high = float(np.mean(np.interp(grid, time, chip) > vdd / 2))
    return count, high


def check_loops(time, controls, sensed, vdd, start, stop, margin=0.1, tolerance=20e-3):
    """Raises MeasurementError when, over [start, stop], a control voltage comes within
    `margin` of a rail or a sensed node's mean is off its set-point by more than `tolerance`.
    Returns the mask of that period."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("too few samples in the scored period")
    for name, control in controls.items():
        low, high = control[window].min(), control[window].max()
        if low < margin or high > vdd - margin:
            raise MeasurementError(f"{name} spans {low:.3f} to {high:.3f} V, within {margin} V of a rail")
    for name, (node, setpoint) in sensed.items():
        error = np.mean(node[window] - setpoint[window])
        if abs(error) > tolerance:
            raise MeasurementError(f"{name} sits {error * 1e3:.1f} mV off its set-point")
    return window


def settle_time(time, controls, sensed, vdd, start, stop, band=5e-3):
    """Last time any control voltage leaves a band around its mean over [start, stop].

    Raises MeasurementError, so no figure is printed, when the loops fail check_loops."""
    window = check_loops(time, controls, sensed, vdd, start, stop)
    latest = 0.0
    for control in controls.values():
        mean = control[window].mean()
        outside = np.nonzero(np.abs(control - mean) > band)[0]
        if outside.size:
            latest = max(latest, time[min(outside[-1] + 1, time.size - 1)])
    return latest


def periodic_settle_time(time, controls, sensed, vdd, start, stop, period, band=5e-3):
    """Last time any control voltage differs by more than `band` from its own value one
    pattern period later, for a pattern without noise whose control ripple repeats.

    Raises MeasurementError when the loops fail check_loops, or when a control still
    differs at the last time that has a value one period later."""
    check_loops(time, controls, sensed, vdd, start, stop)
    later = time + period
    usable = later <= time[-1]
    if np.count_nonzero(usable) < 2:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, within one period of its start")
    last_usable = time[usable][-1]
    latest = 0.0
    for name, control in controls.items():
        difference = np.abs(np.interp(later[usable], time, control) - control[usable])
        outside = np.nonzero(difference > band)[0]
        if outside.size:
            if outside[-1] == difference.size - 1:
                raise MeasurementError(f"{name} still differs by {difference[-1] * 1e3:.1f} mV from "
                                       f"one period later at {last_usable:.4g} s")
            latest = max(latest, time[outside[-1] + 1])
    return latest


def glitches(time, chip, vdd, start, stop, chip_time):
    """Pulses of CHIP wholly inside [start, stop] that are shorter than half a chip."""
    rising, falling = crossings(time, chip, vdd / 2)
    edges, levels = merge_edges(rising, falling)
    short = [end - begin for begin, end, _ in pulses(edges, levels, start, stop) if end - begin < chip_time / 2]
    return len(short)


def rms(time, value, start, stop):
    """Rms over [start, stop] of the waveform joined linearly between its samples."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"not the whole of {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    first, second = values[:-1], values[1:]
    square = np.sum(np.diff(times) * (first**2 + first * second + second**2) / 3)
    return float(np.sqrt(square / (stop - start)))


def check_noise(path, targets, start, stop, tolerance=NOISE_TOLERANCE):
    """Rms over [start, stop] of each injected current named in `targets` (column: amperes).

    Raises MeasurementError when one is more than `tolerance` off its target, so that a run
    whose noise source is flat or missing prints no figure."""
    wave = read_columns(path, ["time"] + list(targets))
    figures = {}
    for name, target in targets.items():
        figures[name] = rms(wave["time"], wave[name], start, stop)
        if abs(figures[name] / target - 1) > tolerance:
            raise MeasurementError(f"{name} is {figures[name] * 1e9:.3f} nA rms, "
                                   f"not within {tolerance:.0%} of {target * 1e9:g} nA")
    return figures


def noise_target(text):
    """A --noise value such as lit=1.0, for column noise_lit at 1.0 nA rms."""
    grid, _, value = text.partition("=")
    try:
        target = float(value)
    except ValueError:
        target = 0.0
    if not grid or not target > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not GRID=NA with a positive rms in nA")
    return f"noise_{grid}", target * 1e-9


LOOP_COLUMNS = ["ctl1", "ctl2", "sense1", "sense2", "sense1b", "sense2b"]
PATTERN_CHIPS = 254


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder, holding chip.dat, loops.dat and noise.dat")
    parser.add_argument("--rate", type=float, default=1e6, help="chip rate in chip/s")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--pwd", action="store_true", help="print pwd_pct")
    parser.add_argument("--settle", action="store_true", help="print settle_us")
    parser.add_argument("--settle-period", action="store_true",
                        help="print settle_period_us, settling against the control's own periodic ripple")
    parser.add_argument("--glitches", action="store_true", help="print glitches")
    parser.add_argument("--recovery", type=float, default=None, metavar="SECONDS",
                        help="print recovery_us, from this time to the end of the last wrong chip")
    parser.add_argument("--dark", action="store_true",
                        help="no light: print chip_transitions and chip_high_pct instead of scoring chips")
    parser.add_argument("--noise", type=noise_target, action="append", default=[], metavar="GRID=NA",
                        help="check and print the rms of column noise_GRID of noise.dat against NA nA; repeatable")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    chip_time = 1.0 / args.rate
    stop = SCORE_START + SCORED_CHIPS * chip_time

    noise = {}
    try:
        if args.noise:
            noise = check_noise(os.path.join(args.folder, "noise.dat"), dict(args.noise), SCORE_START, stop)
        wave = read_columns(os.path.join(args.folder, "chip.dat"), ["time", "chip"])
        if args.dark:
            transitions, high = activity(wave["time"], wave["chip"], vdd, SCORE_START, stop)
        else:
            result = score_chips(wave["time"], wave["chip"], vdd, args.rate)
    except (WaveformError, MeasurementError) as error:
        print(f"chips: {error}", file=sys.stderr)
        return 1
    for name, value in noise.items():
        print(f"{name}_na = {value * 1e9:.3f}")
    if args.dark:
        print(f"chip_transitions = {transitions}")
        print(f"chip_high_pct = {high * 100:.1f}")
        return 0
    print(f"chip_errors = {result.errors}")
    print(f"latency_ns = {result.latency * 1e9:.1f}")
    if args.pwd:
        print(f"pwd_pct = {result.pwd * 100:.2f}")
    if args.recovery is not None:
        print(f"recovery_us = {recovery_time(result.wrong, chip_time, args.recovery) * 1e6:.1f}")
    if args.glitches:
        count = glitches(wave["time"], wave["chip"], vdd, SCORE_START, stop, chip_time)
        print(f"glitches = {count}")

    if not (args.settle or args.settle_period):
        return 0
    try:
        loops = read_columns(os.path.join(args.folder, "loops.dat"), ["time"] + LOOP_COLUMNS)
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    controls = {"ctl1": loops["ctl1"], "ctl2": loops["ctl2"]}
    sensed = {"sense1": (loops["sense1"], loops["sense1b"]), "sense2": (loops["sense2"], loops["sense2b"])}
    figures = []
    if args.settle:
        figures.append(("settle_us", lambda: settle_time(loops["time"], controls, sensed, vdd, SCORE_START, stop)))
    if args.settle_period:
        period = PATTERN_CHIPS * chip_time
        figures.append(("settle_period_us", lambda: periodic_settle_time(
            loops["time"], controls, sensed, vdd, SCORE_START, stop, period)))
    for name, measure in figures:
        try:
            settle = measure()
        except MeasurementError as error:
            print(f"{name} not printed: {error}")
        else:
            print(f"{name} = {settle * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
