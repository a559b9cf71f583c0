import math
from dataclasses import replace

import numpy as np
import pytest

from downlink import model, model_bench
from downlink.model import Chain, ModelError

FREQUENCY = np.logspace(2, 8, 601)


def high_pass(s, corner):
    return s / (s + 2 * np.pi * corner)
DELAY = 100e-9  # the TIA of a test chain is a pure delay, so that CHIP follows the light


def single_pole(gain, corner=None, coupling=None):
    s = 2j * np.pi * FREQUENCY
    response = gain * np.ones(FREQUENCY.size, dtype=complex)
    if corner:
        response = response * model.low_pass(s, corner)
    if coupling:
        response = response * high_pass(s, coupling)
    return response


OPEN = (-1e3, 1e3)  # limits that a test signal never reaches


def ideal(tia_bandwidth=None, coupling_corner=None, **changes):
    stages = (single_pole(280.0),) + (single_pole(1.0),) * (len(model.STAGES) - 1)
    zero = np.zeros(FREQUENCY.size, dtype=complex)
    tia = single_pole(200e3, tia_bandwidth) * np.exp(-2j * np.pi * FREQUENCY * DELAY)
    chain = Chain(frequency=FREQUENCY, tia=tia,
                  diffamp=single_pole(7.0, None, coupling_corner), stages=stages, loops=(zero, zero),
                  swings=(OPEN,) * len(model.STAGES), cmrr_db=300.0, out_rest=0.0, trip_up=1e-6, trip_down=-1e-6,
                  rise_delay=0.0, fall_delay=0.0, comparator_noise=0.0)
    return replace(chain, **changes)


# Q AND BER

