"""System model of the receiver: transfer, eye, pulse-width distortion and BER from block figures."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

from downlink import chips
from downlink.stimulus import chip_stream, pwl_points

CHIP_RATE = 1e6
CHIP_TIME = 1.0 / CHIP_RATE
PATTERN_CHIPS = chips.PATTERN_CHIPS
REFERENCE_FREQUENCY = 500e3  # the benches refer noise and offset to the input here
TAIL_TIME = 1e-6  # the detector's diffusion tail, a first-order low-pass of one chip
STEP = 2e-9
STAGES = ("ls1", "g1a", "g1b", "g1c", "ls2", "g2a", "g2b", "g2c", "g3")
SENSED = {"ls1": 0, "ls2": 1}  # the stage whose output each loop senses, and its loop


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    """Figures of the blocks at one corner, in SI units. Every small-signal response is given
    at the frequencies in `frequency`, as the block's own bench measured it."""

    frequency: np.ndarray  # Hz, rising
    tia: np.ndarray  # photocurrent to TIA output, ohm
    diffamp: np.ndarray  # differential input to OUT of the difference amplifier
    stages: tuple  # each postamp stage from its input to its output, in the order of STAGES
    loops: tuple  # loop gain of loop 1 and loop 2
    swings: tuple  # each stage's output limits about its rest, (low, high) in V
    cmrr_db: float  # least over the chip band
    out_rest: float  # OUT against REF at rest, V
    trip_up: float  # comparator trip points, OUT against REF, V
    trip_down: float
    rise_delay: float  # comparator, s
    fall_delay: float
    comparator_noise: float  # V rms at the comparator's inputs

    def __post_init__(self):
        scalars = [self.cmrr_db, self.out_rest, self.trip_up, self.trip_down, self.rise_delay,
                   self.fall_delay, self.comparator_noise]
        scalars += [limit for swing in self.swings for limit in swing]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in scalars):
            raise ModelError("a block figure is missing or not a number")
        if len(self.stages) != len(STAGES) or len(self.swings) != len(STAGES) or len(self.loops) != 2:
            raise ModelError(f"the postamp has {len(STAGES)} stages and two loops")
        if any(not low < 0 < high for low, high in self.swings):
            raise ModelError("a stage's limits do not lie either side of its rest")
        curves = [np.asarray(curve) for curve in (self.frequency, self.tia, self.diffamp, *self.stages, *self.loops)]
        if any(curve.ndim != 1 or curve.size != curves[0].size or curve.size < 2 for curve in curves):
            raise ModelError("the block responses must share one frequency grid")
        if not all(np.all(np.isfinite(curve)) for curve in curves):
            raise ModelError("a block response has a missing or garbled point")
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ModelError("the frequencies of the block responses must rise from above zero")
        if not self.frequency[0] <= REFERENCE_FREQUENCY <= self.frequency[-1]:
            raise ModelError("the block responses must span 500 kHz")
        if self.trip_up <= self.trip_down:
            raise ModelError(f"trip points {self.trip_up} and {self.trip_down} V are not in order")

    @property
    def front(self):
        return self.tia * self.diffamp

    @property
    def postamp(self):
        return np.prod(np.array(self.stages), axis=0)

    @property
    def transimpedance(self):
        """Input current to OUT at 500 kHz, ohm."""
        return float(abs(transfer(self, REFERENCE_FREQUENCY)[0]))

    @property
    def thresholds(self):
        """Input currents at which CHIP rises and falls, A."""
        return ((self.trip_up - self.out_rest) / self.transimpedance,
                (self.trip_down - self.out_rest) / self.transimpedance)


# TRANSFER

def low_pass(s, corner):
    return 1.0 / (1.0 + s / (2 * np.pi * corner))


