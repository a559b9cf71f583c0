import pytest

from downlink import offset

LOG = """
error_sense1_mv = {s1}
error_gout1_mv = {g1}
error_sense2_mv = 0.5
error_gout2_mv = -20
transimpedance_sense1_mohm = 2.0
transimpedance_gout1_mohm = 30
transimpedance_sense2_mohm = 400
transimpedance_gout2_mohm = 5000
"""


def test_offset_is_referred_through_each_nodes_transimpedance():
    errors, transimpedances = offset.read_log(LOG.format(s1=4.0, g1=15.0))
    node, value = offset.worst_offset(errors, transimpedances)
    assert node == "sense1"
    assert value == pytest.approx(2.0)


@pytest.mark.parametrize("s1,g1,node,value", [(-6.0, 30.0, "sense1", -3.0), (3.0, -120.0, "gout1", -4.0)])
def test_worst_keeps_its_sign_in_either_order(s1, g1, node, value):
    errors, transimpedances = offset.read_log(LOG.format(s1=s1, g1=g1))
    assert offset.worst_offset(errors, transimpedances) == (node, pytest.approx(value))


def test_missing_node_fails():
    with pytest.raises(offset.OffsetError, match="gout1"):
        offset.read_log(LOG.format(s1=1.0, g1=1.0).replace("error_gout1_mv", "error_other_mv"))


def test_garbled_value_fails():
    with pytest.raises(offset.OffsetError):
        offset.read_log(LOG.format(s1="1.0.2", g1=1.0))


def test_zero_transimpedance_fails():
    with pytest.raises(offset.OffsetError, match="transimpedance"):
        offset.read_log(LOG.format(s1=1.0, g1=1.0).replace("= 2.0", "= 0"))


def test_command_prints_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG.format(s1=4.0, g1=15.0))
    assert offset.main([str(tmp_path)]) == 0
    assert "offset_na = 2.0000" in capsys.readouterr().out


def test_command_fails_without_log(tmp_path):
    assert offset.main([str(tmp_path)]) == 1