def test_q_known_values():
    assert model.q_log10(0.0) == pytest.approx(math.log10(0.5))
    assert model.q_log10(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert model.q_log10(6.0) == pytest.approx(math.log10(9.8659e-10), abs=1e-3)


def test_ber_catches_a_factor_of_two():
    sigma = 10e-9 / 6
    assert model.ber_log10(20e-9, 1.0, 0.0, sigma) == pytest.approx(-9.006, abs=0.01)
    assert model.ber_log10(20e-9, 1.0, 0.0, 2 * sigma) == pytest.approx(-2.870, abs=0.01)
    assert model.ber_log10(20e-9, 0.5, 0.0, sigma) == pytest.approx(-2.870, abs=0.01)
    assert model.ber_log10(40e-9, 1.0, 0.0, sigma) < -30


def test_offset_sign_never_helps():
    sigma = 1e-9
    positive = model.ber_log10(20e-9, 1.0, 2e-9, sigma)
    negative = model.ber_log10(20e-9, 1.0, -2e-9, sigma)
    assert positive == negative == pytest.approx(model.q_log10(8.0))
    chain = ideal()
    for mismatch, systematic in [(1e-9, 0.3e-9), (-1e-9, 0.3e-9), (1e-9, -0.3e-9), (-1e-9, -0.3e-9)]:
        assert model.decision_offset(mismatch, systematic, chain) == pytest.approx(1.3e-9, abs=1e-12)


def test_decision_offset_takes_the_farther_trip_point_in_both_orders():
    for up, down, farther in [(30e-3, -10e-3, 30e-3), (10e-3, -30e-3, 30e-3)]:
        chain = ideal(trip_up=up, trip_down=down)
        assert model.decision_offset(0.0, 0.0, chain) == pytest.approx(farther / chain.transimpedance)


def test_rest_of_out_moves_both_thresholds():
    chain = ideal(out_rest=-60e-3, trip_up=15e-3, trip_down=-15e-3)
    upper, lower = chain.thresholds
    assert upper == pytest.approx(75e-3 / chain.transimpedance)
    assert lower == pytest.approx(45e-3 / chain.transimpedance)


def test_noise_adds_the_comparator_in_quadrature():
    chain = ideal(comparator_noise=0.3e-3)
    comparator = 0.3e-3 / chain.transimpedance
    assert model.sigma(0.7e-9, chain) == pytest.approx(math.hypot(0.7e-9, comparator))


# TRANSFER AND EYE

def test_transfer_is_the_product_of_the_blocks():
    chain = ideal(tia_bandwidth=3e6, coupling_corner=5e3)
    for frequency in (5e3, 500e3):
        s = 2j * np.pi * frequency
        expected = 200e3 * 7.0 * 280.0 * model.low_pass(s, 3e6) * high_pass(s, 5e3) * np.exp(-s * DELAY)
        assert model.transfer(chain, frequency)[0] == pytest.approx(expected, rel=1e-3)
    assert abs(model.transfer(chain, 5e3)[0]) == pytest.approx(200e3 * 7.0 * 280.0 / math.sqrt(2), rel=0.01)
    assert abs(model.transfer(chain, 2e9)[0]) == 0.0


def test_an_inverting_chain_gives_no_figure():
    stages = (-single_pole(280.0),) + (single_pole(1.0),) * (len(model.STAGES) - 1)
    with pytest.raises(ModelError, match="no CHIP edge"):
        model.receive(ideal(tia_bandwidth=2e6, stages=stages), 20e-9)


def test_square_wave_through_one_pole():
    half = 1e-6
    tau = half
    step = 1e-9
    samples = int(round(half / step))
    time = np.arange(2 * samples * 50) * step
    square = np.where((np.arange(time.size) // samples) % 2 == 0, 1.0, -1.0)
    frequency = np.fft.rfftfreq(time.size, step)
    out = model.periodic_filter(square, model.low_pass(2j * np.pi * frequency, 1 / (2 * np.pi * tau)))
    assert out.max() == pytest.approx(math.tanh(half / (2 * tau)), rel=0.01)


def test_eye_of_a_wide_chain_is_whole():
    reception = model.worst_eye(ideal(), 20e-9)
    assert reception.eye == pytest.approx(1.0, abs=0.01)
    assert reception.pwd < 0.01


def test_eye_from_a_single_pole_step():
    corner = 500e3
    chain = ideal(tia_bandwidth=corner)
    reception = model.receive(chain, 20e-9)

    # the same light through the exact step update of one pole, over four periods
    tau = 1 / (2 * np.pi * corner)
    period = model.PATTERN_CHIPS * model.CHIP_TIME
    time = np.arange(int(round(period / model.STEP))) * model.STEP
    lit = np.tile(model.light(time), 4)
    decay = math.exp(-model.STEP / tau)
    out = np.empty(lit.size)
    state = 0.5
    for index, value in enumerate(lit):
        state = value + (state - value) * decay
        out[index] = state
    settled = out[-2 * time.size:] - 0.5
    gain = abs(model.low_pass(2j * np.pi * model.REFERENCE_FREQUENCY, corner))
    wide = np.concatenate([time, time + period])

    first = int(np.ceil(model.chips.SCORE_START / model.CHIP_TIME - 1e-9))
    count = model.chips.SCORED_CHIPS
    centres = (np.arange(first, first + count) + 0.5) * model.CHIP_TIME + reception.latency
    sent = model.chip_stream(first + count)[first:]
    expected = np.min((2.0 * sent - 1.0) * np.interp(centres - DELAY, wide, settled)) / gain / 0.5
    assert reception.eye == pytest.approx(expected, rel=0.01)
    assert 0.5 < reception.eye * gain < 0.95


def test_coupling_droop_shuts_the_eye():
    wide = model.receive(ideal(tia_bandwidth=2e6), 20e-9).eye
    drooped = model.receive(ideal(tia_bandwidth=2e6, coupling_corner=50e3), 20e-9).eye
    assert drooped < 0.8 * wide


def test_later_fall_widens_high_pulses_in_both_orders():
    for rise, fall in [(0.0, 50e-9), (50e-9, 0.0)]:
        chain = ideal(rise_delay=rise, fall_delay=fall)
        assert model.receive(chain, 200e-9).pwd == pytest.approx(0.05, abs=0.005)
        assert model.distortion(chain, 200e-9).pwd == pytest.approx(0.05, abs=0.005)


def test_uneven_limits_before_a_pole_widen_pulses_in_both_orders():
    # G2a limited to +3l and -l, then a pole of 20 ns in G2b: a rising edge crosses the rest
    # after tau ln(4/3) and a falling edge after tau ln 4, so high pulses widen by tau ln 3.
    tau = 20e-9
    stages = list(ideal().stages)
    stages[6] = single_pole(1.0, 1 / (2 * np.pi * tau))
    for swing in [(-0.1, 0.3), (-0.3, 0.1)]:
        swings = (OPEN,) * 5 + (swing,) + (OPEN,) * (len(model.STAGES) - 6)
        chain = ideal(stages=tuple(stages), swings=swings)
        assert model.distortion(chain, 200e-9).pwd * model.CHIP_TIME == pytest.approx(tau * math.log(3), rel=0.1)


def test_an_error_at_sense2_narrows_pulses_of_one_level():
    chain = ideal(tia_bandwidth=1e6)
    swing = 200e-9 / 2 * chain.transimpedance
    centred = model.distortion(chain, 200e-9).pwd
    for sign in (1.0, -1.0):
        shifted = model.distortion(chain, 200e-9, sense2_error=sign * 0.5 * swing).pwd
        assert shifted > centred + 0.02
    leaky = replace(chain, cmrr_db=20.0)
    worst = model.worst_distortion(leaky, 200e-9, 0.0)
    assert worst.pwd == pytest.approx(max(model.distortion(leaky, 200e-9, cm_sign=c).pwd for c in (1, -1)))


def test_loops_leave_the_small_signal_transfer_alone():
    corner = 10e3
    loop = 2 * np.pi * corner / (2j * np.pi * FREQUENCY)
    stages = (single_pole(280.0, None, corner),) + (single_pole(1.0),) * (len(model.STAGES) - 1)
    looped = ideal(tia_bandwidth=2e6, stages=stages, loops=(loop, np.zeros(FREQUENCY.size)))
    _, linear = model.linear_out(looped, 20e-9)
    _, limited = model.limited_out(looped, 20e-9)
    assert np.allclose(limited, linear * looped.transimpedance, atol=1e-3 * np.abs(limited).max())


def test_a_loop_around_a_limit_shapes_what_the_limit_leaves():
    # With the loop's shaping after the limit, a heavier drive leaves the limited output
    # the same, so its pulse widths do not follow the amplitude.
    corner = 20e3
    loop = 2 * np.pi * corner / (2j * np.pi * FREQUENCY)
    stages = (single_pole(280.0, 3e6, corner),) + (single_pole(1.0),) * (len(model.STAGES) - 1)
    swings = ((-0.2, 0.2),) + (OPEN,) * (len(model.STAGES) - 1)
    chain = ideal(tia_bandwidth=2e6, stages=stages, loops=(loop, np.zeros(FREQUENCY.size)), swings=swings)
    assert model.distortion(chain, 2e-6).pwd == pytest.approx(model.distortion(chain, 20e-6).pwd, abs=0.005)


def test_hysteresis_ignores_ripple_between_its_trip_points():
    time = np.linspace(0, 4e-6, 4001)
    signal = np.sin(2 * np.pi * 1e6 * time / 2) + 0.1 * np.sin(2 * np.pi * 50e6 * time)
    rising, falling = model.decide(time, signal, 0.5, -0.5)
    assert rising.size == 2 and falling.size == 2
    assert np.all(rising < falling)
    assert 0.12e-6 < rising[0] < 0.17e-6


# MISSING OR GARBLED FIGURES

def test_chain_refuses_a_missing_figure():
    with pytest.raises(ModelError):
        ideal(cmrr_db=float("nan"))
    with pytest.raises(ModelError):
        ideal(trip_down=None)
    with pytest.raises(ModelError):
        ideal(tia=single_pole(200e3)[:-1])
    gap = single_pole(280.0)
    gap[300] = np.nan
    with pytest.raises(ModelError):
        ideal(stages=(gap,) + ideal().stages[1:])
    with pytest.raises(ModelError):
        ideal(stages=ideal().stages[1:])
    with pytest.raises(ModelError):
        ideal(swings=((0.1, 0.2),) + (OPEN,) * (len(model.STAGES) - 1))
    with pytest.raises(ModelError):
        ideal(trip_up=-1e-3, trip_down=1e-3)


def test_ber_refuses_no_noise():
    with pytest.raises(ModelError):
        model.ber_log10(20e-9, 1.0, 0.0, 0.0)
    with pytest.raises(ModelError):
        model.ber_log10(20e-9, float("nan"), 0.0, 1e-9)


def test_figures_of_a_log():
    log = "tia_zt_kohm = 206.44\nls1_gain = 2.461400e+00\nbw                  =  6.6136e+06\n"
    assert model_bench.figures(log, ["ls1_gain", "bw"], "bench") == {"ls1_gain": 2.4614, "bw": 6.6136e6}
    with pytest.raises(model_bench.BenchError, match="printed no"):
        model_bench.figures(log, ["tia_bw_mhz"], "bench")
    for garbled in ["tia_bw_mhz = abc", "tia_bw_mhz = nan", "tia_bw_mhz ="]:
        with pytest.raises(model_bench.BenchError):
            model_bench.figures(garbled, ["tia_bw_mhz"], "bench")


def test_mismatch_3sigma_in_both_orders():
    samples = np.array([1.0, 2.0, 3.0])
    assert model_bench.mismatch_spread(samples) == pytest.approx(3.0)
    assert model_bench.mismatch_spread(-samples) == pytest.approx(3.0)
    assert model_bench.mismatch_3sigma(samples) == pytest.approx(5.0)
    assert model_bench.mismatch_3sigma(-samples) == pytest.approx(5.0)


def test_mismatch_header_sets_switch_and_seed():
    header = ".param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 reltol=1e-4\n"
    changed = model_bench.mismatch_header(header, 17)
    assert ".param MC_MM_SWITCH=1" in changed and ".option seed=17 reltol=1e-4" in changed
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(".include models.spice\n", 17)