def interpolate(frequency, response, at):
    """A response between its measured points, in log frequency, log magnitude and phase.
    Below the measured span it keeps its lowest point, real at DC, and above it it is zero,
    where the chain has no gain left."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    at_low = np.maximum(at, frequency[0])
    magnitude = np.interp(np.log(at_low), np.log(frequency), np.log(np.maximum(np.abs(response), 1e-300)))
    phase = np.interp(np.log(at_low), np.log(frequency), np.unwrap(np.angle(response)))
    result = np.where(at <= frequency[-1], np.exp(magnitude + 1j * phase), 0.0)
    dc = at == 0
    result[dc] = np.abs(result[dc]) * np.sign(result[dc].real)
    return result


def transfer(chain, frequency):
    """Differential input current to OUT, small signal: the TIA, the difference amplifier
    and the postamp's stages in cascade, ohm."""
    return interpolate(chain.frequency, chain.front * chain.postamp, frequency)


# SIGNALS

def light(time):
    """One period of the Manchester PRBS7 light, 0 (dark) to 1 (lit), with its edges."""
    chips_sent = chip_stream(2 * PATTERN_CHIPS + 1)
    times, levels = pwl_points(chips_sent, CHIP_TIME)
    return np.interp(time + PATTERN_CHIPS * CHIP_TIME, times, levels)


def periodic_filter(signal, response):
    """Steady state of a periodic signal through a response given at its harmonics."""
    return np.fft.irfft(np.fft.rfft(signal) * response, signal.size)


def drive(chain, amplitude, cm_sign=1.0):
    """Differential input current over one pattern period with the tail present.

    The tail is common to both grids and reaches OUT only through the difference amplifier's
    CMRR, as does half the immediate light. Its sign is not known, so callers try both."""
    time = np.arange(int(round(PATTERN_CHIPS * CHIP_TIME / STEP))) * STEP
    frequency = np.fft.rfftfreq(time.size, STEP)
    lit = light(time)
    tail = periodic_filter(lit, low_pass(2j * np.pi * frequency, 1 / (2 * np.pi * TAIL_TIME)))
    leak = cm_sign * 10 ** (-chain.cmrr_db / 20)
    current = amplitude * (lit + leak * (lit / 2 + tail))

    # The difference amplifier is AC coupled, so the mean photocurrent never reaches IN.
    return time, frequency, current - current.mean()


def linear_out(chain, amplitude, cm_sign=1.0):
    """OUT of the small-signal chain, referred to the input at 500 kHz, A."""
    time, frequency, current = drive(chain, amplitude, cm_sign)
    return time, periodic_filter(current, transfer(chain, frequency) / chain.transimpedance)


def limited_out(chain, amplitude, sense2_error=0.0, cm_sign=1.0):
    """OUT about its rest, V, with every stage held within its limits.

    A loop senses its stage after that stage limits, so its closed-loop shaping 1 / (1 + T)
    acts on the limited signal and the stage's forward part, S (1 + T), on the signal before.
    Each loop integrates on E, so the shaping holds the mean of its sensed node, and what
    is left at sense2 against its set-point, sense2_error in V, no later loop takes out."""
    time, frequency, current = drive(chain, amplitude, cm_sign)
    at = lambda response: interpolate(chain.frequency, response, frequency)  # noqa: E731
    signal = periodic_filter(current, at(chain.front))
    for name, stage, (low, high) in zip(STAGES, chain.stages, chain.swings):
        if name in SENSED:
            shaping = 1.0 / (1.0 + at(chain.loops[SENSED[name]]))
            shaping[0] = 0.0
            forward = at(stage * (1.0 + chain.loops[SENSED[name]]))
            signal = periodic_filter(np.clip(periodic_filter(signal, forward), low, high), shaping)
        else:
            signal = np.clip(periodic_filter(signal, at(stage)), low, high)
        if name == "ls2":
            signal = signal + sense2_error
    return time, signal


# DECISION

