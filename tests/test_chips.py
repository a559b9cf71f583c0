import numpy as np
import pytest

from downlink import chips
from downlink.stimulus import chip_stream, manchester, prbs7
from downlink.waveform import WaveformError

RATE = 1e6
CHIP = 1.0 / RATE
VDD = 1.8


def received(delay=0.3 * CHIP, widen=0.0, invert=False, flip=None, rise=5e-9, stop=405e-6):
    """CHIP as a receiver would drive it: delayed, high pulses widened by `widen`."""
    sent = chip_stream(int(stop / CHIP) + 1).copy()
    if flip is not None:
        sent[flip] ^= 1
    if invert:
        sent = 1 - sent
    tx_rising, tx_falling = chips.transmitted_edges(sent, CHIP)
    edges = np.concatenate([tx_rising + delay - widen / 2, tx_falling + delay + widen / 2])
    levels = np.concatenate([np.ones(tx_rising.size), np.zeros(tx_falling.size)])
    order = np.argsort(edges)
    time, value = [0.0], [VDD * sent[0]]
    for edge, level in zip(edges[order], levels[order]):
        if edge + rise >= stop:
            break
        time += [edge - rise / 2, edge + rise / 2]
        value += [VDD * (1 - level), VDD * level]
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def test_prbs7_period_and_pulses():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    period = manchester(prbs7())
    assert period.size == 254 and period.sum() == 127
    starts = np.diff(np.concatenate([[0], period, [0]])) == 1
    assert np.count_nonzero(starts) == 95


def test_clean_stream_has_no_errors():
    time, value = received()
    result = chips.score_chips(time, value, VDD, RATE)
    assert result.errors == 0
    assert result.latency == pytest.approx(0.3 * CHIP, abs=1e-9)
    assert result.pwd == pytest.approx(0.0, abs=1e-3)


def test_pulse_widening_is_measured_not_halved_or_doubled():
    time, value = received(widen=0.05 * CHIP)
    result = chips.score_chips(time, value, VDD, RATE)
    assert result.errors == 0
    assert result.pwd == pytest.approx(0.05, abs=2e-3)


def test_narrowing_counts_the_same_as_widening():
    time, value = received(widen=-0.08 * CHIP)
    assert chips.score_chips(time, value, VDD, RATE).pwd == pytest.approx(0.08, abs=2e-3)


def test_inverted_stream_is_all_errors():
    time, value = received(invert=True)
    result = chips.score_chips(time, value, VDD, RATE)
    assert result.errors == 254


def test_one_flipped_chip_is_one_error_and_a_full_chip_of_distortion():
    time, value = received(flip=200)
    result = chips.score_chips(time, value, VDD, RATE)
    assert result.errors == 1
    assert result.pwd >= 0.99


def test_latency_of_a_chip_or_more_is_not_searched():
    time, value = received(delay=1.3 * CHIP)
    result = chips.score_chips(time, value, VDD, RATE)
    assert result.latency < CHIP
    assert result.errors > 50


def test_stuck_output_scores_errors():
    time = np.array([0.0, 405e-6])
    result = chips.score_chips(time, np.zeros(2), VDD, RATE)
    assert result.errors == 127


@pytest.mark.parametrize("stop", [300e-6, 404.2e-6])
def test_waveform_that_ends_before_the_last_received_pulse_fails(stop):
    time, value = received(stop=stop)
    with pytest.raises(chips.MeasurementError, match="ends"):
        chips.score_chips(time, value, VDD, RATE)


def loop_waves(settle1, settle2, ctl=(0.9, 1.0), offset=(0.0, 0.0), stop=404e-6):
    time = np.linspace(0, stop, 40401)
    controls = {}
    for name, settle, final in zip(("ctl1", "ctl2"), (settle1, settle2), ctl):
        controls[name] = np.where(time < settle, final * time / settle, final)
    setpoint = np.full_like(time, 0.6)
    sensed = {f"sense{n}": (setpoint + offset[n - 1], setpoint) for n in (1, 2)}
    return time, controls, sensed


@pytest.mark.parametrize("first,second", [(60e-6, 110e-6), (110e-6, 60e-6)])
def test_settle_takes_the_slower_loop_in_either_order(first, second):
    time, controls, sensed = loop_waves(first, second)
    settle = chips.settle_time(time, controls, sensed, VDD, 150e-6, 404e-6)
    assert settle == pytest.approx(max(first, second), abs=1e-6)


def test_settle_refuses_a_control_at_a_rail():
    time, controls, sensed = loop_waves(60e-6, 80e-6, ctl=(0.05, 1.0))
    with pytest.raises(chips.MeasurementError, match="rail"):
        chips.settle_time(time, controls, sensed, VDD, 150e-6, 404e-6)


@pytest.mark.parametrize("offset", [(0.03, 0.0), (0.0, -0.03)])
def test_settle_refuses_a_sensed_node_off_its_setpoint(offset):
    time, controls, sensed = loop_waves(60e-6, 80e-6, offset=offset)
    with pytest.raises(chips.MeasurementError, match="set-point"):
        chips.settle_time(time, controls, sensed, VDD, 150e-6, 404e-6)


