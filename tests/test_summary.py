# =============================================================================
# test_summary.py  Tests of the datasheet summary table
# =============================================================================
from benches import summary


def test_worst_is_the_figure_nearest_its_limit():
    figures = [("typ", 19.2), ("slow", 15.7), ("fast", 20.8)]
    assert summary.worst({"min": 12}, figures)[0] == "slow"
    assert summary.worst({"max": 25}, figures)[0] == "fast"
    assert summary.worst({"min": 15, "max": 21}, figures)[0] == "fast"


def test_limit_text_gives_both_bounds_with_the_unit():
    assert summary.limit_text({"min": -8.5, "max": -7.5, "unit": "dB"}) == ">= -8.5 dB, <= -7.5 dB"


def test_every_row_of_the_configuration_is_listed(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain_lb,slow,15.7,dB,extracted\n"
                      "nf_lb,slow,6.1,dB,extracted\n")
    lines = summary.summary("signoff/erraband.toml", values, "erraband", "extracted IP")
    rows = {line[0]: line for line in lines}
    assert rows["gain_lb"][2:] == ("15.7 dB", "slow", "extracted IP", "met")
    assert rows["model_lb"][2] == "not run"
    assert rows["nf_lb"][5] == "missed"
    assert rows["gain_hb"][2] == "not run"