def decide(time, signal, upper, lower):
    """Rising and falling edges of a comparator with trip points `upper` and `lower`."""
    rise_up, _ = chips.crossings(time, signal, upper)
    _, fall_down = chips.crossings(time, signal, lower)
    events = sorted([(t, 1) for t in rise_up] + [(t, 0) for t in fall_down])
    state = signal[0] > (upper + lower) / 2
    rising, falling = [], []
    for moment, direction in events:
        if direction and not state:
            rising.append(moment)
        elif not direction and state:
            falling.append(moment)
        else:
            continue
        state = not state
    return np.array(rising), np.array(falling)


@dataclass
class Reception:
    pwd: float  # chips
    latency: float
    eye: float = math.nan  # worst sampled opening over half the amplitude, small-signal chain only


def score(chain, period, out, upper, lower):
    """OUT over two pattern periods, and CHIP from it scored as the chip benches score the
    transistors: latency, pulse-width distortion and the first scored chip."""
    time = np.concatenate([period, period + PATTERN_CHIPS * CHIP_TIME])
    out = np.tile(out, 2)
    rising, falling = decide(time, out, upper, lower)
    delay, pwd, first = chips.score_edges(rising + chain.rise_delay, falling + chain.fall_delay, CHIP_RATE)
    if delay == 0.0:
        raise ModelError("no CHIP edge follows the light")
    return time, out, Reception(pwd, delay), first


def receive(chain, amplitude, cm_sign=1.0):
    """The small-signal chain's eye at the chip centres, after the latency of its own CHIP."""
    time, out, reception, first = score(chain, *linear_out(chain, amplitude, cm_sign), *chain.thresholds)
    decision_delay = (chain.rise_delay + chain.fall_delay) / 2
    centres = (np.arange(first, first + chips.SCORED_CHIPS) + 0.5) * CHIP_TIME + reception.latency - decision_delay
    polarity = 2.0 * chip_stream(first + chips.SCORED_CHIPS)[first:] - 1.0
    reception.eye = float(np.min(polarity * np.interp(centres, time, out))) / (amplitude / 2)
    return reception


def distortion(chain, amplitude, sense2_error=0.0, cm_sign=1.0):
    """Pulse-width distortion of CHIP, in chips, with every stage limiting."""
    trips = (chain.trip_up - chain.out_rest, chain.trip_down - chain.out_rest)
    return score(chain, *limited_out(chain, amplitude, sense2_error, cm_sign), *trips)[2]


def worst_eye(chain, amplitude):
    """The smaller eye over both signs of the CMRR leak."""
    return min((receive(chain, amplitude, sign) for sign in (1.0, -1.0)), key=lambda case: case.eye)


def worst_distortion(chain, amplitude, sense2_error):
    """The larger distortion over both signs of the CMRR leak."""
    cases = [distortion(chain, amplitude, sense2_error, cm_sign) for cm_sign in (1.0, -1.0)]
    return max(cases, key=lambda case: case.pwd)


# NOISE, OFFSET AND BER

def sigma(in_noise, chain):
    """Input-referred rms noise: the chain's whole band and the comparator's own."""
    return math.hypot(in_noise, chain.comparator_noise / chain.transimpedance)


def decision_offset(mismatch_3sigma, systematic, chain):
    """Worst offset of the decision, referred to the input. Every part counts by its
    magnitude, so a sign can never improve the prediction."""
    trip = max(abs(threshold) for threshold in chain.thresholds)
    return abs(mismatch_3sigma) + abs(systematic) + trip


def q_log10(argument):
    """log10 of the Gaussian tail Q(x)."""
    return float(log_ndtr(-argument)) / math.log(10)


def ber_log10(amplitude, eye, offset, noise):
    """log10 BER = log10 Q((i_pp / 2 * eye - |offset|) / sigma)."""
    if not noise > 0:
        raise ModelError(f"noise of {noise} A rms")
    if not all(math.isfinite(value) for value in (amplitude, eye, offset, noise)):
        raise ModelError("a figure of the BER is not finite")
    return q_log10((amplitude / 2 * eye - abs(offset)) / noise)