def with_pulse(time, value, begin, width, level):
    """CHIP with a pulse of `level` inserted over [begin, begin + width]."""
    edge = 1e-9
    keep = (time < begin - edge) | (time > begin + width + edge)
    inserted_time = [begin - edge, begin, begin + width, begin + width + edge]
    before = np.interp(begin - edge, time, value)
    after = np.interp(begin + width + edge, time, value)
    inserted_value = [before, VDD * level, VDD * level, after]
    merged_time = np.concatenate([time[keep], inserted_time])
    merged_value = np.concatenate([value[keep], inserted_value])
    order = np.argsort(merged_time, kind="stable")
    return merged_time[order], merged_value[order]


def count_glitches(time, value):
    return chips.glitches(time, value, VDD, 150e-6, 404e-6, CHIP)


def test_clean_stream_has_no_glitches():
    assert count_glitches(*received()) == 0


def test_inserted_short_pulses_are_counted_one_by_one():
    time, value = received()
    sent = chip_stream(405)
    # a low glitch in the middle of a lit two-chip run, and a high one in a dark run
    lit = next(n for n in range(200, 300) if sent[n] == 1 and sent[n + 1] == 1)
    dark = next(n for n in range(300, 400) if sent[n] == 0 and sent[n + 1] == 0)
    one = with_pulse(time, value, (lit + 1.3) * CHIP - 0.1 * CHIP, 0.2 * CHIP, 0)
    assert count_glitches(*one) == 1
    two = with_pulse(*one, (dark + 1.3) * CHIP - 0.1 * CHIP, 0.2 * CHIP, 1)
    assert count_glitches(*two) == 2


@pytest.mark.parametrize("width,count", [(0.45, 1), (0.55, 0)])
def test_glitch_is_a_pulse_shorter_than_half_a_chip(width, count):
    time = np.array([0.0, 200e-6, 200.001e-6, 200e-6 + width * CHIP, 200.001e-6 + width * CHIP, 405e-6])
    value = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    assert count_glitches(time, value) == count


def test_glitch_outside_the_scored_window_is_not_counted():
    time = np.array([0.0, 100e-6, 100.001e-6, 100.1e-6, 100.101e-6, 405e-6])
    value = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    assert count_glitches(time, value) == 0


def periodic_waves(settle1, settle2, ripple=7e-3, period=254e-6, stop=405e-6):
    """Controls that decay to a periodic ripple of `ripple` amplitude, with time constant settle / 5."""
    time = np.linspace(0, stop, 81001)
    controls = {}
    for name, settle in zip(("ctl1", "ctl2"), (settle1, settle2)):
        steady = 0.9 + ripple * np.sin(2 * np.pi * time / period * 7)
        controls[name] = steady + 0.5 * np.exp(-time / (settle / 5))
    setpoint = np.full_like(time, 0.6)
    sensed = {f"sense{n}": (setpoint, setpoint) for n in (1, 2)}
    return time, controls, sensed


