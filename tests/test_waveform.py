import numpy as np
import pytest

from downlink import chips
from downlink.waveform import WaveformError, read_columns
from tests.test_chips import VDD, loop_waves, received


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_columns(tmp_path / "chip.dat", ["time", "chip"])


def test_empty_file_fails(tmp_path):
    (tmp_path / "chip.dat").write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_columns(tmp_path / "chip.dat", ["time", "chip"])


def test_missing_column_fails(tmp_path):
    (tmp_path / "chip.dat").write_text("time v(x)\n0 0\n1 1\n")
    with pytest.raises(WaveformError, match="no column chip"):
        read_columns(tmp_path / "chip.dat", ["time", "chip"])


@pytest.mark.parametrize("row", ["1e-6 nan", "1e-6 1.2.3", "1e-6", "1e-6 0.1 0.2"])
def test_garbled_row_fails(tmp_path, row):
    (tmp_path / "chip.dat").write_text(f"time chip\n0 0\n{row}\n2e-6 0\n")
    with pytest.raises(WaveformError):
        read_columns(tmp_path / "chip.dat", ["time", "chip"])


def test_command_prints_figures(tmp_path, capsys):
    time, value = received(widen=0.04e-6)
    write(tmp_path / "chip.dat", {"time": time, "chip": value})
    loop_time, controls, sensed = loop_waves(70e-6, 90e-6)
    write(tmp_path / "loops.dat", {"time": loop_time, **controls,
                                   "sense1": sensed["sense1"][0], "sense2": sensed["sense2"][0],
                                   "sense1b": sensed["sense1"][1], "sense2b": sensed["sense2"][1]})
    assert chips.main([str(tmp_path), "--vdd", str(VDD), "--pwd", "--settle"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out["chip_errors"] == "0"
    assert float(out["pwd_pct"]) == pytest.approx(4.0, abs=0.2)
    assert float(out["settle_us"]) == pytest.approx(90.0, abs=1.0)


def test_command_leaves_settle_out_for_a_pinned_loop(tmp_path, capsys):
    time, value = received()
    write(tmp_path / "chip.dat", {"time": time, "chip": value})
    loop_time, controls, sensed = loop_waves(70e-6, 90e-6, ctl=(1.75, 1.0))
    write(tmp_path / "loops.dat", {"time": loop_time, **controls,
                                   "sense1": sensed["sense1"][0], "sense2": sensed["sense2"][0],
                                   "sense1b": sensed["sense1"][1], "sense2b": sensed["sense2"][1]})
    assert chips.main([str(tmp_path), "--vdd", str(VDD), "--settle"]) == 0
    out = capsys.readouterr().out
    assert "settle_us =" not in out and "not printed" in out


def test_command_fails_without_a_waveform(tmp_path):
    assert chips.main([str(tmp_path), "--vdd", str(VDD)]) == 1