@pytest.mark.parametrize("first,second", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_periodic_settle_ignores_the_steady_ripple_and_takes_the_slower_loop(first, second):
    time, controls, sensed = periodic_waves(first, second)
    assert chips.settle_time(time, controls, sensed, VDD, 150e-6, 404e-6) > 350e-6
    settle = chips.periodic_settle_time(time, controls, sensed, VDD, 150e-6, 404e-6, 254e-6)
    # 0.5 V decays to 5 mV after ln(100) time constants, 0.92 of `settle`
    assert settle == pytest.approx(0.921 * max(first, second), rel=0.02)


def test_periodic_settle_refuses_a_control_still_moving_at_the_end():
    time, controls, sensed = periodic_waves(60e-6, 60e-6)
    controls["ctl2"] = controls["ctl2"] + 0.2 * time / time[-1]
    with pytest.raises(chips.MeasurementError, match="still differs"):
        chips.periodic_settle_time(time, controls, sensed, VDD, 150e-6, 404e-6, 254e-6)


def test_periodic_settle_keeps_the_loop_range_checks():
    time, controls, sensed = periodic_waves(60e-6, 60e-6)
    sensed["sense1"] = (sensed["sense1"][0] + 0.03, sensed["sense1"][1])
    with pytest.raises(chips.MeasurementError, match="set-point"):
        chips.periodic_settle_time(time, controls, sensed, VDD, 150e-6, 404e-6, 254e-6)


def staircase(levels, step=250e-9, edge=5e-9, stop=405e-6):
    """A current that ramps to each of `levels` in turn over `edge` and holds it for the rest of `step`."""
    held = np.resize(np.asarray(levels, dtype=float), int(round(stop / step)))
    starts = np.arange(held.size) * step
    time = np.column_stack([starts, starts + edge]).ravel()
    value = np.column_stack([np.roll(held, 1), held]).ravel()
    value[0] = held[0]
    return np.append(time, stop), np.append(value, held[-1])


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "  ".join(names)] + [" ".join(f"{x: .8e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# 3 and -1 nA held for 245 ns, ramps of 5 ns with a mean square of (9 - 3 + 1) / 3
STAIRCASE_RMS = np.sqrt((2 * 5 * 7 / 3 + 245 * (9 + 1)) / 500) * 1e-9


def noise_file(tmp_path, levels=(3e-9, -1e-9)):
    time, value = staircase(levels)
    write_columns(tmp_path / "noise.dat", {"time": time, "noise_lit": value})
    return tmp_path / "noise.dat"


def test_noise_rms_of_a_known_staircase():
    time, value = staircase([3e-9, -1e-9])
    assert chips.rms(time, value, 150e-6, 404e-6) == pytest.approx(STAIRCASE_RMS, rel=1e-9)


@pytest.mark.parametrize("target,passes", [(2.3e-9, True), (2.0e-9, False), (1.11e-9, False), (4.45e-9, False)])
def test_noise_must_be_within_ten_percent_of_its_target(tmp_path, target, passes):
    path = noise_file(tmp_path)
    if passes:
        figures = chips.check_noise(path, {"noise_lit": target}, 150e-6, 404e-6)
        assert figures["noise_lit"] == pytest.approx(STAIRCASE_RMS, rel=1e-6)
    else:
        with pytest.raises(chips.MeasurementError, match="noise_lit"):
            chips.check_noise(path, {"noise_lit": target}, 150e-6, 404e-6)


def test_flat_noise_fails(tmp_path):
    path = noise_file(tmp_path, levels=[0.0])
    with pytest.raises(chips.MeasurementError, match="0.000 nA"):
        chips.check_noise(path, {"noise_lit": 1e-9}, 150e-6, 404e-6)


@pytest.mark.parametrize("name,column", [("noise.dat", "noise_dark"), ("other.dat", "noise_lit")])
def test_missing_noise_file_or_column_fails(tmp_path, name, column):
    noise_file(tmp_path)
    with pytest.raises(WaveformError):
        chips.check_noise(tmp_path / name, {column: 1e-9}, 150e-6, 404e-6)


def test_garbled_noise_file_fails(tmp_path):
    path = noise_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-09", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        chips.check_noise(path, {"noise_lit": 2.2e-9}, 150e-6, 404e-6)


def test_noise_that_ends_before_the_scored_window_ends_fails():
    time, value = staircase([3e-9, -1e-9], stop=300e-6)
    with pytest.raises(chips.MeasurementError, match="not the whole"):
        chips.rms(time, value, 150e-6, 404e-6)


def run_main(tmp_path, capsys, levels, target):
    noise_file(tmp_path, levels)
    time, value = received()
    write_columns(tmp_path / "chip.dat", {"time": time, "chip": value})
    code = chips.main([str(tmp_path), "--vdd", str(VDD), "--noise", f"lit={target}"])
    return code, capsys.readouterr()


def test_main_prints_the_noise_rms_with_the_chip_figures(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys, (3e-9, -1e-9), 2.2)
    assert code == 0
    assert f"noise_lit_na = {STAIRCASE_RMS * 1e9:.3f}" in output.out.splitlines()
    assert "chip_errors = 0" in output.out.splitlines()


def test_main_prints_no_figure_when_the_noise_is_flat(tmp_path, capsys):
    code, output = run_main(tmp_path, capsys, (0.0,), 1.0)
    assert code == 1
    assert output.out == ""
    assert "noise_lit" in output.err


def test_recovery_runs_to_the_end_of_the_last_wrong_chip():
    time, value = received(flip=[180, 300])
    result = chips.score_chips(time, value, VDD, RATE)
    assert result.errors == 2
    assert chips.recovery_time(result.wrong, CHIP, 250e-6) == pytest.approx(51e-6, abs=1e-9)
    assert chips.recovery_time(result.wrong, CHIP, 150e-6) == pytest.approx(151e-6, abs=1e-9)
    assert chips.recovery_time(result.wrong, CHIP, 350e-6) == 0.0


def test_recovery_takes_the_latest_error_whatever_the_order():
    early, late = np.array([160e-6, 320e-6]), np.array([320e-6, 160e-6])
    assert chips.recovery_time(np.sort(early), CHIP, 200e-6) == pytest.approx(121e-6)
    assert chips.recovery_time(np.sort(late), CHIP, 200e-6) == pytest.approx(121e-6)


def test_activity_counts_transitions_and_high_time():
    period = 4 * CHIP
    time = np.arange(0, 405e-6, 1e-9)
    value = np.where((time % period) < CHIP, VDD, 0.0)
    count, high = chips.activity(time, value, VDD, 150e-6, 404e-6)
    assert count == 127
    assert high == pytest.approx(0.25, abs=0.005)
    count, high = chips.activity(time, np.zeros_like(time), VDD, 150e-6, 404e-6)
    assert (count, high) == (0, 0.0)


def test_activity_needs_the_whole_window():
    time = np.linspace(0, 300e-6, 1000)
    with pytest.raises(chips.MeasurementError):
        chips.activity(time, np.zeros_like(time), VDD, 150e-6, 404e-6)
